#!/usr/bin/env python3
"""Block benches at the crossing corners of benches/crossings.toml, with one reStructuredText table."""

import argparse
import concurrent.futures
import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
OUT = Path("build/crossings")
NOMINAL_ONLY = {"sampler_offset", "osc_quadrature"}
LONGEST_FIRST = ["deser", "osc", "sampler", "buffer", "osc_quadrature", "sampler_offset",
                 "phase_detector", "ctle", "bias"]
VERDICT = re.compile(r"^row (\w+), ([^:]+):(.*)$")
PRINTED = re.compile(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
STOPPED = re.compile(r"timestep too small|error|abort|time-out|timed out|no value", re.IGNORECASE)


def load_config():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(Path(config["include"]).read_text())
    locked = {corner["name"] for corner in limits["corner"]}
    crossings = [corner["name"] for corner in config["corner"] if corner["name"] not in locked]
    benches = [bench["name"] for bench in config["bench"]]
    rows = limits["spec"] + config.get("spec", [])
    return crossings, benches, rows


def run(corner, bench):
    out = OUT / corner / bench
    log = OUT / corner / f"{bench}.log"
    status_file = OUT / corner / f"{bench}.status"
    log.parent.mkdir(parents=True, exist_ok=True)

    # An earlier run's figures must not stand for this one.
    status_file.unlink(missing_ok=True)
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(out)]
    if bench in NOMINAL_ONLY:
        command += ["--samples", "0"]

    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    exit_code = os.waitstatus_to_exitcode(status)
    cpu_s = usage.ru_utime + usage.ru_stime
    status_file.write_text(f"{exit_code} {cpu_s:.1f}\n")
    return result(corner, bench)


def result(corner, bench):
    """What a finished run left: exit code, CPU s and the output of signoff sim."""
    status = OUT / corner / f"{bench}.status"
    if not status.exists():
        return corner, bench, None, 0.0, ""
    exit_code, cpu_s = status.read_text().split()
    return corner, bench, int(exit_code), float(cpu_s), (OUT / corner / f"{bench}.log").read_text()


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def figures(corner, bench):
    """Judged figures of a run by row, and every figure that the bench printed by name."""
    folder = OUT / corner / bench / "spec"
    judged = {}
    if (folder / "values.csv").exists():
        with open(folder / "values.csv") as stream:
            judged = {line["row"]: line for line in csv.DictReader(stream) if line["where"] == corner}
    printed = {}
    for log in [folder / bench / corner / "run.log", folder / bench / corner / "command.log"]:
        if log.exists():
            printed.update(PRINTED.findall(log.read_text()))
    return judged, printed


def reason(detail):
    """The part of signoff's note that says why a run gave no figure."""
    detail = re.sub(r"^\d+ of \d+ runs gave no value: at \w+, ", "", detail.strip())
    detail = re.sub(r"[,;] see \S+.*$", "", detail)
    detail = re.sub(r"doAnalyses: TRAN: +|:npn13g2_nx_vbic-instance \S+|, timestep = [^:]+", "", detail)
    detail = re.sub(r"the command of bench \w+ exited with \d+: ", "", detail).replace("failed (", "failed, ")
    return re.sub(r" \(only: .*$", "", detail).strip()[:200]


def judge(corner, bench, exit_code, cpu_s, log, rows):
    """Lines of the table for one run, and whether the bench worked."""
    verdicts = {}
    for line in log.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = (match.group(2).strip(), reason(match.group(3)))
    judged, printed = figures(corner, bench)

    lines = []
    missed = False
    for row in rows:
        if not row["figure"].startswith(bench + "."):
            continue
        value = judged.get(row["name"])
        figure = f"{float(value['value']):.4g} {value['unit']}" if value else "none"
        status, detail = verdicts.get(row["name"], ("no verdict printed", ""))
        bound = row.get("corners", [])
        verdict = status.split()[0].replace("missed", "MISSED") if status.startswith(("met", "missed")) \
            else f"{status}: {detail}"
        name = row["figure"].split(".", 1)[1]

        # The buffer bench, for one, measures a row bound to ss_hot at ss_hot alone.
        if bound and status == "not measured" and "was printed" in detail:
            verdict = "not measured at this corner"
        # A mismatch row run at its nominal sample only gets no verdict from signoff sim,
        # so its one figure is held to the row's range here.
        elif "samples" in row and row["name"] not in verdicts and name in printed:
            nominal = float(printed[name])
            figure = f"{nominal:.4g} {row.get('unit', '')}"
            inside = row.get("min", -float("inf")) <= nominal <= row.get("max", float("inf"))
            verdict = f"nominal sample {'inside' if inside else 'OUTSIDE'}, judged here"
            missed = missed or not inside
        elif row.get("stretch"):
            verdict += " (stretch)"
        elif not status.startswith("met"):
            missed = True
        lines.append([row["name"], figure, limit_text(row), ", ".join(bound) or "every", verdict])

    # A run that exits non-zero with every row measured has stopped somewhere else.
    explained = any(not status.startswith("met") for status, _ in verdicts.values())
    stopped = exit_code is None or exit_code != 0 and not explained
    if stopped:
        head = f"{bench} {corner}: "
        notes = [line.removeprefix(head).strip() for line in log.splitlines()
                 if line.startswith(head + "ngspice") or not line.startswith(("row ", head)) and STOPPED.search(line)]
        note = "did not run" if exit_code is None else reason(notes[0]) if notes else f"signoff sim exited with {exit_code}"
        lines.append(["(run)", "", "", "", f"stopped: {note}"])
    if not lines:
        lines.append(["(run)", "", "", "", "no row on this bench, ran to its end"])
    return not missed and not stopped, lines


def cell(text):
    return str(text).replace("|", "/").replace("*", "\\*").replace("`", "'")


def figure_text(name, figure, limit, bound, verdict):
    if name == "(run)":
        return verdict
    where = "" if bound == "every" else f", bound to {bound}"
    if figure == "none":
        return f"{name} ({limit}{where}): {verdict}"
    return f"{name} = {figure} ({limit}{where}), {verdict}"


def table(results, rows):
    text = [".. list-table:: Block benches at the crossings (make crossings, schematic)", "   :header-rows: 1", "",
            "   * - Crossing", "     - Bench", "     - Worked", "     - Figures against their limits", "     - CPU s"]
    for corner, bench, exit_code, cpu_s, log in results:
        worked, lines = judge(corner, bench, exit_code, cpu_s, log, rows)
        figures = [cell(figure_text(*line)) for line in lines]
        text += [f"   * - {corner}", f"     - {bench}", f"     - {'yes' if worked else 'NO'}"]
        text += [f"     - | {figures[0]}"] + [f"       | {line}" for line in figures[1:]]
        text += [f"     - {cpu_s:.0f}"]

    total = sum(result[3] for result in results)
    failed = sum(1 for result in results if not judge(*result, rows)[0])
    text += ["", f"{len(results)} runs, {failed} not worked, {total:.0f} CPU s in all.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3])
    parser.add_argument("--corner", action="append", help="crossing to run (default every one)")
    parser.add_argument("--bench", action="append", help="bench to run (default every one)")
    parser.add_argument("--table", action="store_true", help="only write the table from the runs in place")
    arguments = parser.parse_args()

    crossings, benches, rows = load_config()
    corners = arguments.corner or crossings
    chosen = arguments.bench or benches
    unknown = set(corners) - set(crossings) | set(chosen) - set(benches)
    if unknown:
        sys.exit(f"not in {CONFIG}: {', '.join(sorted(unknown))}")

    # Longest benches go first so that the last ones to finish are short.
    order = sorted(chosen, key=lambda name: LONGEST_FIRST.index(name) if name in LONGEST_FIRST else 0)
    jobs = [(corner, bench) for bench in order for corner in corners]
    if not arguments.table:
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            list(pool.map(lambda job: run(*job), jobs))

    done = [result(corner, bench) for corner in crossings for bench in benches]
    text = table(done, rows)
    (OUT / "table.rst").write_text(text)
    print(text)
    return 0 if all(judge(*result, rows)[0] for result in done) else 1


if __name__ == "__main__":
    sys.exit(main())

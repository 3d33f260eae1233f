"""Flattening of the project's SPICE hierarchy, for per-device figures."""
import re
from dataclasses import dataclass, field


class NetlistError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    nodes: list


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(text):
    """Every .subckt of a text, by lower-case name."""
    found = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"subckt {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subckt(words[1].lower(), [port.lower() for port in ports])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subckt {current.name} is never closed")
    return found


def _instance_nodes(words, subckts, leaf_models):
    """Nodes and model of an x line: the model is the last word before any parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise NetlistError(f"instance {words[0]} names no model")
    model = plain[-1].lower()
    if model in KIT_OTHER:
        return None, model
    if model not in subckts and model not in leaf_models:
        raise NetlistError(f"instance {words[0]} uses {plain[-1]}, which is neither a known subckt nor a device model")
    return [node.lower() for node in plain[:-1]], model


def flatten(subckts, top, leaf_models, path="", mapping=None):
    """Devices of leaf_models below subckt top, with nodes named as ngspice names them."""
    cell = subckts[top]
    mapping = mapping or {}
    devices = []

    def node_name(node):
        if node in ("0", "gnd"):
            return "0"
        if node in mapping:
            return mapping[node]
        return f"{path}.{node}" if path else node

    for line in cell.lines:
        words = line.split()
        if words[0].startswith("."):
            continue
        if not words[0].lower().startswith("x"):
            continue
        nodes, model = _instance_nodes(words, subckts, leaf_models)
        if nodes is None:
            continue
        instance = words[0].lower()
        full = f"{path}.{instance}" if path else instance
        names = [node_name(node) for node in nodes]
        if model in leaf_models:
            if len(names) != leaf_models[model]:
                raise NetlistError(f"{full}: {model} takes {leaf_models[model]} nodes, got {len(names)}")
            devices.append(Device(full, model, names))
        else:
            inner = subckts[model]
            if len(names) != len(inner.ports):
                raise NetlistError(f"{full}: {model} has {len(inner.ports)} ports, got {len(names)}")
            devices.extend(flatten(subckts, model, leaf_models, full, dict(zip(inner.ports, names))))
    return devices


KIT_OTHER = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "cparasitic", "rparasitic",
             "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv", "ntap1", "ptap1",
             "dantenna", "dpantenna"}

LEAVES = {"npn13g2": 4, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}


def top_devices(text, top_lines):
    """Devices of a deck's top-level instance lines, given the subckt text they use."""
    subckts = parse_subckts(text)
    subckts["__top__"] = Subckt("__top__", [], lines=list(top_lines))
    return flatten(subckts, "__top__", LEAVES)


def strip_params(word):
    return re.sub(r"\{.*?\}", "", word)

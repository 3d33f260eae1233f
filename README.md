# cavpeak-rx

cavpeak-rx is the receive slice of a 16 GBd NRZ host link in IHP SG13G2. It takes the differential line at the pad and delivers a 128-bit word at 125 MHz. The high-speed path is npn13G2 current-mode logic at 2.5 V, and bias, DACs, level conversion and the deserialiser's flip-flops are sg13_lv CMOS at 1.2 V. The lane is clocked at half rate by a quadrature CML ring at 8 GHz.

Its buffer sets it apart: the loads of its two CML stages are a synthesised two-port bandwidth-enhancing network after Pi, Chun and Heydari ("A Synthesis-Based Bandwidth Enhancement Technique for CMOS Amplifiers: Theory and Design", sections IV to VI), moved from CMOS to HBT stages.

```
 bench TX -> channel -> rx_pad -> rx_term -> ctle_stage x2 -> bw_stage x2 -> sampler x4 -> demux_1to2 x2 -> 4 streams at 4 GBd
                                                                               ^     |                          |
                                           ring_osc -> clk_buf x2 -------------+     v                          v
                                              ^                           alexander_pd -> el_latch     deser_branch x4 -> 64 b at 250 MHz
                                              +------- prop_path <------------+
```

## Results

All figures are schematic: the hand-written transistor subcircuits in `spice/`, simulated in ngspice with the kit's models. No layout is drawn yet, so nothing is extracted. Each row names its bench. The figures come from `signoff run signoff/cavpeak_rx.toml` in CI (`.ci/run` from a clean clone), which runs every bench at every corner its rows need. `doc/datasheet.rst` has the full tables with every corner.

| row | figure | bench | limit | status |
|---|---|---|---|---|
| PRBS7 over the board trace, errors and bits compared, tt | 0 errors in 1033 bits | lane_long | 0 in ≥ 1000 | met |
| PRBS7 over the board trace, every corner | 0 in 1033 bits (ss_hot), 0 in 1031 bits (ff_cold) | lane_long | 0 in ≥ 1000 | met |
| sampler-input eye height, ss_hot | 354 mV | lane_long | ≥ 100 mV | met |
| sampler-input eye width, ss_hot | 0.873 UI | lane_long | ≥ 0.45 UI (stretch 0.55) | met |
| energy a bit, tt | 15.27 pJ | lane_long | ≤ 20 pJ | met |
| eye height against the lane model | none | lane_long | ≤ 20 % | pending with the model |
| CTLE boost, lowest code, ss_hot | 1.09 dB | ctle | ≤ 3 dB | met |
| CTLE boost, highest code, ss_hot | 19.08 dB | ctle | ≥ 14 dB | met |
| buffer DC gain, worst corner | 13.97 dB (ss_hot) | buffer | ≥ 10 dB | met |
| buffer bandwidth, ss_hot | 29.75 GHz | buffer | ≥ 12 GHz | met on schematic, extraction pending |
| buffer ripple, ss_hot | 0.65 dB | buffer | < 1.5 dB | met on schematic, extraction pending |
| bandwidth-enhancement ratio, ss_hot | 3.97 | buffer | ≥ 2.0 | met on schematic, extraction pending |
| ring low end, worst corner | 6.93 GHz (ff_cold) | osc | ≤ 7.2 GHz | met |
| ring high end, worst corner | 9.64 GHz (ss_hot) | osc | ≥ 8.8 GHz | met |
| smallest band overlap | 76.9 MHz (ss_hot) | osc | ≥ 0 | met |
| I/Q error under mismatch, 3σ | −1.24 to +1.70° | osc_quadrature | ±5° | met |
| offset DAC span, worst | 88.49 mV (ff_cold) | sampler | ≥ 80 mV | met |
| offset DAC steps, largest / smallest | 5.37 / 4.12 mV | sampler | ≤ 7.5 / ≥ 2.5 mV | met |
| threshold at the offset code's -1 and -20 patterns (own rows) | -4.97 / -93.0 mV (tt) | sampler | -7.5 to -2.5 / ≤ -80 mV | met |
| sampler offset under mismatch, 3σ | −12.5 to +17.8 mV | sampler_offset | ±40 mV | met |
| deserialiser branch, errors and bits | 0 in 256 at every corner | deser | 0 in ≥ 256 | met |
| largest HBT collector-emitter voltage | 1.484 V (ff_cold) | stress | ≤ 1.6 V | met |
| largest lv terminal voltage | 1.320 V (ff_cold, 1.31998 V) | stress | ≤ 1.32 V | met, no margin at ff_cold |

The transistor lane (`spice/lane.sp`) carries PRBS7 over the board trace at every corner without an error. It powers up from zero with a 1 ns supply ramp, because ngspice finds no DC operating point for it (`doc/design_notes.rst`, "Start from the blocks' operating points"), and data starts at 8 ns. The lane delivers the four bits of each 4 GBd period in the order `d4g1`, `d4g0`, `d4g3`, `d4g2`. Its step limit is 3 ps, checked against a 1 ps run at every corner (`make lane-step`, development runs, schematic: no decision differs, eye within 2.3 %, the ss_hot and ff_cold decisions read again from the runs' raw files after the bench's stream order was mended), and 2.5 ps at ff_cold, where a 3 ps run meets a NaN in a Newton iterate (design notes, "Lane stop at ff_cold").

The channels are the project's own RLGC ladders (`model/channel.py`): the package route loses 4.0 dB and the board trace 15.0 dB at 8 GHz between 50 Ω ports (model, `python3 -m model.channel`, checked against ngspice AC and transient runs of the written ladders in `tests/test_channel.py`; `doc/channel_loss.png`). `doc/eye_board_tt.png` and `doc/eye_board_ss_hot.png` show the sampler-input eye after the preamble. `make lane-short` (the package route at tt, with the board trace's CTLE code) carries 1031 bits without an error, with a 446 mV, 0.87 UI eye, the CDR settled at bit 67 and 15.27 pJ a bit (`make lane-short` on the committed netlist, `doc/eye_package_tt.png`, schematic, 2466 CPU s). The whole list of what is not met or not built stands in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine (they make a Python environment under `build/venv`):

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt over the board trace, printing its figures and writing an eye plot (`make lane-short` for the package route) |
| `make lane-step` | the lane's solver and step candidates against a 1 ps run at tt (`STEP_CORNER=ss_hot` or `ff_cold` for another corner) |
| `make check` | the pytest suite, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## CI

`.ci/run` installs `make` from Debian's packages and the Python packages of `requirements.txt` into `build/venv`, then runs `make check`. A whole run from a clean clone with an empty `HOME` on this 8-core machine took 2881 s (48.0 minutes, 194.9 CPU minutes of user time), of which `make check` took 2877 s, and it ended in SIGNOFF OPEN.

The sign-off is over its budget of 150 CPU minutes, which a 2-core machine needs to finish inside 120 minutes: its benches printed 11612 CPU s (194 CPU minutes). The lane takes 2.00, 1.68, 2.71 CPU s a compared bit at tt, ss_hot and ff_cold.

| bench | CPU s (tt, ss_hot, ff_cold) |
|---|---|
| lane_long | 2069, 1732, 2794 |
| deser | 600, 572, 713 |
| stress | 410, 375, 550 |
| sampler | 60, 70, 102 |
| osc_quadrature | 690 over 10 samples at tt |
| osc | 203, 244, 264 |
| buffer | 5, 55, 7 |
| sampler_offset | 85 over 10 samples at tt |
| ctle | 12 at ss_hot |

The lane's 1100 devices give 10299 equations, and 77 % of its time goes to loading them. Its steps sit on the 3 ps limit at about four Newton iterations each, so relaxed tolerances save less than 8 %, and limits of 5 ps or more stop with "timestep too small" (design notes, "Step limit and damping"); at ff_cold it needs 2.5 ps ("Lane stop at ff_cold"). The deserialiser uses a 14-transistor flip-flop of our own in place of the kit's 34-transistor one, and it still takes 570 to 710 CPU s a corner. CPU times vary with the machine's load: the same benches took 11323 CPU s in an earlier CI run on a busier machine, without the lane at ff_cold. The budget stays open in `signoff/pending` (`cpu_budget`).

# cavpeak-rx

cavpeak-rx is the receive slice of a 16 GBd NRZ host link in IHP SG13G2. It takes the differential line at the pad and delivers a 128-bit word at 125 MHz. The high-speed path is npn13G2 current-mode logic at 2.5 V, and bias, DACs, level conversion and the deserialiser's flip-flops are sg13_lv CMOS at 1.2 V. The lane is clocked at half rate by a quadrature CML ring at 8 GHz.

Its buffer sets it apart: the loads of its two CML stages are a synthesised two-port bandwidth-enhancing network after Pi, Chun and Heydari ("A Synthesis-Based Bandwidth Enhancement Technique for CMOS Amplifiers: Theory and Design", sections IV to VI), moved from CMOS to HBT stages.

```
 bench TX -> channel -> rx_pad -> rx_term -> ctle_stage x2 -> buffer_core (two stages) -> sampler x4 -> demux_1to2 x2 -> 4 streams at 4 GBd
                                                                               ^     |                          |
                                           ring_osc -> clk_buf x2 -------------+     v                          v
                                              ^                           alexander_pd -> el_latch     deser_branch x4 -> 64 b at 250 MHz
                                              +------- prop_path <------------+
```

## Results

The buffer core (`buffer_core`, both CML stages of the buffer) is drawn by `layout/buffer.py` and extracted for capacitance, and every bench that contains it simulates that extraction. The other blocks are the hand-written transistor subcircuits in `spice/`, simulated in ngspice with the kit's models and estimated wire loads, so a row whose bench holds them is met on the schematic of those blocks. The model figures come from the bit-by-bit lane model in `model/`, whose parameters come from block simulations at the same corner, with the real logic in `rtl/` trained against it in Icarus. The transistor lane runs at each corner on the codes that the logic found on the model there. Each row names its bench. Every figure in the table comes from `signoff run` in the clean-clone CI run described under CI, which ran every bench at every corner its rows need. `doc/datasheet.rst` has the full tables with every corner.

| row | figure | bench | limit | status |
|---|---|---|---|---|
| PRBS7 over the board trace, errors and bits compared, tt | 0 errors in 1035 bits | lane_long | 0 in ≥ 1000 | met, extracted buffer core, trained codes |
| PRBS7 over the board trace, every corner | 0 in 1033 bits (ss_hot), 0 in 1033 bits (ff_cold) | lane_long | 0 in ≥ 1000 | met, extracted buffer core, trained codes |
| sampler-input eye height, ss_hot | 373.9 mV | lane_long | ≥ 100 mV | met, extracted buffer core, trained codes |
| sampler-input eye width, ss_hot | 0.865 UI | lane_long | ≥ 0.45 UI (stretch 0.55) | met, extracted buffer core, trained codes |
| energy a bit, tt | 16.10 pJ | lane_long | ≤ 20 pJ | met, extracted buffer core |
| eye height, model against transistors, every corner | 6.09 % (tt), 5.89 % (ss_hot), 2.90 % (ff_cold) | lane_long | ≤ 20 % | met (model against the lane with the extracted buffer core) |
| acquisition and lock from any start code, both channels | 34.01 µs at every corner | model | < 50 µs | met (model) |
| no data ends in the time-out flag | 1 at every corner | model | 1 | met (model) |
| die moved over −40 to 105 °C after training, checker errors (own rows) | 0 at every corner, at least 4.64 million bits a run | model | 0 in ≥ 2 million bits | met (model) |
| the same trained at either end with both supplies 5 % low or 5 % high (own rows) | 0 at every corner, at least 4.64 million bits a run | model | 0 in ≥ 2 million bits | met (model) |
| jitter tolerance at 10 MHz, estimate at 1e-12, tt | 2.86 UIpp | model | ≥ 0.3 UIpp | met (model) |
| jitter tolerance at 40 MHz, estimate at 1e-12, tt | 0.953 UIpp | model | ≥ 0.3 UIpp (stretch) | met (model) |
| logic bench failures and tests | 0 of 17 | logic | 0, ≥ 6 | met |
| unknown outputs after reset | 0 | logic | 0 | met |
| logic through the stock flow: routing, DRC and antenna violations | 0 (routing 0, antenna 0, DRC 0) | flow | 0 | met (routed) |
| worst setup slack, slow and fast corners, 5 % derate | 0.197 ns (slow, maximum RC) | flow | ≥ 0 | met (routed, extracted) |
| worst hold slack, slow and fast corners, 5 % derate | 0.050 ns (fast, minimum RC) | flow | ≥ 0 | met (routed, extracted) |
| derate in the flow's timing | 5 % | flow | ≥ 5 % | met |
| CTLE boost, lowest code, ss_hot | 1.21 dB | ctle | ≤ 3 dB | met |
| CTLE boost, highest code, ss_hot | 19.29 dB | ctle | ≥ 14 dB | met |
| buffer DC gain, worst corner | 14.11 dB (ss_hot, stages on ideal 100 µA references; `bias_gen` gives less current at ss_hot, so the lane's gain there is lower) | buffer | ≥ 10 dB | met on the extracted core |
| buffer bandwidth, ss_hot | 40.83 GHz | buffer | ≥ 12 GHz | met on the extracted core |
| buffer ripple, ss_hot | 0.838 dB | buffer | < 1.5 dB | met on the extracted core |
| bandwidth-enhancement ratio, ss_hot | 5.02 | buffer | ≥ 2.0 | met on the extracted core |
| buffer core layout: DRC, LVS, capacitance extraction | 0 markers, 20 devices and 17 ports matched, 51.6 fF of wiring | signoff/buffer.toml | clean | met (extracted) |
| buffer core bandwidth on its own, ss_hot | 40.83 GHz | buffer_core | ≥ 12 GHz | met (extracted) |
| ring low end, worst corner | 7.13 GHz (ff_cold) | osc | ≤ 7.2 GHz | met, 1.0 % of margin |
| ring high end, worst corner | 9.81 GHz (ss_hot) | osc | ≥ 8.8 GHz | met |
| smallest band overlap | 78.5 MHz (ss_hot) | osc | ≥ 0 | met |
| ring I/Q error under mismatch, 3σ | −1.12 to +1.44° | osc_quadrature | ±5° | met |
| I/Q error at the samplers under mismatch, 3σ (own row) | −2.66 to +2.16° | osc_quadrature | ±5° | met |
| offset DAC span, worst, ideal 100 µA references | 88.77 mV (ff_cold) | sampler | ≥ 80 mV | met |
| offset DAC steps, largest / smallest, ideal 100 µA references | 5.43 / 4.14 mV | sampler | ≤ 7.5 / ≥ 2.5 mV | met |
| offset DAC span in the lane's conditions, worst (own rows) | 92.75 mV (ss_hot), on bias_gen's 89.4 µA, zero-mean data through 230 Ω | sampler_lane | ≥ 80 mV | met |
| sampler offset under mismatch, 3σ | −17.0 to +22.2 mV | sampler_offset | ±40 mV | met |
| deserialiser branch, errors and bits | 0 in 256 at every corner | deser | 0 in ≥ 256 | met (fails at ss, −40 °C and 1.14 V, see crossed corners) |
| largest HBT collector-emitter voltage | 1.582768 V (ff_cold, I clock buffer, top codes) | stress | ≤ 1.6 V | met on the codes that stress most |
| largest lv terminal voltage | 1.316051 V (ff_cold) | stress | ≤ 1.32 V | met, 3.9 mV of margin |
| largest forward base-collector bias (own row) | 0.361896 V (tt), 0.327902 V (ss_hot), 0.394264 V (ff_cold), buffer stage 2 at CTLE 15 | stress | ≤ 0.3 V | missed on the codes that stress most, pending |

The transistor lane (`spice/lane.sp`) carries PRBS7 over the board trace at every corner without an error. It powers up from zero with a 1 ns supply ramp, because ngspice finds no DC operating point for it (`doc/design_notes.rst`, "Start from the blocks' operating points"), and data leave the transmitter at 12 ns, after the supplies, the bias and the free-running ring have settled (design notes, "Data during the lane's power-up"). The lane delivers the four bits of each 4 GBd period in the order `d4g1`, `d4g0`, `d4g3`, `d4g2`, and the logic's final demultiplexer takes them in that order. Its step limit is 3 ps, and 2.5 ps at ff_cold, chosen against a 1 ps run at every corner (`make lane-step`, design notes, "Step limit and damping").

The logic trains itself from cold on the model: frequency acquisition over both ranges, lock with a retry over CTLE codes, and the vertical search of each data sampler's offset (datasheet, "Control logic"). Both channels are trained, and each keeps its own profile of codes in the register block, which a start with `use_profile` recalls, acquiring the ring again but skipping the search (`both_channels_keep_profiles` in the logic bench). After training the ring follows the die's temperature, which moves it by 22 % over −40 to 105 °C at tt and 26 % at ss_hot (model block simulations in CI), by stepping the band with a learned worth in fine codes within the range that acquisition chose, which holds from −40 to 105 °C with both supplies at either end of 5 % (`supply_drift` rows of the `model` bench in CI, model; datasheet, "Control logic"). The codes it found on the model are below (`model` bench in CI, model). A short ring transient puts the board trace's code within 0.06 % of 8 GHz at every corner (+0.056, +0.012 and +0.011 %). `doc/training_trace.png` shows that training on both channels and `doc/margin_scan.png` each code's error-free offset span.

| corner | board trace: range, band, fine, CTLE | package route: range, band, fine, CTLE |
|---|---|---|
| tt | 0, 20, 40, 9 | 0, 20, 40, 7 |
| ss_hot | 1, 16, 29, 9 | 1, 16, 29, 7 |
| ff_cold | 0, 4, 30, 9 | 0, 4, 31, 7 |

The codes are read from each training's codes register in the `model` bench of the CI run described under CI. Both offsets were 0 at every corner on the board trace, as `lane_long` printed them; the package route's offsets were not read out of that run.

`lane_long` trains the board trace again inside its own run and takes those codes (0, 20, 40, 9 at tt, 1, 16, 29, 9 at ss_hot and 0, 4, 30, 9 at ff_cold, with both offsets 0, as above). `make lane-short` ran the package route on transistors at tt, on the earlier ring, on the package route's own trained codes, which its run found as 0, 21, 37, 7, 0, 0 (the `model` bench's training in the CI run of that ring found fine code 38). It compared 1033 bits without an error, with a sampler-input eye of 471.1 mV and 0.908 UI, against 521.9 mV from the model (10.79 %), and the CDR settled at bit 59 by the 16-edge average (`make lane-short` on a fresh clone, development run, extracted buffer core; `doc/eye_package_tt.png`).

The block benches also ran once at ten crossings between the locked corners: slow devices cold, fast devices hot at both supply ends, passives against transistors and split supplies (`make crossings`, schematic; datasheet, "Crossed corners"). The divider chain's counter failed at ss, −40 °C and 1.14 V and is mended. The `osc` and `deser` benches had stops of their own there (a check segment shorter than the ring's settling, a word read before the outputs settle, a step too long at ff and 105 °C), which are mended, and every block bench met its rows at every crossing on the earlier ring (development runs, schematic). On the changed ring `osc` stops before it measures at tt_cold, ff_hot_high and ff_passive_slow, where the earlier ring ran through, and meets its rows at the other seven, and `osc_quadrature` meets its rows at all ten; the other benches were not run again (pending, `crossing_osc_stops`). The buffer's ripple row binds at ss_hot only; at the fast crossings the extracted network peaks by up to 3.6 dB, self-heating step included (datasheet, "Crossed corners").

The channels are the project's own RLGC ladders (`model/channel.py`): the package route loses 4.0 dB and the board trace 15.0 dB at 8 GHz between 50 Ω ports (model, `python3 -m model.channel`, checked against ngspice AC and transient runs of the written ladders in `tests/test_channel.py`; `doc/channel_loss.png`). The whole list of what is not met or not built stands in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine (they make a Python environment under `build/venv`):

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt over the board trace on the codes that the logic finds on the model, printing its figures and writing an eye plot and a margin scan (`make lane-short` for the package route on its own codes) |
| `make lane-step` | the lane's solver and step candidates against a 1 ps run at tt (`STEP_CORNER=ss_hot` or `ff_cold` for another corner) |
| `make powerup` | the bias, ring, DACs, clock buffers, proportional path and divider chain powered up by a 1 µs supply ramp, judged for stress (`POWERUP_CORNER` for another corner) |
| `make crossings` | every block bench once at the ten crossings between the locked corners, with a table under `build/crossings` (about 130 CPU minutes) |
| `make layout` | draws the buffer core into `build/gds` and its picture into `doc/` (`make check` and the lane targets run it first) |
| `make flow` | the control logic through the stock OpenROAD flow under `build/flow`, and its routed picture (about 40 minutes) |
| `make check` | the pytest suite, then `signoff run` on every configuration in `signoff/` |

Both set-up commands were tried on a fresh clone with an empty `HOME`, as a new user would. `make lane` built the environment, drew the buffer core, trained the logic and ran the lane at tt in 41.6 minutes on a loaded machine, on the earlier ring, with 0 errors in 1035 bits and a 473.7 mV eye, and `make check` is the CI run below.

The project needs these tools on the machine: ngspice 45, Icarus Verilog 13, Verilator and yosys (for the logic's module tests), KLayout (the layout script and the kit's DRC), Magic and Netgen (the sign-off's LVS and extraction), OpenROAD with ORFS in `$FLOW_HOME`, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## CI

`.ci/run` installs `make` from Debian's packages and the Python packages of `requirements.txt` into `build/venv`, then runs `make check`, which draws the buffer core first and runs both configurations side by side. A whole run from a clean clone of the commit that changed the range rule and the ring's input line (d1097ac), with an empty `HOME`, on this 8-core machine with nothing else running took 2769 s for `make check` (46 minutes, of which the pytest suite took 1 minute and `signoff run signoff/cavpeak_rx.toml` 37 minutes for its rows and 8 minutes for its faults). The pytest suite passed its 688 tests. `signoff run signoff/buffer.toml` ended in SIGNOFF PASS (DRC, LVS, extraction, its row and the planted via fault), and `signoff run signoff/cavpeak_rx.toml` in SIGNOFF OPEN: 49 of 50 spec items passed, all but the forward base-collector row, which missed on the codes that stress most and stands on the pending list, and all three planted faults were caught. The project's own rows on the pending list are printed by every run. Earlier clean-clone runs of the earlier ring took 3841 to 4616 s, and the benches then printed about 22100 CPU s; the cause of the difference was not looked into.

The sign-off misses its aim of 30 minutes (`signoff_time` on the pending list). No bench reads another's results: `lane_long` and `model` each make their own block simulations (up to 8 ngspice runs side by side) and training (up to twelve Icarus runs, eight at a time), and `stress` trains nothing. The critical path is `lane_long` at ff_cold: block simulations and training, then one single-threaded lane transient, because the split of its bits over parallel lane runs is not built (`lane_parallel_runs`). The benches printed these CPU seconds in that run, about 14700 in all (245 CPU minutes):

| bench | CPU s (tt, ss_hot, ff_cold) |
|---|---|
| lane_long | 1461, 1314, 1806 (the lane's own transient 944, 850, 1332) |
| flow | 1816 once (873 s of wall time, four threads) |
| model | 1790, 1068, 1168 |
| stress | 430, 367, 646 |
| deser | 314, 298, 382 |
| logic | 334 once |
| osc | 100, 110, 122 |
| sampler_lane | 365, 398, 399 |
| buffer | 2, 23, 3 |

The `sampler`, `sampler_offset`, `ctle` and `osc_quadrature` benches are decks that print no CPU figure. The `model` bench's CPU includes the ring's tables at the supply ends and four more drift runs at tt, two at the other corners.

The lane's 1100 devices give 10299 equations, and 77 % of its time goes to loading them. Its steps sit on the 3 ps limit at about four Newton iterations each, so relaxed tolerances save less than 8 %, and limits of 5 ps or more stop with "timestep too small" (design notes, "Step limit and damping"). At ff_cold it needs 2.5 ps ("Lane stop at ff_cold"). The block simulations at ff_cold spend most of their time in ring decks that start from a supply ramp, because no operating point is found there (design notes, "Block simulations at ff_cold"), and Icarus needs 0.7 to 2 ms a `clk_ref` cycle on `rx_ctrl`. The time stays open in `signoff/pending` (`signoff_time`).

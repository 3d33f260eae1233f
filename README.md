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

All figures are schematic: the hand-written transistor subcircuits in `spice/`, simulated in ngspice with the kit's models by `signoff run signoff/cavpeak_rx.toml` (bench named in each row). No layout is drawn yet, so nothing is extracted. `doc/datasheet.rst` has the full tables with every corner.

| row | figure | bench | limit | status |
|---|---|---|---|---|
| CTLE boost, lowest code, ss_hot | 1.10 dB | ctle | ≤ 3 dB | met |
| CTLE boost, highest code, ss_hot | 19.08 dB | ctle | ≥ 14 dB | met |
| buffer DC gain, worst corner | 13.99 dB (ss_hot) | buffer | ≥ 10 dB | met |
| buffer bandwidth, ss_hot | 42.5 GHz | buffer | ≥ 12 GHz | met on schematic, extraction pending |
| buffer ripple, ss_hot | 0.65 dB | buffer | < 1.5 dB | met on schematic, extraction pending |
| bandwidth-enhancement ratio, ss_hot | 4.72 | buffer | ≥ 2.0 | met on schematic, extraction pending |
| ring low end, worst corner | 6.37 GHz (ff_cold) | osc | ≤ 7.2 GHz | met |
| ring high end, worst corner | 10.30 GHz (ss_hot) | osc | ≥ 8.8 GHz | met |
| smallest band overlap | 98.7 MHz (tt) | osc | ≥ 0 | met |
| I/Q error under mismatch, 3σ | 5.05° | osc_quadrature | ±5° | missed, pending |
| offset DAC span, worst | 93.5 mV | sampler | ≥ 80 mV | met |
| offset DAC steps, largest / smallest | 5.88 / 4.22 mV | sampler | ≤ 7.5 / ≥ 2.5 mV | met |
| threshold at the offset code's -1 and -20 patterns (own rows) | -5.66 / -98.29 mV (tt) | sampler | -7.5 to -2.5 / ≤ -80 mV | met |
| sampler offset under mismatch, 3σ | -56 to +49 mV | sampler_offset | ±40 mV | missed, pending |
| PRBS7 over the board trace, lane eye, energy | none yet | lane_long (`make lane`) | | pending |
| deserialiser branch | none yet | deser | | pending |

The whole transistor lane (`spice/lane.sp`) is assembled from every block but does not yet carry data. ngspice finds no DC operating point for it, so `benches/lane.py` powers it up from zero. In a development run of that power-up at tt, with ideal 100 µA bias sources standing in for `bias_gen` (whose start-up was then too slow), the ring stayed latched through 44 ns while the band DAC's long mirrors settled. Those 44 ns (708 UI) took 1745 CPU s. The sampler input was open in that run (489 mV and 0.88 UI, folded on the transmitter's UI and classified by its own decisions rather than the sent bits, schematic). `doc/design_notes.rst` records this and every other design failure met so far.

The channels are the project's own RLGC ladders (`model/channel.py`): the package route loses 4.0 dB and the board trace 15.0 dB at 8 GHz between 50 Ω ports (model, `python3 -m model.channel`, checked against ngspice AC and transient runs of the written ladders in `tests/test_channel.py`; `doc/channel_loss.png`). The whole list of what is not met or not built stands in `signoff/pending`, which CI prints.

## Use

Two commands do all the set-up on a fresh machine (they make a Python environment under `build/venv`):

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt over the board trace, printing its figures and writing an eye plot (`make lane-short` for the package route) |
| `make check` | the pytest suite, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## CI

`.ci/run` installs `make` from Debian's packages and the Python packages of `requirements.txt` into `build/venv`, then runs `make check`. A whole run from a clean clone on this 8-core machine took 1742 s (29 minutes), of which `signoff run` took 1684 s. The `osc` bench dominates, at 23 to 33 CPU minutes a corner, and the `sampler` bench takes 5 to 7. The transistor lane, once wired, costs about 2.5 CPU s a UI (the development run above), so a 1480-bit run at three corners will not fit a 2-core machine's 120 minutes without a cheaper time step.


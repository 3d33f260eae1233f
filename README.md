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

Nothing is measured yet. Every row of the specification stands in `signoff/pending` with its reason.

## Use

Two commands do all the set-up on a fresh machine (they make a Python environment under `build/venv`):

| command | what it does |
|---|---|
| `make lane` | the transistor lane at tt over the board trace, printing its figures and writing an eye plot |
| `make check` | the pytest suite, then `signoff run` on every configuration in `signoff/` |

The project needs these tools on the machine: ngspice 45, the IHP SG13G2 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command. `signoff run` judges every row of the specification at every corner, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

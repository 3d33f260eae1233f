cavpeak-rx datasheet
====================

cavpeak-rx receives 16 GBd NRZ at the pad and delivers a 128-bit word at 125 MHz in IHP SG13G2. The high-speed path is npn13G2 CML on VCC = 2.5 V. Bias, DACs, level conversion and the deserialiser's flip-flops are sg13_lv CMOS on VDD = 1.2 V. A quadrature CML ring at 8 GHz clocks two data and two edge samplers, so every unit interval (62.5 ps) is resolved at half rate.

Every figure below is schematic: hand-written transistor subcircuits simulated in ngspice 45 with the kit's models, estimated wire loads as ``cparasitic`` and set junction areas. Nothing is extracted yet. Each figure names the bench that made it.

Signal path
-----------

The line enters through ``rx_pad`` (kit ESD diodes and about 200 fF a side) into ``rx_term``, two rsil 50 Ω resistors to a buffered 1.4 V common mode. Two emitter-degenerated CTLE stages follow. The first gives a low-level output through a shifted load, and the second a high-level output through an npn cascode. Both take the same 4-bit code, which switches cap_cmim banks to vss through lv NMOS and removes rppd branches through sg13_hv_nmos driven to VCC.

The buffer is two load-limited ``bw_stage`` at 1.1 mA, whose loads are a two-port bandwidth-enhancing network after Pi, Chun and Heydari ("A Synthesis-Based Bandwidth Enhancement Technique for CMOS Amplifiers: Theory and Design", sections V and VI). A low-pass section (rppd in series with a shunt inductor to VCC) and a band-pass section (a bridge inductor across a cap_cmim) make up each load. The inductors are ``ind_q6`` instances at the stage's ports (Q = 6 at 8 GHz, value scaled by ``lscale``), so the core can be drawn and extracted without them.

The buffer drives four HBT master-slave samplers. Data samplers take I and IB, edge samplers Q and QB. Each data sampler has its own ``offset_dac``, a sign-magnitude current DAC injected at the master's input emitters. The Alexander phase detector retimes early and late to the 8 GHz clock, ``prop_path`` steers ±0.6% of the ring's frequency from them, and ``el_latch`` holds them at 1 GHz for the logic. Two CML 1:2 demultiplexers clocked at 4 GHz from ``div2`` give the four 4 GBd streams.

Buffer network
--------------

Output capacitance Co and load capacitance CL of each stage, from the ``buffer`` bench's operating point at 1 GHz (bridge capacitor subtracted). CL exceeds Co in both stages, so the shunt branch of the symmetric network is dropped beside Co, at the collector.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 Co / CL (fF)
     - stage 2 Co / CL (fF)
   * - tt
     - 6.7 / 22.0
     - 10.8 / 42.1
   * - ss_hot
     - 7.3 / 23.5
     - 11.3 / 47.1
   * - ff_cold
     - 6.2 / 20.7
     - 10.5 / 37.3

.. list-table:: Network values
   :header-rows: 1

   * - stage
     - rppd load (w = 2 µm)
     - bridge cap_cmim
     - shunt inductor
     - bridge inductor
   * - 1
     - l = 1.5 µm
     - 1.5 x 1.5 µm
     - 0.9 nH
     - 0.8 nH
   * - 2
     - l = 1.5 µm
     - 1.8 x 1.8 µm
     - 1.0 nH
     - 1.14 nH

Bandwidth is measured against the average passband gain. The passband runs to the last peak or dip before the final roll-off, the average is the mean gain over it on a linear frequency axis, and the bandwidth is where the gain first falls 3 dB under that average. Ripple is the peak-to-peak gain over the passband. The reference is the same two stages with the inductor ports shorted and the load resistors resized to the same average gain.

Block results
-------------

Figures from the CI run of ``signoff run`` on the committed netlists (schematic). The ``ctle`` figures come from its own development runs at each corner, since CI runs that bench at ss_hot only.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - CTLE boost at 8 GHz, lowest code (dB)
     - ctle
     - 1.01
     - 1.09
     - 0.97
     - ≤ 3 at ss_hot
   * - CTLE boost at 8 GHz, highest code (dB)
     - ctle
     - 17.87
     - 19.08
     - 16.21
     - ≥ 14 at ss_hot
   * - termination per side (Ω)
     - ctle
     - 49.9
     - 69.5
     - 34.4
     -
   * - buffer DC gain (dB)
     - buffer
     - 16.60
     - 13.97
     - 19.34
     - ≥ 10
   * - buffer bandwidth (GHz)
     - buffer
     - 44.57
     - 29.75
     - 48.98
     - ≥ 12 at ss_hot
   * - buffer ripple (dB)
     - buffer
     - 1.34
     - 0.65
     - 1.59
     - < 1.5 at ss_hot
   * - bandwidth-enhancement ratio
     - buffer
     - 4.68
     - 3.97
     - 4.44
     - ≥ 2.0 at ss_hot
   * - ring, lowest frequency (GHz)
     - osc
     - 5.25
     - 3.89
     - 6.93
     - ≤ 7.2
   * - ring, highest frequency (GHz)
     - osc
     - 14.70
     - 9.64
     - 22.29
     - ≥ 8.8
   * - smallest band overlap (MHz)
     - osc
     - 119.3
     - 76.9
     - 184.0
     - ≥ 0
   * - 8 GHz code, range / band / fine
     - osc
     - 0 / 22 / 19
     - 1 / 17 / 26
     - 0 / 5 / 34
     -
   * - frequency error at that code (%)
     - osc
     - −0.069
     - +0.045
     - −0.077
     - ±0.15
   * - ring settled after the supply ramp (ns)
     - osc
     - 5.92
     - 10.13
     - 5.45
     -
   * - worst forward base-collector bias, ring / clk_buf (V)
     - osc
     - 0.213 / 0.187
     - 0.172 / 0.138
     - 0.270 / 0.205
     - ≤ 0.3
   * - offset DAC span, positive (mV)
     - sampler
     - 92.98
     - 97.04
     - 88.49
     - ≥ 80
   * - offset DAC span, negative (mV)
     - sampler
     - 93.02
     - 97.06
     - 88.53
     - ≥ 80
   * - offset DAC largest step (mV)
     - sampler
     - 5.14
     - 5.37
     - 5.02
     - ≤ 7.5
   * - offset DAC smallest step (mV)
     - sampler
     - 4.34
     - 4.54
     - 4.12
     - ≥ 2.5
   * - threshold at the -1 and -20 patterns (mV)
     - sampler
     - −4.97 / −93.0
     - −4.93 / −97.0
     - −4.99 / −88.5
     - −7.5 to −2.5 / ≤ −80
   * - deserialiser branch, errors in bits
     - deser
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0 in ≥ 256
   * - one branch / divider chain (mW)
     - deser
     - 15.89 / 9.17
     - 14.01 / 7.98
     - 17.59 / 10.15
     -
   * - largest HBT collector-emitter (V)
     - stress
     - 1.431
     - 1.404
     - 1.484
     - ≤ 1.6
   * - largest lv terminal voltage (V)
     - stress
     - 1.264
     - 1.200
     - 1.320
     - ≤ 1.32

The mismatch rows run at tt with 10 samples. ``osc_quadrature`` gives an I/Q error of 3σ −1.24 to +1.70°, and ``sampler_offset`` an offset of 3σ −12.5 to +17.8 mV. The worst lv terminal pair at ff_cold is the clock inverter of a flip-flop in the divider chain, at 1.31998 V, so that row holds with no margin to speak of.

Lane
----

``spice/lane.sp`` joins every block from the pads to the four 4 GBd streams. The ``lane_long`` bench sends PRBS7 through the board trace (15 dB at 8 GHz) from a transmitter with its own jitter, powers the lane up from zero with a 1 ns supply ramp and starts the data at 8 ns. It counts a 400-bit preamble from the data's arrival at the pad and then compares every bit at the streams. The ring's codes come from the ``osc`` bench at each corner (``benches/lane_codes.toml``), because the logic that will find them is not built yet.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - bits compared after the preamble
     - 1033
     - 1033
     - 1031
     - ≥ 1000
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - sampler-input eye height (mV)
     - 444
     - 354
     - 532
     - ≥ 100 at ss_hot
   * - sampler-input eye width (UI)
     - 0.892
     - 0.873
     - 0.884
     - ≥ 0.45 at ss_hot
   * - ring frequency error before the data (%)
     - +0.23
     - −0.11
     - −0.21
     -
   * - ring frequency error after the preamble (%)
     - 0.000
     - +0.003
     - −0.005
     -
   * - bit at which the CDR settled
     - 97
     - 69
     - 49
     -
   * - lane power (mW)
     - 181.1
     - 144.1
     - 221.7
     -
   * - one deserialiser branch (mW)
     - 15.8
     -
     -
     -
   * - energy a bit (pJ)
     - 15.27
     -
     -
     - ≤ 20 at tt

At ff_cold the trapezoidal rule at a 3 ps limit meets a NaN in a Newton iterate, so the bench takes 2.5 ps there (design notes, "Lane stop at ff_cold"). The figures are from ``lane_long`` in CI (``.ci/run`` from a clean clone, schematic), and agree with development runs of the same netlist.

The lane delivers the four bits of each 4 GBd period in the order ``d4g1``, ``d4g0``, ``d4g3``, ``d4g2``. The energy counts the lane's own supply power, its clock buffers and divider chain included, and four deserialiser branches, each measured by a short branch run inside the same bench. The ``lane_step`` bench (``make lane-step STEP_CORNER=tt``, and likewise ``ss_hot`` and ``ff_cold``) compares the KLU solver and the trapezoidal rule at 3 ps and 2.5 ps limits with a 1 ps Gear run over 268 decisions. No decision differs at any corner, and the eye height is within 2.3 % at 3 ps and within 1.2 % at 2.5 ps (development runs, schematic; the decisions at ss_hot and ff_cold were read again from the runs' raw files after the bench's stream order was mended, design notes, "Lock point and stream order"). ``lane_long`` takes 3 ps at tt and ss_hot and 2.5 ps at ff_cold, where a 3 ps run stops on a NaN.

Ports
-----

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - supply current (tt)
   * - ``rx_pad``
     - ``pad core vcc vss``
     - none
   * - ``rx_term``
     - ``inp inn vcm vcc vss``
     - 1.0 mA
   * - ``ctle_stage``, ``ctle_stage_cascode``
     - ``inp inn outp outn c0 c1 c2 c3 ibias vcc vss``
     - 6.0 mA, 6.1 mA
   * - ``bw_stage``
     - ``inp inn outp outn colp coln loadp loadn ibias vcc vss`` (parameters ``rlength``, ``cside``)
     - 1.1 mA
   * - ``buffer``
     - ``inp inn outp outn ib1 ib2 vcc vss``, both ``bw_stage`` with their network and wire loads
     - 2.2 mA
   * - ``ind_q6``
     - ``a b`` (parameter ``l``)
     - none
   * - ``sampler``
     - ``dp dn ckp ckn qp qn offp offn ibias vcc vss``
     - 3.5 mA
   * - ``offset_dac``
     - ``outp outn s0 s1 s2 s3 s4 sign ibias vcc vdd vss``
     - 0.35 to 0.85 mA
   * - ``ring_osc``
     - ``ip in qp qn iin ilat upp upn iprop range vcc vss``
     - 6.0 mA
   * - ``osc_dac``
     - ``iin ilat b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibias icas vdd vss``
     - 1.46 mA at VDD
   * - ``prop_path``
     - ``earlyp earlyn latep laten upp upn ibias vcc vss`` (``ibias`` from the ring's ``iprop``)
     - 0.5 mA
   * - ``clk_buf``
     - ``inp inn outp outn ibias vcc vss``
     - 4.8 mA
   * - ``alexander_pd``
     - ``d0p d0n e0p e0n d1p d1n e1p e1n ckp ckn earlyp earlyn latep laten ibias vcc vss``
     - 5.1 mA
   * - ``el_latch``
     - ``earlyp earlyn latep laten ckp ckn qearlyp qearlyn qlatep qlaten ibias vcc vss``
     - 1.2 mA
   * - ``div2``
     - ``ckp ckn outp outn ibias vcc vss``
     - 6.1 mA (designed)
   * - ``demux_1to2``
     - ``dp dn ckp ckn q0p q0n q1p q1n ibias vcc vss`` (parameter ``rate``)
     - 5, 2.5, 1.25 mA (designed)
   * - ``div_chain``
     - ``ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 rst ibias vcc vdd vss``
     - 4.3 mA (designed)
   * - ``level_conv``
     - ``inp inn out ibias vcc vdd vss``
     - 0.22 mA, 0.1 mA at VDD (designed)
   * - ``flip_flop``
     - ``d clk q vdd vss``
     - switching current only
   * - ``deser_branch``
     - ``dp dn ck2p ck2n ck1p ck1n ck1_cmos ck250 q0 ... q15 ibias vcc vdd vss``
     - 7.3 mA, 2 mA at VDD (designed)
   * - ``bias_gen``
     - ``ibias0 ... ibias23 vcm vcc vdd vss``
     - 2.7 mA

The supply currents are schematic, read from each block's operating point at tt in the development runs of its own bench Where a figure says designed, no bench prints it yet. The ``deser`` bench prints one branch's power, 15.89 mW at tt. Every ``ibias`` port takes a 100 µA reference into the block. ``bias_gen`` sources Vbg over an rppd, so a CML load of the same rppd keeps its swing over the corners.

Codes
-----

.. list-table::
   :header-rows: 1

   * - code
     - bits
     - meaning
   * - CTLE
     - ``c0`` to ``c3``
     - 0 is the least boost. Both stages take the same code.
   * - offset
     - ``s0`` to ``s4``, ``sign``
     - Sign and magnitude. ``sign`` high moves the threshold negative, and magnitudes above 20 are clamped to 20. A logic value of -1 is sent as ``sign`` = 1, ``s0`` = 1.
   * - ring
     - ``range``, ``b0`` to ``b4``, ``f0`` to ``f5``
     - ``range`` high switches in five more input-tail units a stage (the fast range). Bands are geometric, fine is a fixed fraction of the band current.

Control logic
-------------

The control logic is not built yet. Its sequence must keep these rules, which came out of reviewing the plan:

- The lock step moves to the next CTLE code after each settled attempt that shows errors, and raises its time-out only after every code has failed, within the 50 µs acquisition limit.
- Each data sampler has its own offset code. The vertical search scans one sampler at a time with the other held, centres each on its own span, and ranks CTLE codes by the narrower of the two spans.
- After every offset step, including the return to zero, words are discarded for the DAC settling time plus the sampler-to-checker and clock-crossing latency, and the error count is cleared before 1024 bits are counted.
- Frequency acquisition chooses ``range`` as well as the band, because the ``osc`` bench puts 8 GHz in the fast range at ss_hot and in the slow range at tt and ff_cold.

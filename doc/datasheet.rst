cavpeak-rx datasheet
====================

cavpeak-rx receives 16 GBd NRZ at the pad and delivers a 128-bit word at 125 MHz in IHP SG13G2. The high-speed path is npn13G2 CML on VCC = 2.5 V. Bias, DACs, level conversion and the deserialiser's flip-flops are sg13_lv CMOS on VDD = 1.2 V. A quadrature CML ring at 8 GHz clocks two data and two edge samplers, so every unit interval (62.5 ps) is resolved at half rate.

The buffer core is drawn and every bench that holds it simulates its capacitance-only extraction (Magic, matched by netgen). Every other block is schematic: hand-written transistor subcircuits simulated in ngspice 45 with the kit's models, estimated wire loads as ``cparasitic`` and set junction areas. Each figure names the bench and the run that made it, and says extracted where the buffer core is in it.

Signal path
-----------

The line enters through ``rx_pad`` (kit ESD diodes and about 200 fF a side) into ``rx_term``, two rsil 50 Ω resistors to a buffered 1.4 V common mode. Two emitter-degenerated CTLE stages follow. The first gives a low-level output through a shifted load, and the second a high-level output through an npn cascode. Both take the same 4-bit code, which switches cap_cmim banks to vss through lv NMOS and removes rppd branches through sg13_hv_nmos driven to VCC.

The buffer is two load-limited HBT stages at 1.1 mA, drawn together as one cell (``buffer_core``), whose loads are a two-port bandwidth-enhancing network after Pi, Chun and Heydari ("A Synthesis-Based Bandwidth Enhancement Technique for CMOS Amplifiers: Theory and Design", sections V and VI). A low-pass section (rppd in series with a shunt inductor to VCC) and a band-pass section (a bridge inductor across a cap_cmim) make up each load. The inductors are ``ind_q6`` instances at the stage's ports (Q = 6 at 8 GHz, value scaled by ``lscale``), so the core is drawn and extracted without them.

The buffer drives four HBT master-slave samplers. Data samplers take I and IB, edge samplers Q and QB. Each data sampler has its own ``offset_dac``, a sign-magnitude current DAC injected at the master's input emitters. The Alexander phase detector retimes early and late to the 8 GHz clock, ``prop_path`` steers ±0.6% of the ring's frequency from them, and ``el_latch`` holds them at 1 GHz for the logic. Two CML 1:2 demultiplexers clocked at 4 GHz from ``div2`` give the four 4 GBd streams.

Buffer network
--------------

Output capacitance Co and load capacitance CL of each stage, from the ``buffer`` bench's operating point at 1 GHz at ss_hot (bridge capacitor subtracted, extracted core). CL exceeds Co in both stages, so the shunt branch of the symmetric network is dropped beside Co, at the collector.

.. list-table::
   :header-rows: 1

   * - corner
     - stage 1 Co / CL (fF)
     - stage 2 Co / CL (fF)
   * - ss_hot
     - 9.0 / 18.2
     - 12.7 / 59.0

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
     - 1.1 nH
     - 0.75 nH
   * - 2
     - l = 1.5 µm
     - 1.8 x 1.8 µm
     - 1.3 nH
     - 1.1 nH

Bandwidth is measured against the average passband gain. The passband runs to the last peak or dip before the final roll-off, the average is the mean gain over it on a linear frequency axis, and the bandwidth is where the gain first falls 3 dB under that average. Ripple is the peak-to-peak gain over the passband. The reference is the same two stages with the inductor ports shorted and the load resistors resized to the same average gain.

Buffer core layout
------------------

The two stage cores are drawn as one cell, ``buffer_core``, by ``layout/buffer.py`` (``make layout``), which places the kit's npn13G2, rppd and cmim PCells and wires them with explicit shapes. Stage 1 sits below stage 2, and each is mirrored about one vertical axis. From the bottom, a stage has its vss rail on a substrate tie, then the tail mirror, with the reference npn13G2 beside the Nx = 2 tail device, the 15 µm reference rppd under them and the tail rppd beside the tail device. The input pair sits above the mirror, its emitters joined on Metal2 and fed up the axis from the tail collector. Each collector rises to TopMetal1, which is also the top plate of its bridge cmim, and the load rppd lies at the outer edge. Stage 1's outputs climb to stage 2's bases on equal Metal3 routes along the edges, and a Metal4 strap up the axis joins the two vss rails. Inputs, bias and load ports are on Metal1 at the side edges, collectors on TopMetal1 and outputs on Metal5. Metal that carries a tail's current is at least 1 µm wide for each mA. The kit's current-density table was not read, so that width is our own rule.

The inductors are not drawn, because the kit has no inductor model. They stay ``ind_q6`` instances at the core's ports in ``spice/buffer.sp``, with the routes to the samplers as estimates. Every bench of the lane simulates the core's capacitance-only extraction, and the core's own configuration (``signoff/buffer.toml``) checks DRC, LVS and the extraction, with its bandwidth at ss_hot under the lane's loads as its row.

.. list-table::
   :header-rows: 1

   * - figure (``signoff run signoff/buffer.toml``, extracted)
     - value
   * - area
     - 1021.8 µm² (24.8 x 41.2 µm)
   * - wiring capacitance
     - 51.6 fF
   * - DRC (main and extra rules)
     - 0 markers
   * - LVS
     - 20 devices and 17 ports match
   * - bandwidth at ss_hot, lane loads
     - 40.83 GHz (≥ 12 GHz)

.. figure:: buffer_layout.png

   ``buffer_core`` as drawn, stage 1 at the bottom (generated by ``layout/buffer.py``).

Block results
-------------

Figures from the CI run of ``signoff run`` described in the README, schematic except the buffer rows, which are on the extracted core. The ``ctle`` figures at tt and ff_cold come from its own development runs with the earlier buffer load, since CI runs that bench at ss_hot only. The ``ctle``, ``buffer`` and ``sampler`` benches bias their blocks from ideal 100 µA references, while ``bias_gen`` gives less current at ss_hot and more at ff_cold (89.39 and 112.06 µA into the I sampler's offset DAC, ``sampler_lane`` in the same CI run), so the lane's buffer has less gain at ss_hot than the buffer row gives.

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
     - 1.10
     - 1.21
     - 1.05
     - ≤ 3 at ss_hot
   * - CTLE boost at 8 GHz, highest code (dB)
     - ctle
     - 18.12
     - 19.29
     - 16.43
     - ≥ 14 at ss_hot
   * - termination per side (Ω)
     - ctle
     - 49.9
     - 69.5
     - 34.4
     -
   * - buffer DC gain, stages on ideal 100 µA references (dB)
     - buffer, extracted core
     - 16.75
     - 14.11
     - 19.51
     - ≥ 10
   * - buffer bandwidth (GHz)
     - buffer, extracted core
     - 44.87
     - 40.83
     - 49.69
     - ≥ 12 at ss_hot
   * - buffer ripple (dB)
     - buffer, extracted core
     - 2.33
     - 0.838
     - 4.02
     - < 1.5 at ss_hot
   * - bandwidth-enhancement ratio
     - buffer, extracted core
     -
     - 5.02
     -
     - ≥ 2.0 at ss_hot
   * - ring, lowest frequency (GHz)
     - osc
     - 5.37
     - 3.97
     - 7.13
     - ≤ 7.2
   * - ring, highest frequency (GHz)
     - osc
     - 15.16
     - 9.81
     - 23.66
     - ≥ 8.8
   * - smallest band overlap (MHz)
     - osc
     - 121.7
     - 78.5
     - 187.2
     - ≥ 0
   * - 8 GHz code, range / band / fine
     - osc
     - 0 / 20 / 37
     - 1 / 16 / 29
     - 0 / 4 / 29
     -
   * - frequency error at that code (%)
     - osc
     - −0.065
     - +0.014
     - −0.059
     - ±0.15
   * - ring settled after the supply ramp (ns)
     - osc
     - 5.85
     - 10.05
     - 5.78
     -
   * - worst forward base-collector bias, ring / clk_buf (V)
     - osc
     - 0.213 / 0.183
     - 0.174 / 0.138
     - 0.266 / 0.195
     - ≤ 0.3
   * - offset DAC span, positive (mV)
     - sampler
     - 93.54
     - 98.03
     - 88.77
     - ≥ 80
   * - offset DAC span, negative (mV)
     - sampler
     - 93.58
     - 98.06
     - 88.81
     - ≥ 80
   * - offset DAC largest step (mV)
     - sampler
     - 5.17
     - 5.43
     - 5.04
     - ≤ 7.5
   * - offset DAC smallest step (mV)
     - sampler
     - 4.36
     - 4.57
     - 4.14
     - ≥ 2.5
   * - threshold at the -1 and -20 patterns (mV)
     - sampler
     - −5.04 / −93.5
     - −5.08 / −98.0
     - −5.00 / −88.8
     - −7.5 to −2.5 / ≤ −80
   * - offset DAC span in the lane's conditions, positive / negative (mV)
     - sampler_lane
     - 96.25 / 97.00
     - 93.00 / 92.75
     - 102.25 / 103.75
     - ≥ 80 / ≥ 80 (own rows)
   * - the DAC's reference from ``bias_gen`` (µA)
     - sampler_lane
     - 100.22
     - 89.39
     - 112.06
     -
   * - deserialiser branch, errors in bits
     - deser
     - 0 in 256
     - 0 in 256
     - 0 in 256
     - 0 in ≥ 256
   * - one branch / divider chain (mW)
     - deser
     - 15.97 / 9.17
     - 14.09 / 7.98
     - 17.67 / 10.15
     -
   * - largest HBT collector-emitter (V)
     - stress
     - 1.435558
     - 1.410745
     - 1.582768
     - ≤ 1.6
   * - largest lv terminal voltage (V)
     - stress
     - 1.255724
     - 1.192965
     - 1.316051
     - ≤ 1.32
   * - largest forward base-collector bias (V)
     - stress
     - 0.361896
     - 0.327902
     - 0.394264
     - ≤ 0.3 (own row, pending)

The figures come from the CI run of a clean clone described in the README (schematic), except the CTLE boost at tt and ff_cold, which comes from development runs of the same netlists, since CI runs the ``ctle`` bench at ss_hot only. The mismatch rows run at tt with 10 samples. ``osc_quadrature`` gives an I/Q error of 3σ −1.12 to +1.44° at the ring and −2.66 to +2.16° at the samplers' clock pins, and ``sampler_offset`` an offset of 3σ −17.0 to +22.2 mV.

The ``sampler`` bench gives the sampler and its DAC ideal 100 µA references and a 50 Ω source, and reads each threshold behind a value 40 mV beyond it, so its span, step and threshold figures hold on those references. The ``sampler_lane`` bench gives the span as the lane has it: the I sampler and its DAC on ``bias_gen``'s outputs 4 and 8, the lane's output loads, data through the buffer's 230 Ω with 20 fF a side, and 16 GBd bits of zero mean centred on the clock crossings, as the locked CDR holds them. Each threshold is the mean of the thresholds after a 0 and after a 1, read from grids of 2 mV, and the span is the mean over four random histories; a single history's span lies within 3.25 mV of that mean. Its figures hold for data of zero mean, because the input pair heats with the data's mean. With the bits centred 11 ps before or after the crossing, ss_hot reads 93.5 / 97.5 and 99.5 / 99.25 mV (development runs, schematic; design notes, "Offset DAC span in the lane's conditions").

The ``stress`` bench judges the lane and one deserialiser branch from 9.5 ns on, after the data have reached the pad. It trains nothing: it runs two lane transients side by side on the codes that stress most, "top" (range 1, band 31, fine 63, CTLE 15, offsets +20 and −20) and "bottom" (range 0, band 0, fine 0, CTLE 15, offsets −20 and +20), which cover every code the logic can choose at the ring's ends and the highest boost. It prints every figure to six decimals and names the worst device and its codes. The largest collector-emitter voltage is 1.582768 V in the I clock buffer at ff_cold on the top codes, and the largest lv pair 1.316051 V in a kit buffer of the branch's word register at ff_cold, 3.9 mV under the limit. On these codes buffer stage 2's input pair (``xlane.xbuf.xcore.xq21`` and ``xq22``) is forward biased past the 0.3 V row at every corner, which stands on the pending list; on the trained CTLE codes 8 and 9 it read 0.286 V at ff_cold (design notes, "Buffer stage 2 forward bias" and "Network after the core was drawn"). The supplies were still settling at 9.5 ns at ss_hot (design notes, "Data during the lane's power-up"), so the window opens before the bias is final there. Power-up with a realistic 1 µs ramp on the bias, the ring with its DACs, the clock buffers, the proportional path, ``div2`` and the divider chain is judged by ``make powerup`` outside the sign-off. The largest collector-emitter voltage there is 1.4495 V and the largest lv pair 1.2968 V, both at ff_cold, and the chain's tails saturate at part supply with up to 0.89 V of forward base-collector bias (development runs of the earlier ring, schematic; design notes, "Power-up at a realistic ramp").

Crossed corners
---------------

Every block bench also ran once at the crossings between the locked corners that the specification's ranges allow (``make crossings``, which runs ``benches/crossings.py`` on ``benches/crossings.toml``, schematic, 90 runs and 7649 CPU s). The passive crossings keep the temperature and supplies of their devices' own locked corner, so that only the passives move. Rows that the specification binds to one locked corner (CTLE boost, buffer bandwidth and ripple) are held to the same limits there. The mismatch rows ran at their nominal sample only.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices, passives
     - temperature, vdd, vcc
     - result
   * - ss_cold
     - ss, wcs, lscale 1.15
     - −40 °C, 1.14 V, 2.375 V
     - ``deser`` failed with the word clock at 200 MHz. With the counter mended the clock runs at 250 MHz, and the branch decides all 256 bits, read at the logic's input delay (the outputs settle 0.538 ns after the word clock). Every other bench meets its rows.
   * - ss_cold_high
     - ss, wcs, lscale 1.15
     - −40 °C, 1.26 V, 2.625 V
     - every bench meets its rows
   * - ff_hot_low
     - ff, bcs, lscale 0.85
     - 105 °C, 1.14 V, 2.375 V
     - ``deser`` stops at 0.97 ns on its 8 ps step and decides all 256 bits in its 4 ps retry. ``osc`` first stopped on its settling test after a band step and now meets its rows, with the check settled in 2.15 ns. The rest meet their rows.
   * - ff_hot_high
     - ff, bcs, lscale 0.85
     - 105 °C, 1.26 V, 2.625 V
     - as ff_hot_low on the earlier ring. On the changed ring ``osc`` stops: ngspice's time step falls too small at 16.2 ns in a dummy load of the I clock buffer (``xidummy1n``).
   * - ff_passive_slow
     - ff, wcs, lscale 1.15
     - −40 °C, 1.26 V, 2.625 V
     - every bench meets its rows on the earlier ring. On the changed ring ``osc`` stops with the ring still moving by 0.137 % over 3 periods at 10.60 ns.
   * - ss_passive_fast
     - ss, bcs, lscale 0.85
     - 105 °C, 1.14 V, 2.375 V
     - every row met, with the least margins of the run (buffer gain 10.57 dB, 10.73 dB on the extracted core, DAC span 83.0 mV, boost 15.46 dB). The ``bias`` bench stopped under the trapezoidal rule and now runs with Gear.
   * - tt_vdd_low_vcc_high
     - tt
     - 27 °C, 1.14 V, 2.625 V
     - ``osc`` first stopped on its settling test after a band step and now meets its rows. The rest meet theirs.
   * - tt_vdd_high_vcc_low
     - tt
     - 27 °C, 1.26 V, 2.375 V
     - as tt_vdd_low_vcc_high
   * - tt_cold
     - tt
     - −40 °C, 1.2 V, 2.5 V
     - ``osc`` as at tt_vdd_low_vcc_high on the earlier ring; on the changed ring it stops as at ff_hot_high, at 10.1 ns. ``deser`` decided 15 of its 16 words, because the word clock started 2.61 ns after reset, past the bench's fixed stop. With the stop at 3 ns it decides all 256 bits without an error.
   * - tt_hot
     - tt
     - 105 °C, 1.2 V, 2.5 V
     - every bench meets its rows

The one circuit failure was at ss_cold, in the divider chain's counter, which is mended (design notes, "Word clock at ss_cold"). The other stops were the benches' own. The ``deser`` bench read the word 0.5 ns after the word clock, before the outputs settle at ss_cold, and now reads it at the logic's 1.6 ns input delay with a hold check 0.1 ns after the next edge ("Word read at ss_cold"). Its 8 ps step is too long at ff and 105 °C, where it now retries once at 4 ps, and its fixed stop was too short at tt_cold. The ``osc`` bench's check segment after a band step was shorter than the ring's settling at five crossings, and each check is now looked at until the ring settles ("Osc bench checks that look until settled"). Every block bench met its rows at all ten crossings on the earlier ring (development runs, schematic). On the changed ring (input line 1:3.045, 4.8 range units) ``osc`` and ``osc_quadrature`` ran again at every crossing: ``osc_quadrature`` meets its rows at all ten and ``osc`` at seven, with 6.21 GHz at the low end, 11.04 GHz at the high end and 71.9 MHz of band overlap at the least, while at tt_cold, ff_hot_high and ff_passive_slow it stops before it measures, where the earlier ring ran through (``make crossings`` with ``--bench osc --bench osc_quadrature``, development runs, schematic; design notes, "Osc bench at three crossings on the changed ring"; pending, ``crossing_osc_stops``). The other benches were not run again.

The table's runs were made on the schematic buffer with estimated wire loads. The ``buffer`` bench ran again at every crossing on the extracted core with its retuned network (development runs, extracted core). Gain and bandwidth hold everywhere (10.73 dB and 38.9 GHz at the least), but the ripple, which the specification binds at ss_hot, reads 1.71 to 3.84 dB at nine crossings and 0.67 dB at ss_passive_fast. A network that is flat at ss_hot rises at the fast corners, where the inductors are 15 % smaller and the stages faster, and the cold corners add a 1.2 dB self-heating step below 1 GHz. That case is on the pending list (design notes, "Network after the core was drawn").

Lane
----

``spice/lane.sp`` joins every block from the pads to the four 4 GBd streams. The ``lane_long`` bench first takes the lane model's parameters from the block simulations at its corner and trains the real logic against the model in Icarus from cold, PRBS7 on the board trace. It then runs the transistor lane on the codes that the logic chose (range, band, fine, CTLE and both offsets). It sends PRBS7 through the board trace (15 dB at 8 GHz) from a transmitter with its own jitter, powers the lane up from zero with a 1 ns supply ramp and starts the data at 12 ns, 13.5 ns at the pad, after the supplies, the bias generator and the free-running ring have settled (design notes, "Data during the lane's power-up"). It counts a 200-bit preamble from the data's arrival at the pad and then compares every bit at the streams. ``model`` and ``lane_long`` each run their own block simulations and training, and ``stress`` trains nothing.

The model's eye comes from the same transmitter waveform, jitter included, through the model's linear transfer from the transmitter to the sampler input at the trained CTLE code and the buffer's static limiting, measured exactly as the transistor eye. ``eye_height_error_pct`` is the difference of the two heights over the transistor height.

The figures are defined as follows:

- The transmitter's 25 ps edge runs from 0 to 100 % of the swing, as a straight ramp centred on the UI boundary.
- The eye height is the inner eye at the best sampling phase. The differential sampler input is folded on the UI boundaries after the preamble, each UI is classed by the bit that was sent, and the height is the smallest one less the largest zero at the phase where that difference is largest.
- The eye width is the span, in UI, over which every one stays above 0 V and every zero below it.
- Errors and bits are counted at the four streams after the preamble, in the lane's stream order.
- The CDR has settled at the bit after which the ring's phase against the data, averaged over 16 ring edges (32 UI), stays within 0.1 UI of its value over the last 100 edges. The average keeps the bang-bang dither around the lock point out of the figure. The last bit at which a single edge lies more than 0.1 UI off is printed beside it.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - codes used (range, band, fine, CTLE, offsets)
     - 0, 20, 40, 9, 0, 0
     - 1, 16, 29, 9, 0, 0
     - 0, 4, 30, 9, 0, 0
     -
   * - bits compared after the preamble
     - 1035
     - 1033
     - 1033
     - ≥ 1000
   * - errors
     - 0
     - 0
     - 0
     - 0
   * - sampler-input eye height (mV)
     - 473.0
     - 373.9
     - 542.1
     - ≥ 100 at ss_hot
   * - sampler-input eye width (UI)
     - 0.824
     - 0.865
     - 0.779
     - ≥ 0.45 at ss_hot
   * - model eye height (mV)
     - 501.8
     - 395.9
     - 557.8
     -
   * - model against transistors, eye height (%)
     - 6.09
     - 5.89
     - 2.90
     - ≤ 20
   * - ring frequency error before the data (%)
     - +0.15
     - +0.14
     - −0.24
     -
   * - ring frequency error after the preamble (%)
     - −0.003
     - −0.002
     - −0.001
     -
   * - bit at which the CDR settled (16-edge average)
     - 0
     - 45
     - 57
     -
   * - last single-edge excursion beyond 0.1 UI (bit)
     - 0
     - 31
     - 41
     -
   * - lane power (mW)
     - 194.0
     - 155.8
     - 236.4
     -
   * - one deserialiser branch (mW)
     - 15.89
     -
     -
     -
   * - energy a bit (pJ)
     - 16.10
     -
     -
     - ≤ 20 at tt

The figures come from ``lane_long`` in the CI run of a clean clone described in the README, which trained the logic on the model at each corner and found the codes in the table. The transistor figures are schematic with the extracted buffer core, and the model figures come from the same runs' transmitter waveforms and block simulations (model). At ff_cold the ring's phase wanders up to 0.12 UI around its lock point (design notes, "Settled bit at ff_cold"); with the data at 12 ns its 16-edge average last left 0.1 UI of its final value at bit 57 on the fine code 30, at bit 102 and 79 on the fine codes 27 and 26 in CI runs of the earlier ring, and at bit 281 with the data at 8 ns. The settled bit still depends on the ring's phase when the data arrive: at tt it reads 0 because the ring sat within 0.1 UI of its lock point (pending, ``cdr_settled_start``).

.. figure:: eye_board_tt.png

   Sampler-input eye over the board trace at tt on the trained codes (``lane_long`` in CI, schematic).

.. figure:: eye_board_ss_hot.png

   The same at ss_hot (``lane_long`` in CI, schematic).

.. figure:: eye_board_ff_cold.png

   The same at ff_cold (``lane_long`` in CI, schematic).

.. figure:: margin_board_tt.png

   Margin scan: inner eye height against sampling phase at tt, transistors and model on the same stimulus (``lane_long`` in CI, schematic and model).

At ff_cold the trapezoidal rule at a 3 ps limit meets a NaN in a Newton iterate, so the bench takes 2.5 ps there (design notes, "Lane stop at ff_cold").

The lane delivers the four bits of each 4 GBd period in the order ``d4g1``, ``d4g0``, ``d4g3``, ``d4g2``. The energy counts the lane's own supply power, its clock buffers and divider chain included, and four deserialiser branches, each measured by a short branch run inside the same bench. The ``lane_step`` bench (``make lane-step STEP_CORNER=tt``, and likewise ``ss_hot`` and ``ff_cold``) compares the KLU solver and the trapezoidal rule at 3 ps and 2.5 ps limits with a 1 ps Gear run over 268 decisions. No decision differs at any corner, and the eye height is within 2.3 % at 3 ps and within 1.2 % at 2.5 ps (development runs of the earlier ring, schematic; the decisions at ss_hot and ff_cold were read again from the runs' raw files after the bench's stream order was mended, design notes, "Lock point and stream order"). ``lane_long`` takes 3 ps at tt and ss_hot and 2.5 ps at ff_cold, where a 3 ps run stops on a NaN.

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
   * - ``buffer_core``
     - ``inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n load2p load2n ib1 ib2 vss``
     - 1.1 mA a stage
   * - ``buffer``
     - ``inp inn outp outn ib1 ib2 vcc vss``, ``buffer_core`` with its inductors and the routes outside it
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
     - ``range`` high switches in 4.8 more input-tail units a stage (the fast range). Bands are geometric, fine is a fixed fraction of the band current.

Control logic
-------------

The control logic is SystemVerilog in ``rtl/``, synthesisable at 125 MHz, with ``rx_ctrl`` at its top. After a start the sequencer holds the divider chain in reset for 256 ``clk_ref`` cycles (2 µs) of bias settling, then runs frequency acquisition, lock, the vertical search and done. Every step has its own watchdog (acquisition and lock 8192 cycles, search 65536), and a step that overruns raises ``timeout`` and records itself in the status register. A start with ``use_profile`` loads the channel's stored codes and skips the search, but it still acquires the ring, because the die may be at another temperature than when the profile was stored.

Frequency acquisition counts ``clk_250`` edges against ``clk_ref`` (two a cycle at 8 GHz) through a 4-bit Gray counter. Two 200-cycle windows, at range 1, band 0 and fine 32 and at range 0, band 31 and fine 63, pick the range, five windows of 200 cycles run the band's binary search, one more picks the nearer of the two bands around the target, and six windows from 250 to 500 cycles run the fine search, about 3970 cycles (32 µs) in all. Tracking keeps the range, so the range must hold the 8 GHz code from −40 to 105 °C whatever the die's temperature at training: range 1 for the slow process, range 0 for the typical and fast ones. Range 1's bottom band alone cannot tell them apart, because the slow process at −40 °C with both supplies 5 % high runs it at the same 7.98 GHz as the typical process at 105 °C with both supplies 5 % low. Range 0's top tells them apart, since range 1's extra tail units lift the ring less on a cold die: it runs 11 to 12 % above range 1's bottom on the slow process at −40 °C and 1 to 2 % above it on the typical process at 105 °C (ring runs with ``bias_gen``, the osc DAC and the lane's clock loads at both supply ends, development runs, schematic). Range 1 is taken when its bottom band runs at most 7.6 GHz (380 edges), or at most 8.2 GHz (410 edges) on a die whose range 0 top counts at least 17/16 of it. ``cal_fail`` is raised when range 0's bottom band is already fast, when range 1's top band is still slow, or when the fine code ends within 8 of either end. The integral path then steps ``fine`` by one for every 16 net early or late samples (late raises it), and it is frozen only while errors are counted.

After training the ring must follow the die's temperature, which moves it by about −0.15 % a degree at fixed codes, 22 % over the range at tt and 26 % at ss_hot (``model`` bench in CI), while the fine code spans only about two bands (4 % of the band current). ``ring_track`` therefore moves the band: a step up at fine 56 moves to the next band and takes the fine code down by one band's worth of fine codes, and a step down at fine 7 does the reverse. A band is worth between 16 and 36 fine codes over process and temperature, because the DAC's band step and fine span drift apart, so the worth is learned, and a hop that lands more than about 6 codes off loses bits before the integral path catches up. Right after lock, before the search, a probe hops one band away and back while training can still take the errors. The first hop shows the worth, which the hop back already uses, and the two are averaged. After every later hop the fine code that the loop has settled on 128 cycles later shows where the hop should have landed, and the estimate moves halfway there. For the first 64 of those cycles the integral path steps on every 2 net early or late samples instead of 16. Carries into bands 8 and 24 take 6 codes more and the carry into band 16 takes 4 more, because DAC bits 3 and 4 are drawn above the sum of the bits below them. Bit 4's excess runs from −5 to +14 codes over process and temperature, and 4 suits the slow process near 100 °C, the only one of the three whose 8 GHz code crosses it. Tracking keeps the range that acquisition chose, because the map between the ranges moves by several bands with temperature. A step past the last code of the range pins the fine code and raises ``track_end`` in the status register until the next start.

The PRBS checker is self-synchronising on the 128-bit word, for PRBS7 or PRBS31. It checks one 64-bit half a ``clk_250`` cycle as the final demultiplexer shifts it in, and one adder tree counts the half's mismatches, or its ones when it has none. It is in sync after 8 clean words and drops out on a constant word or more than 16 mismatches in a word. A flipped bit reads as three mismatches, and a constant word as 128. The error and word counts run as short counts on ``clk_250`` and are widened to 32 saturating bits on ``clk_ref``. Lock needs sync, 64 clean words in a row with 32 to 96 ones each, and early or late on at least 13 of 128 samples, within a 128-cycle settled attempt. An attempt with errors moves the CTLE code on, and the lock time-out is raised only after all 16 codes have failed.

The vertical search settles 8 cycles (1000 UI) with the integral path live after each CTLE code, then scans each data sampler's offset outward from zero with the other held. After every offset step it discards 16 cycles, then counts 8 words (1024 bits) with the integral path frozen. A point costs about 29 cycles. The search keeps a running best (score, run start, run length, spans and centres) rather than a table of every code. Codes are ranked by the narrower of the two error-free spans, and the first code wins a tie, except in a run of codes saturated at ±20, whose middle is taken. Each offset is centred on its own span. Where even offset 0 gives errors at every code the search still ends in done on the middle code, with spans of zero in register 8.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - clock
     - function
   * - ``clk_ref``
     - in
     - 1
     -
     - 125 MHz reference
   * - ``rst_n``
     - in
     - 1
     - asynchronous
     - reset, asserted at once and released through two flip-flops in each domain
   * - ``clk_250``
     - in
     - 1
     -
     - word clock from the divider chain, the ring divided by 32
   * - ``data_250``
     - in
     - 64
     - ``clk_250``
     - branch k in bits 16k+15 to 16k, its ``q0`` in bit 16k
   * - ``early``, ``late``
     - in
     - 1 each
     - asynchronous
     - ``el_latch`` outputs after level conversion, two-flop synchronisers
   * - ``reg_write``, ``reg_address``, ``reg_write_data``
     - in
     - 1, 4, 32
     - ``clk_ref``
     - register write
   * - ``reg_read_data``
     - out
     - 32
     - ``clk_ref``
     - register read of ``reg_address``
   * - ``ring_range``, ``ring_band``, ``ring_fine``
     - out
     - 1, 5, 6
     - ``clk_ref``
     - ring codes
   * - ``ctle_code``
     - out
     - 4
     - ``clk_ref``
     - CTLE code of both stages
   * - ``offset_i``, ``offset_ib``
     - out
     - 6 each
     - ``clk_ref``
     - data-sampler offsets, bit 5 the sign
   * - ``deser_reset``
     - out
     - 1
     - ``clk_ref``
     - divider chain reset, high in reset and during bias settling
   * - ``word``, ``word_valid``
     - out
     - 128, 1
     - ``clk_250``
     - 128-bit word in time order, bit 0 the earliest, whole only while ``word_valid`` is high (one cycle in two)
   * - ``done``, ``timeout``, ``cal_fail``, ``locked``
     - out
     - 1 each
     - ``clk_ref``
     - status

The final demultiplexer puts the four branches' bits back in time order. In slots 4m to 4m+3 of the 64 bits it takes bit m of branches 1, 0, 3 and 2, the lane's stream order. The 128-bit word runs on ``clk_250`` with ``word_valid`` as its enable, so the logic has no generated clock.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - access
     - fields
   * - 0
     - control
     - RW
     - [0] start (reads 0), [1] channel (0 board trace, 1 package route), [2] PRBS31, [3] use_profile (start from the channel's stored CTLE code and offsets, acquire the ring, skip the search)
   * - 1
     - status
     - R
     - [0] done, [1] timeout, [2] cal_fail, [3] locked, [4] checker in sync, [7:5] step (0 idle, 1 bias settle, 2 acquisition, 3 lock, 4 search, 5 done, 6 failed), [15:8] the step that timed out, [16] track_end (tracking passed the last code of its range)
   * - 2
     - codes
     - RW
     - [0] range, [5:1] band, [11:6] fine, [15:12] CTLE, [21:16] offset_i, [27:22] offset_ib. Reset value range 0, band 16, fine 32, CTLE 8, offsets 0. Written while idle, they are the codes the ring starts from.
   * - 3
     - error_count
     - R
     - checker mismatches since the last start or clear, saturating
   * - 4
     - word_count
     - R
     - words checked since the last start or clear, saturating
   * - 5, 6
     - profile_board, profile_package
     - RW
     - each channel's codes, laid out as register 2, written by training at done
   * - 7
     - clear
     - W
     - [0] clears registers 3 and 4
   * - 8
     - search_span
     - R
     - [7:0] I span, [15:8] IB span of the chosen code, in offset steps (41 when both sides reach ±20)
   * - 9
     - (none)
     - R
     - reads 0
   * - 10
     - search_best
     - R
     - the search's running best: [7:0] score, [15:8] length of the saturated run, [19:16] its first code, [25:20] I centre, [31:26] IB centre, centres in sign and magnitude
   * - 11
     - acquisition
     - R
     - [15:0] ``clk_ref`` cycles from the start of acquisition to lock, [20:16] lock attempts

yosys synthesises ``rx_ctrl`` to 5334 generic cells, 986 of them flip-flops, against 8121 and 1782 before the vertical search kept a running best and the checker went to half words (development runs).

.. list-table::
   :header-rows: 1

   * - module
     - generic cells
     - flip-flops
   * - ``prbs_check``
     - 1305
     - 211
   * - ``vertical_search``
     - 898
     - 153
   * - ``rx_regs``
     - 792
     - 89
   * - ``freq_acq``
     - 658
     - 115
   * - ``check_counts``
     - 513
     - 84
   * - ``ring_track``
     - 422
     - 24
   * - ``sequencer``
     - 286
     - 51
   * - ``final_demux``
     - 131
     - 130
   * - ``rx_ctrl`` in all
     - 5334
     - 986
 The module tests (``tests/test_rtl_modules.py``) run each module in Icarus with cocotb, lint the design in Verilator and synthesise it in yosys.

Logic through the stock flow
----------------------------

``rx_ctrl`` goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) with ``make flow``, which writes under ``build/flow``, or the ``flow`` bench, which runs the same ``flow/run.sh`` afresh in its own run folder every time. yosys reads the SystemVerilog through slang. The core is sized from the synthesised area at 50 % utilisation with a 20 µm margin for the power ring, a 506 µm square die, and is placed at a density of 0.60, gets clock trees for ``clk_ref`` (125 MHz) and ``clk_250`` (250 MHz), and is routed on Metal2 to Metal5 with four threads. Timing is repaired and judged at the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, with a 5 % early and late derate, on the flow's extraction and on that extraction scaled to the spread of the kit's minimum and maximum RC rules about their own nominal (ground capacitance ×0.862 and ×1.141, coupling ×0.882 and ×1.107, resistance ×0.984 and ×1.016). The kit's rules themselves put 2.6 times the capacitance of its nominal rules on the block, so they are not a corner of the same extraction. Decap cells are placed before routing, and metal fill covers the core and, through a hook of our own, the margin around it, with the kit's Activ fill pattern added to the margin of the final GDS, so that the block meets the kit's global density rules in the flow's KLayout DRC. The flow's ``make lvs`` fails as installed and is not run.

``clk_250`` is taken as asynchronous to ``clk_ref``, and every path between the two clocks has a 4 ns bound with no hold check. ``early``, ``late`` and ``rst_n`` have a 2 ns bound and no hold check. ``data_250`` arrives between 0.1 and 1.6 ns after ``clk_250``, and the ``deser`` bench reads the branch's word at that 1.6 ns. ``clk_250`` runs at 250 MHz after lock, but during the band search the ring visits every band of both ranges, up to 23.81 GHz at ff_cold, 744 MHz at ``clk_250``. Only the edge counter must count right then, so its own paths and its Gray code into ``clk_ref`` are bounded at 1.343 ns, with clock latency and uncertainty as a clock would have them. A second clock on the ``clk_250`` port would have been simpler, but the clock-tree step refuses it.

.. list-table::
   :header-rows: 1

   * - figure (``flow`` bench in CI, routed and extracted)
     - slow
     - slow, maximum RC
     - fast
     - fast, minimum RC
     - limit
   * - setup slack (ns)
     - 0.206
     - 0.197
     - 0.772
     - 0.763
     - ≥ 0
   * - hold slack (ns)
     - 0.194
     - 0.195
     - 0.052
     - 0.050
     - ≥ 0
   * - derate (%)
     - 5
     - 5
     - 5
     - 5
     - ≥ 5
   * - routing, antenna and DRC violations
     - 0, 0, 0
     -
     -
     -
     - 0
   * - flip-flops, cells in the synthesised netlist, placed cells
     - 987, 7137, 7532
     -
     -
     -
     - ≤ 1000 flip-flops (own row)
   * - cell area, utilisation, die
     - 121077 µm², 56.4 %, 505.54 µm square
     -
     -
     -
     -
   * - flow wall and CPU time, threads
     - 873 s, 1816 CPU s, 4
     -
     -
     -
     -

The flow bench took 1816 CPU s in the CI run described in the README; the fill steps, the RC-cornered timing and four threads are in it, and the split between them was not measured.

.. figure:: flow_routed.png

   ``rx_ctrl`` routed, fill hidden (``make flow``, generated by ``flow/image.py``).

Logic bench
-----------

The ``logic`` bench builds ``rx_ctrl`` in Icarus and closes every loop around the lane model, with the committed tt parameter set (``tests/cases/model_parameters_tt.json``, written by ``benches/model_blocks.py``). Each ``clk_ref`` cycle the model advances 8 ns on the codes at the logic's pins, and its ``clk_250`` edges, ``data_250`` words and early and late drive the logic. For the search cases the testbench maps CTLE codes onto chosen real codes and sets each sampler's pass window, so every chosen code, span and centre has a known answer.

.. list-table::
   :header-rows: 1

   * - case
     - what must hold
   * - reset
     - no X or Z on any output in reset and for 16 cycles after it
   * - cold start, board trace
     - done and locked, ``deser_reset`` high only in bias settling, the channel's profile equal to the live codes and the other untouched, no errors over 96 words, the ring within 0.2 % of 8 GHz
   * - cold start, package route, every span saturated
     - as above, code 7 or 8 chosen, both spans at least 40
   * - PRBS31
     - trained, checker in sync, the expected code
   * - stored profile
     - done and locked on the profile's CTLE code and offsets without a search, the ring within 0.2 % of 8 GHz
   * - stored profile recalled 60 °C warmer
     - as above, with the ring re-acquired in another band where the stored codes run 9 % slow
   * - die temperature ramp after training
     - trained at 27 °C, then the die warms to 105 °C and cools to −40 °C at 0.5 °C a µs: no checker or lane errors, at least 90 % of the words checked, locked and done throughout, the band moved, the ring within 0.2 % of 8 GHz at the end
   * - no data (noise only, offsets of +10 and -10 mV)
     - ``timeout`` in the lock step, never locked or done
   * - ring too slow, ring too fast
     - ``cal_fail`` and the failed step, never locked
   * - best code after a closed-eye code
     - the open code after the most closed one is chosen
   * - lock retry
     - lock moves on from two closed codes without a time-out
   * - samplers offset +10 and -10 mV
     - each offset centred on its own span
   * - errors in the pipeline after an offset step
     - the span is that of the pass window, with errors reaching the checker 8 words late
   * - both channels in one power-up
     - board, then package, trained from cold, each profile equal to its own live codes, the board profile untouched by the package training, the two CTLE codes different, and the board profile recalled to done with its CTLE code and offsets

The bench ran 17 tests with 0 failures and 0 unknown outputs in 333.9 CPU s (CI). The planted fault ``tests/faults/cdr_integral_swapped_early_late.patch`` swaps early and late in the integral path, and the logic bench must then fail.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the project, and each must fail the row it names.

.. list-table::
   :header-rows: 1

   * - patch
     - slip
     - row that catches it
   * - ``cdr_integral_swapped_early_late.patch``
     - early and late swapped in the integral path
     - ``logic_bench_failures``
   * - ``prop_path_polarity.patch``
     - the proportional path steers the ring the wrong way
     - ``jitter_tolerance_10mhz`` (model bench at tt)
   * - ``offset_dac_bit2_weight.patch``
     - bit 2 of the threshold DAC's positive side drawn with two units, the weight of bit 1
     - ``sampler_dac_step_smallest`` (the step from code 3 to 4 reads −4.65 mV at ss_hot, development run, schematic)

All three were caught in the CI run of a clean clone described in the README.

A CTLE slip was tried first and is not caught by any row. With the first stage's largest capacitor drawn at the smallest one's size, the boost falls from 9.2 dB at code 7 to 7.3 dB at code 8, but the ``ctle`` rows judge only the smallest and largest boost over the codes (1.1 and 16.2 dB at ss_hot, both met). With its resistor switches driven straight from the code bits, the boost range reads 2.2 to 19.3 dB, again met (development runs, schematic). The vertical search picks codes by their error-free span on the lane, so a boost that is not monotonic is only seen there.

Lane model
----------

The model in ``model/`` decides the lane bit by bit. The sampler input is a sum of pulse responses, one a bit, with each edge shifted to first order by the transmitter's random jitter, plus noise. The pulse comes from an inverse FFT of the transmitter's 800 mVppd bit with 25 ps edges through the front end (channel ladder, pads, termination and both CTLE stages) and the buffer, as AC runs give them at the corner. It is kept at 32 points a UI from 4 UI before its peak to 20 UI after, plus 480 UI of tail at one point a UI, because the board trace keeps 8.6 % of its DC response beyond 20 UI. The buffer's DC transfer limits the sum, and each sampler averages its input over its measured aperture. The data samplers' thresholds are the offset DAC's measured thresholds plus their own offsets. The ring runs at the frequency interpolated from its band table at the die's temperature, plus the measured proportional step on the Alexander detector's early and late after the measured loop latency. ``el_latch`` samples early and late every 8 ring cycles, and the words come out in the lane's physical order, 2 ``clk_250`` periods after their last bit.

The noise is 1 mV rms at the transmitter's open-circuit voltage, white to 32 GHz and shaped by the same responses, and the transmitter's random jitter is 0.6 ps rms, both seeded. Jitter tolerance is an estimate at 1e-12. The fine code is held, since the integral path's bandwidth lies far below 10 MHz, the sampling phase against each bit's eye is collected over a run, and gaussian tails of the random jitter and noise are extrapolated to 1e-12. The model does not include ring phase noise, supply noise, DAC settling, sampler metastability, edge-sampler offsets or I/Q error at the samplers.

Every parameter comes from block simulations at the corner (``benches/model_blocks.py``), which the ``model`` and ``lane_long`` benches each run for themselves at their corner, up to 8 ngspice runs side by side, with nothing shared between benches: AC of the front end for all 16 codes and of the buffer, the buffer's DC transfer, the data sampler's thresholds and aperture, the ring's frequency over its codes with the lane's clock loads, its table at −40 and 105 °C, the proportional step with early or late asserted, and the loop latency as the sum of the sampler and detector delay and the ring's response. The logic picks its codes on the model, and a short ring transient checks them against 8 GHz.

The tables at the ends of the temperature range keep the corner's process and supplies. At each end a DC sweep gives the osc DAC's currents at every table code, and ring transients give the frequency at the corner's 8 GHz code and at the range anchors, range 0's top (band 31, fine 63) and range 1's bottom band at fine 32, where acquisition picks the range. Each entry of the corner's table then moves with its own DAC current along its range's slope of frequency against current in log-log, and each range with the ring at its anchors, on a line in log DAC current between two anchors of a range and flat beyond them, so the table follows the ring, the DAC's band step, whose worth in fine codes changes with temperature, and the ranges' distance, which the DAC's currents do not show. The ``model`` bench also makes the tables at both supplies 5 % low and both 5 % high, at each end that is not the corner's own, in the same way at the same temperatures; in those parameter sets only the ring moves, and the other blocks keep the corner's supplies. Between the simulated temperatures (the corner's own among them) the model interpolates on straight lines, which at tt would pass 0.3 % off the ring at 27 °C if that point were left out.

.. list-table::
   :header-rows: 1

   * - figure (model, ``model`` bench in CI)
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - acquisition and lock, worst of 14 starts on both channels (µs)
     - 34.01
     - 34.01
     - 34.01
     - < 50
   * - no data ends in the time-out flag
     - 1
     - 1
     - 1
     - 1
   * - jitter tolerance at 10 MHz, board trace (UIpp)
     - 2.86
     -
     -
     - ≥ 0.3
   * - jitter tolerance at 40 MHz, board trace (UIpp)
     - 0.953
     -
     -
     - ≥ 0.3 (stretch)
   * - codes the logic found, board (range, band, fine, CTLE)
     - 0, 20, 40, 9
     - 1, 16, 29, 9
     - 0, 4, 30, 9
     -
   * - codes the logic found, package (range, band, fine, CTLE)
     - 0, 20, 40, 7
     - 1, 16, 29, 7
     - 0, 4, 31, 7
     -
   * - ring at the board's codes against 8 GHz (%)
     - +0.056
     - +0.012
     - +0.011
     - ±0.15
   * - ring at the 8 GHz code at the other end of the temperature range against the corner's own (%)
     - +10.27 at −40 °C, −11.27 at 105 °C
     - +26.41 at −40 °C
     - −13.62 at 105 °C
     -
   * - die moved over −40 to 105 °C after training: checker errors, fewest bits of the runs
     - 0, 4640000
     - 0, 4639872
     - 0, 4640128
     - 0, ≥ 2000000
   * - codes visited while the die moved (range, band, fine)
     - 0, 15, 31 to 0, 29, 43
     - 1, 3, 37 to 1, 16, 29
     - 0, 4, 30 to 0, 12, 41
     -
   * - the same with both supplies 5 % low and 5 % high (tt), high (ss_hot) or low (ff_cold): checker errors, fewest bits
     - 0, 4640000
     - 0, 4640128
     - 0, 4639872
     - 0, ≥ 2000000 (own rows)
   * - codes visited at those supplies (range, band, fine)
     - 0, 14, 31 to 0, 31, 44
     - 1, 0, 36 to 1, 13, 20
     - 0, 5, 26 to 0, 14, 28
     -
   * - proportional step, early / late (%)
     - −0.632 / +0.616
     - −0.517 / +0.528
     - −0.867 / +0.839
     -
   * - loop latency (UI)
     - 6.80
     - 7.98
     - 6.45
     -
   * - sampler aperture (ps)
     - 12.0
     - 17.4
     - 9.2
     -
   * - bench CPU s (block simulations, training, checks)
     - 1790
     - 1068
     - 1168
     -

Every start gives the same acquisition time, because acquisition always begins its search afresh and the model's ring settles at once. The offsets of zero follow from the search's saturation rule: at every corner the DAC's ±89 to ±98 mV lies inside the open eye of most CTLE codes, so the search takes the middle of the saturated run. Every figure in the table comes from the ``model`` bench of its corner in CI, on its own block simulations and trainings.

The model runs 1.07 to 1.3 million bits a CPU second when called once a ``clk_ref`` cycle (``model`` bench in CI).

In the drift runs the logic trains the board trace on the model at one die temperature, and the die then moves at 0.5 °C a µs while the checker counts. At tt the runs go from 27 °C up to 105 °C and down to −40 °C, from 105 °C down to −40 °C and from −40 °C up to 105 °C. At ss_hot they go from 105 °C down and from −40 °C up, and at ff_cold from −40 °C up to 105 °C and back, and from 105 °C down. The supply runs train at 105 °C and go down to −40 °C, and train at −40 °C and go up to 105 °C, with both supplies 5 % low and with both 5 % high at tt, both 5 % high at ss_hot and both 5 % low at ff_cold (the ``supply_drift`` rows). The rate is about a fifth of what the integral path can follow and a thousand times faster than a die heats, so it tests the tracking harder than a die would.

``doc/training_trace.png`` shows a training from cold on both channels, where the short step of the band after lock is the tracking probe, and ``doc/margin_scan.png`` each CTLE code's error-free offset span (``model`` bench at tt, development run, model).

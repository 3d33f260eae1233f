Design review
=============

The plan was reviewed before design work started, by reading and hand calculation against the kit's model cards. Each fault below was shown with a failing case and fixed in the plan without easing a requirement. A second review of the plan added S1 to S4, a review of the first built lane added L1 to L8, a review of the lane at every corner added M1 to M9, a review of the sign-off's cost and the benches' results added N4, N6, N12 to N15 and P4 (the other N and P rows of that review belong to work not built yet), a review of the lane over temperature added T1, and a review of the offset DAC and the buffer on the lane's references added D1 and D2. The last column names the test or run that covers each fault, or says that it is still pending and why.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain CML master moves its threshold 8 to 11 mV for 0.2 mA, bends the step as atanh, and a PTAT DAC current makes the step follow temperature by 1.62, so the offset DAC cannot reach ±80 mV within the step limits.
     - serious
     - rppd-degenerated master input pair, linear over ±100 mV. Signed DAC of ±20 codes with a bandgap-over-rppd full scale.
     - ``sampler`` rows (span both ways, largest and smallest step) at every corner, met on schematic.
   * - R2
     - lv current sinks sit on high-level HBT nodes (2.1 to 2.6 V on the sampler load, 1.5 to 1.7 V on ring tails at ff_cold).
     - serious
     - Every lv current reaches an HBT node only through an npn cascode with its drain at most 1.0 V. Explicit injection ports on sampler and ring.
     - ``stress`` rows over a short lane transient with one deserialiser branch at every corner, met on schematic (worst Vce 1.480530 V and worst lv pair 1.315915 V, both at ff_cold, CI).
   * - R3
     - CTLE switches between emitters have about 0.1 V of overdrive at ss_hot, so no single switch size gives both 3 dB and 14 dB.
     - serious
     - cap_cmim switched to vss by lv NMOS at full VDD overdrive. Floating rppd segments switched by sg13_hv_nmos driven to VCC through level shifters.
     - ``ctle`` rows at ss_hot, met on schematic (1.1 and 19.1 dB). The bench prints each switch's overdrive, at least 0.74 V at ss_hot.
   * - R4
     - Four branches that each divide their own clock power up in independent states, so the words start at independent offsets and training fails on a good link.
     - serious
     - One ``div_chain`` with one synchronous reset feeds every branch, and ``final_demux`` restores stream order.
     - ``deser`` rows (one branch with the shared chain, 0 errors in 256 bits at every corner, schematic). The ``final_demux`` module test and every closed-loop case of the ``logic`` bench, where the lane model hands over the four streams in their physical order.
   * - R5
     - A ring band plan of 6 to 11 GHz at tt misses 7.2 GHz at ff_cold and 8.8 GHz at ss_hot, and 16 bands with a 0.1% fine step cannot overlap.
     - serious
     - 32 geometric bands over about 5.3 to 12 GHz at tt, fine range of at least two band steps as a fixed fraction of the band current, a cap_cmim range bit if needed.
     - ``osc`` rows (low end, high end, overlap) at every corner, met on schematic with a range bit.
   * - R6
     - A 50-cycle count window resolves 1%, coarser than the fine range, so a good channel can end in the lock time-out.
     - serious
     - 200-cycle band windows, a final nearest-band decision, a fine range of two band steps, and a calibration flag near either end of the fine code.
     - ``acquisition_time`` in the ``model`` bench at every corner, from start codes at both ends and the middle of each range on both channels (34.01 µs at every corner, CI, model). The ``freq_acq`` module test with a band just above the target that reads 0.4 % fast, with a target in each range and with targets outside every band. At ss_hot 8 GHz lies in the fast range, and the logic picks range 1 there on the model (``model`` bench, CI).
   * - R7
     - With no data, noise balances early and late, and a sampler offset gives all-zero words that a PRBS7 checker accepts, so the sequence ends in done.
     - serious
     - Lock needs 64 error-free words in sync, 25 to 75% ones per word and early plus late on a tenth of the UIs. All-zero and all-one words are out of sync.
     - ``no_data_timeout`` in the ``model`` bench at every corner (noise only, and sampler offsets of +10 and -10 mV), and the same three cases in the ``logic`` bench.
   * - R8
     - An AC-coupled source leaves 70 to 80 mV of baseline offset after the preamble, and a 0.5 UI start phase takes 500 UI at ±0.4%.
     - serious
     - DC-coupled transmitter at the termination's 1.4 V, ring started from an initial condition, ±0.6% proportional step, 200-bit preamble, ring table taken with the lane's loads.
     - ``prbs7_long_channel_tt`` and ``prbs7_long_channel`` with their bit counts, met on schematic at every corner on the codes that the logic found on the model at that corner. The preamble is 200 bits, over twice the latest settled bit of 67, and the lane bench prints the ring's frequency error, the settled bit and the last single-edge excursion.
   * - R9
     - At 6 mA a stage the reference buffer already reaches 20 GHz, so a ratio of 2.0 is out of reach.
     - serious
     - Load-limited stages near 1.1 mA with 250 Ω loads.
     - ``buffer`` rows at ss_hot, DC gain at every corner, met on schematic. Extraction is pending.
   * - R10
     - The energy table summed to 304 mW and left out the DAC fix, the flip-flops and a 4 GHz clock buffer, for 316 to 322 mW against 320.
     - serious
     - The buffer fix frees 24 mW and the dividers are shared.
     - ``energy_per_bit_tt`` from the lane bench, 16.10 pJ at tt on the trained codes (development run, schematic).
   * - R11
     - A ring table over all codes is 1024 transients, so a lane bench overruns CI.
     - serious
     - Band ends and middle in one ngspice process, lane benches at 60 minutes, faults aimed at block and model rows.
     - CI's duration and each bench's CPU time (``cpu_s``), recorded in the README.
   * - R12
     - The vertical search runs closed-eye codes with the integral path frozen, so the next good code starts up to 0.5 UI off.
     - moderate
     - 1000 UI of settling with the integral path live after each code change.
     - ``logic`` bench case ``best_code_after_closed_eye``, and the ``vertical_search`` module test that holds the integral path live for the 8 settling cycles after each code change.
   * - R13
     - Every open code saturates the ±100 mV DAC, so the choice of boost is arbitrary.
     - moderate
     - Take the middle of the run of saturated codes.
     - ``logic`` bench case ``cold_start_package_saturated`` and the ``vertical_search`` module test of a saturated run.
   * - R14
     - A ±0.4% proportional step gives 2.0e-3 UI/UI of slew against the 2.36e-3 that 0.3 UIpp at 40 MHz needs.
     - moderate
     - ±0.6% proportional step.
     - ``jitter_tolerance_40mhz_stretch``, printed by the ``model`` bench at tt (0.977 UIpp, CI, model).
   * - R15
     - The rsil termination spans 34 to 71 Ω over the corners.
     - moderate
     - None for now. The transmitter end is matched, so the cost is a second reflection attenuated by the channel's round trip.
     - The lane rows at every corner, and the termination per corner printed by the ``ctle`` bench.
   * - S1
     - Lock needs error-free data before the search that opens the eye may start, so a part whose starting code leaves a small eye and a large sampler offset never trains.
     - serious
     - The lock step moves to the next CTLE code after each settled attempt with errors, and raises the time-out only after every code has failed, within 50 µs.
     - ``logic`` bench case ``lock_retry`` and the ``vertical_search`` module tests of a lock that moves on and fails only after all 16 codes.
   * - S2
     - One searched offset cannot correct two data samplers with independent offsets (+35 and -35 mV leave ±15 mV of common span).
     - serious
     - Each data sampler has its own offset code. The search scans one sampler at a time and ranks CTLE codes by the narrower span.
     - The lane has one ``offset_dac`` a data sampler. ``logic`` bench case ``opposite_sampler_offsets`` (+10 and -10 mV, each centred on its own span).
   * - S3
     - Words sampled at the last failing offset are still in the pipeline when the scan reverses, so the second side ends at once and the centre moves.
     - serious
     - After every offset step, words are discarded for the DAC settling time plus the sampler-to-checker latency before 1024 bits are counted.
     - ``logic`` bench case ``offset_step_pipeline``, whose errors reach the checker 8 words late. With the discard cut to 2 cycles in a copy of ``vertical_search``, that case fails.
   * - S4
     - The signed offset code had no stated encoding, so a two's-complement -1 would reach a sign-magnitude DAC as -31.
     - serious
     - The code is sign and magnitude (``sign`` high for a negative shift, five magnitude bits). The ``sampler`` bench drives the bit patterns of -20, -1, 0, +1 and +20.
     - ``sampler`` bench figures ``threshold_m20_mv`` to ``threshold_p20_mv``.
   * - L1
     - ``alexander_pd``'s level-shift followers were sunk by lv NMOS with their drains one VBE below high-level outputs, 1.76 V at tt, 1.71 V at ss_hot and 1.83 V at ff_cold in the ``phase_detector`` bench.
     - serious
     - An npn cascode above each lv sink, its base on an npn diode stacked over the mirror's diode, so the lv drains sit near 0.5 V. The detector's swings are about 0.2 V.
     - ``phase_detector`` bench, largest lv voltage in the detector 0.934, 0.958 and 0.945 V at tt, ss_hot and ff_cold (schematic). No detector device is the worst of the ``stress`` bench.
   * - L2
     - Each ring load carried both tails once the latch agreed, so the swing was 0.58 to 0.66 V a side and the switching devices had 0.57 to 0.65 V of forward base-collector bias at every corner.
     - serious
     - 240 Ω loads of four 960 Ω rppd segments under a 75 Ω common-mode resistor, so the swing at speed is 0.17 to 0.27 V. The band table was retaken.
     - ``osc`` figure ``ring_vbc_forward_max_v``: 0.213, 0.172 and 0.267 V at tt, ss_hot and ff_cold (schematic).
   * - L3
     - The latch tails came up at once while the input tails waited for ``osc_dac``'s long mirrors, so the ring stayed latched for 80 to 100 ns. A first fix still settled only at 8.3 ns at tt.
     - serious
     - Input and latch lines from identical short DAC chains, so the input-to-latch ratio holds from the first nanosecond. The chain at twice the current, a 1:3 turnaround at L = 0.4 µm and proportional-path mirrors at L = 0.5 µm.
     - ``osc`` figure ``start_ns`` from a 1 ns supply ramp: 5.85 ns at tt and 5.86 ns at ff_cold. At ss_hot 10.13 ns, set by ``bias_gen``'s output drift between 6 and 12 ns, which stays open.
   * - L4
     - The lane's codes came from ideal 100 µA references and a ring without the lane's clock loads, while ``bias_gen`` gives 90 to 111 µA and a band step is about 2 %.
     - serious
     - The osc bench runs the ring from ``bias_gen`` with the clock loads read from the lane's own netlist and checks the chosen code on the ring itself.
     - ``osc`` figure ``f8g_error_pct``: −0.064, +0.044 and −0.064 % at tt, ss_hot and ff_cold, and the ``lane_long`` figure ``ring_frequency_error_pct``.
   * - L5
     - The buffer bench loaded the sampler inputs with 20 fF and the stage joint with 4 fF and the network was tuned to them, but the lane had neither.
     - serious
     - One ``buffer`` subcircuit holds both stages, the network values and the wire loads, and the bench and the lane both instantiate it.
     - ``buffer`` rows rerun: 29.75 GHz, 0.65 dB and an enhancement ratio of 3.97 at ss_hot (schematic).
   * - L6
     - The whole lane had no DC operating point, powered up from zero and stepped at 1 ps with the sparse solver, 209 CPU s for its first 4 ns at tt.
     - serious
     - A start from the blocks' own operating points was tried and failed (design notes, "Start from the blocks' operating points"). The lane powers up from a 1 ns supply ramp, its ring runs within 6 ns at tt, and data starts at 8 ns. KLU, the trapezoidal rule and a 3 ps limit were chosen against a 1 ps Gear run over 268 decisions at tt: no decision differs, and the eye height is 0.5 % lower, and 2.7 % lower after the level converter and flip-flop were redesigned (``lane_step``'s measurement in development runs, schematic). The comparison now runs at every corner with a 2.5 ps candidate: neither limit differs in a decision anywhere, and the eye is within 2.3 % at 3 ps and 1.2 % at 2.5 ps (development runs, schematic; the ss_hot and ff_cold decisions read again from the runs' raw files after the bench's stream order was mended). At ff_cold the long run meets a NaN in a Newton iterate at 3 ps, so ``lane_long`` takes 2.5 ps there (design notes, "Lane stop at ff_cold").
     - ``lane_step`` (``make lane-step``) and ``lane_long`` in CI, whose CPU seconds a bit stand in the README.
   * - L7
     - The lane bench failed ngspice only when its log held both "error" and "simulation interrupted", and a ring that had not started raised a bare exception.
     - moderate
     - Any non-zero exit, any failure line in the log, a missing raw file, a run that stopped short and any missing or non-finite figure fail the bench with a message.
     - ``tests/test_lane_run.py`` with failing logs, exit codes and a missing raw file.
   * - L8
     - Edge samplers without the data samplers' DAC bleeds and emitter load, 4 GBd outputs with no deserialiser load, range-switch drains forward-biased every cycle with the range bit off, and ``clk_buf``'s limiting pair at 0.37 V of forward base-collector bias at ss_hot.
     - moderate
     - Each edge sampler carries an ``offset_dac`` held at code zero. A branch's input is 5.5 fF (AC at 4 GHz, tt, development run), a 1.6 ps time constant on the 280 Ω stream loads, so ``lane_long`` leaves the streams unloaded while ``stress`` carries one real branch on the first stream. The range switch sits under the extra units' emitter resistors with a 2.5 kΩ gate resistor, so an off drain floats at 0.38 to 0.45 V. The ring's common-mode resistor keeps ``clk_buf``'s bases 0.1 to 0.35 V below vcc.
     - ``osc`` figures ``range_switch_min_v`` (0.014 V at worst) and ``clkbuf_vbc_forward_max_v`` (0.186, 0.138 and 0.203 V), the lane's eye, and ``stress``.
   * - M1
     - A clean-clone CI run on a busier machine stopped ``osc`` at ff_cold at its 10-minute limit, so the run ended SIGNOFF FAIL.
     - serious
     - Every bench's ``minutes`` is at least three times its quiet wall time (``osc`` 20, ``stress`` 40, ``deser`` 60, ``model`` 100, ``logic`` 25), and ``lane_long`` takes 105 of CI's 120 minutes.
     - CI.
   * - M2
     - The phase detector's clock pairs loaded the I clock buffer only, so I to Q at the samplers was 85.8, 83.6 and 87.5° and ``clock_error_deg`` over mismatch had 3σ -11.7 to +2.3°.
     - serious
     - Each clock buffer carries a copy of the other's load (the detector's ten clock pairs on Q, ``div2``'s clock pairs on I). Balanced loads still left σ 2.31° from the buffers' own HBTs, so ``clk_buf`` has 6 follower and 3 sink devices a side.
     - Own row ``sampler_clock_quadrature_mismatch``, 3σ -2.67 to +2.20° at tt over 10 samples (CI, schematic).
   * - M3
     - Forward base-collector bias above 0.3 V in the samplers (0.43 to 0.48 V), ``div2``'s tails, ``bias_gen`` Q6, both CTLE stages, the demultiplexers and buffer stage 2, judged by no bench.
     - serious
     - The ``stress`` bench prints ``vbc_max_v`` and names the device. Sampler loads sized for the real current with 100 Ω behind the clock pairs, lv mirror tails in ``div2``, a wider core in ``bias_gen``, a stiff cascode base and a resistive shift in the CTLE, 240 mV demultiplexer swing. Buffer stage 2 still reaches 0.341 V at ff_cold after three attempts.
     - Own row ``hbt_base_collector_forward`` at every corner, met on the trained codes at 0.287430 V (ff_cold, development run, schematic). Buffer stage 2 saw 0.332 V on CTLE 13.
   * - M4
     - ``flip_flop`` and the chain's counter had no wire loads, and the lv row passed at 1.3199835 V inside the bench's own error.
     - moderate
     - ``cparasitic`` on every CMOS net of ``flip_flop``, the counter and the branch, the chain's flip-flops clocked from its two phases without a local inverter, stress figures printed to six decimals.
     - ``stress`` at every corner, lv 1.315915 V at ff_cold, 4.1 mV inside the limit (CI, schematic).
   * - M5
     - The stress window starts at 9.5 ns, and during the ideal 1 ns ramp 85 devices exceed a limit.
     - moderate
     - The datasheet states the judged window. ``benches/powerup.py`` ramps both supplies over 1 µs on the bias, ring, DACs, clock buffers, proportional path, ``div2`` and divider chain, with first-order Gear, since second-order Gear stopped as the ring started.
     - ``make powerup`` at tt, ss_hot and ff_cold: collector-emitter at most 1.4495 V and lv at most 1.2968 V (development runs, schematic). The chain's tails saturate at part supply (0.89 V forward bias at ff_cold).
   * - M6
     - ``prop_path``'s lv tail drains reached 1.04 V at ss_hot.
     - minor
     - The pair's bases take a tap at 0.85 of each follower load.
     - ``stress``, 0.784 V at ss_hot, proportional step ±0.63 % at tt (development runs, schematic).
   * - M7
     - The kit's flip-flops were replaced by our own without a pending row.
     - moderate
     - Pending row ``kit_flip_flops`` with the analysis and four attempts: ``sg13g2_dfrbp_1``, ``sg13g2_dfrbpq_1``, a pair of kit latches and ``sg13g2_dfrbpq_1`` behind slower clock buffers, all over 1.32 V at ff_cold.
     - The pending list.
   * - M8
     - The eye, width and edge definitions were not stated, the README marked the lane rows met although they bind trained codes and the extracted buffer, and the deser bench drove ±280 mV at every corner.
     - minor
     - Definitions in the datasheet's lane section, the rows marked as met on schematic with block-sweep codes, and the deser bench drives the branch with the swing of the lane's own demultiplexer measured at the corner (±223.6, 180.6 and 249.7 mV).
     - The datasheet, the ``deser`` rows at every corner, and ``lane_long`` at every corner on the trained codes with the extracted buffer core (CI, extracted core).
   * - M9
     - ``benches/lane_run.py`` wrote the stop time to six digits and checked the end against the unrounded time, so a stop time that is not round failed a good run.
     - moderate
     - The stop time is written exactly and checked against the written value.
     - ``tests/test_lane_run.py``, with a real ngspice run stopping at 3.2123449 ns.
   * - N4
     - The control logic held 1782 flip-flops and 8121 cells, 384 flip-flops of them in four span tables that served only a debug read, and the flow needed a 600 µm die.
     - moderate
     - A running best in the vertical search, a checker that takes half a word a cycle with constant-half flags, short running counts; register 10 reads the running best.
     - The flow bench's ``flip_flops`` (986) and ``cells`` (7066), judged by the project's row ``logic_flip_flops`` (at most 1000); the logic bench's 17 cases and the module tests (CI).
   * - N6
     - ``clk_250`` was constrained at 4 ns, while acquisition drives the edge counters at up to the ring's fastest rate over 32, and one RC corner served both libraries.
     - minor
     - The edge counter's paths bounded at 1.343 ns (23.81 GHz over 32); RC corners scaled for the slow and fast libraries.
     - The flow bench's timing at both corners (CI).
   * - N12
     - ``lane_long``, ``model`` and ``stress`` took block simulations and codes from a shared cache keyed by a digest of chosen sources.
     - moderate
     - The cache went. ``benches/model_bench.py`` serves as ``model`` and as ``lane_long``, and each run makes its own block simulations (up to 8 parallel ngspice runs) and training (five Icarus processes); ``stress`` judges fixed codes that stress most, with no training.
     - CI: every bench runs in its own folder, and nothing under ``build/`` is read by another bench.
   * - N13
     - A clean-clone ``make check`` took 69 to 108 minutes against the 30 it aims at.
     - moderate
     - Parallel block simulations and training, the configurations run side by side, the smaller logic through the flow with four threads.
     - Pending: ``signoff_time`` and ``lane_parallel_runs``; the lane still runs in one transient a corner.
   * - N14
     - The settled bit depended on the ring's phase when the data arrived, and the 200-bit preamble was under twice the 281 printed at ff_cold.
     - moderate
     - Not built: a start about half a UI off lock and a preamble of twice the worst figure.
     - Pending: ``cdr_settled_start``.
   * - N15
     - The data reached the pad at 9.5 ns, while the supply current at ss_hot was 6.7 % under its final value and the ring at tt still drifted.
     - moderate
     - The data leave at 12 ns (13.5 ns at the board's pad), where the supply current is within 1.1 % and the ring within 0.03 % (design notes, "Data during the lane's power-up"); the offset DACs' bias nodes settle later.
     - ``lane_long`` at every corner (CI); pending: ``offset_dac_settling``.
   * - P4
     - The sign-off's time and CPU targets cannot both hold: the lane alone at three corners takes about 100 CPU minutes.
     - serious
     - 30 minutes on 8 cores is the aim and the CPU a figure beside it; the stress bench judges the codes that stress most, so it trains nothing.
     - The README's CI section gives the duration and each bench's CPU; pending: ``signoff_time``.
   * - T1
     - After training only the fine code tracked, about ±3 %, while the ring drifts 22 % over −40 to 105 °C, so the lane lost its clock after about 15 °C.
     - serious
     - Band hops with a learned worth, a probe at lock, range 1 taken where it holds the drift, a profile start that acquires the ring.
     - ``temperature_drift`` rows of the ``model`` bench at every corner and the ``logic`` bench's drift case; pending: ``tracking_across_ranges``.
   * - D1
     - The DAC's span was judged on ideal 100 µA references; ``bias_gen`` gives 89 µA at ss_hot.
     - moderate
     - ``sampler_lane`` measures it on ``bias_gen``, 230 Ω and zero-mean data; ±80 mV holds unchanged.
     - ``sampler_lane`` rows at every corner (CI).
   * - D2
     - The buffer's 14.11 dB at ss_hot is on ideal 100 µA references, which overstates the lane's gain there.
     - minor
     - The README and datasheet name the references beside the figure.
     - Documents only; the ``buffer`` row still runs on ideal references.
   * - T2
     - Trained at tt, 105 °C and low supplies, the lane took range 1's bottom band and lost lock on cooling.
     - serious
     - Acquisition also reads range 0's top, showing a cold die; range 0 rises 1.5 %.
     - ``supply_drift`` rows, ``model`` bench.

Design review
=============

The plan was reviewed before design work started, by reading and hand calculation against the kit's model cards. Each fault below was shown with a failing case and fixed in the plan without easing a requirement. A second review of the plan added S1 to S4, and a review of the first built lane added L1 to L8. The last column names the test or run that covers each fault, or says that it is still pending and why.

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
     - ``stress`` rows over a short lane transient at every corner, pending until the lane transient runs.
   * - R3
     - CTLE switches between emitters have about 0.1 V of overdrive at ss_hot, so no single switch size gives both 3 dB and 14 dB.
     - serious
     - cap_cmim switched to vss by lv NMOS at full VDD overdrive. Floating rppd segments switched by sg13_hv_nmos driven to VCC through level shifters.
     - ``ctle`` rows at ss_hot, met on schematic (1.1 and 19.1 dB). The bench prints each switch's overdrive, at least 0.74 V at ss_hot.
   * - R4
     - Four branches that each divide their own clock power up in independent states, so the words start at independent offsets and training fails on a good link.
     - serious
     - One ``div_chain`` with one synchronous reset feeds every branch, and ``final_demux`` restores stream order.
     - ``deser`` rows (one branch with the shared chain), pending because the branch transient does not finish yet. The logic bench case with physical stream order is pending with the logic.
   * - R5
     - A ring band plan of 6 to 11 GHz at tt misses 7.2 GHz at ff_cold and 8.8 GHz at ss_hot, and 16 bands with a 0.1% fine step cannot overlap.
     - serious
     - 32 geometric bands over about 5.3 to 12 GHz at tt, fine range of at least two band steps as a fixed fraction of the band current, a cap_cmim range bit if needed.
     - ``osc`` rows (low end, high end, overlap) at every corner, met on schematic with a range bit.
   * - R6
     - A 50-cycle count window resolves 1%, coarser than the fine range, so a good channel can end in the lock time-out.
     - serious
     - 200-cycle band windows, a final nearest-band decision, a fine range of two band steps, and a calibration flag near either end of the fine code.
     - ``acquisition_time`` in the model from all 32 start bands. Pending with the model and logic.
   * - R7
     - With no data, noise balances early and late, and a sampler offset gives all-zero words that a PRBS7 checker accepts, so the sequence ends in done.
     - serious
     - Lock needs 64 error-free words in sync, 25 to 75% ones per word and early plus late on a tenth of the UIs. All-zero and all-one words are out of sync.
     - ``no_data_timeout`` in the model and the logic bench. Pending with the model and logic.
   * - R8
     - An AC-coupled source leaves 70 to 80 mV of baseline offset after the preamble, and a 0.5 UI start phase takes 500 UI at ±0.4%.
     - serious
     - DC-coupled transmitter at the termination's 1.4 V, ring started from an initial condition, ±0.6% proportional step, 400-bit preamble, ring table taken with the lane's loads.
     - ``prbs7_long_channel_tt`` and ``prbs7_long_channel`` with their bit counts, pending. The lane bench prints the ring's frequency error and the UI at which the CDR settled.
   * - R9
     - At 6 mA a stage the reference buffer already reaches 20 GHz, so a ratio of 2.0 is out of reach.
     - serious
     - Load-limited stages near 1.1 mA with 250 Ω loads.
     - ``buffer`` rows at ss_hot, DC gain at every corner, met on schematic. Extraction is pending.
   * - R10
     - The energy table summed to 304 mW and left out the DAC fix, the flip-flops and a 4 GHz clock buffer, for 316 to 322 mW against 320.
     - serious
     - The buffer fix frees 24 mW and the dividers are shared.
     - ``energy_per_bit_tt`` from the lane bench, pending.
   * - R11
     - A ring table over all codes is 1024 transients, so a lane bench overruns CI.
     - serious
     - Band ends and middle in one ngspice process, lane benches at 60 minutes, faults aimed at block and model rows.
     - CI's duration and each bench's CPU time (``cpu_s``), recorded in the README.
   * - R12
     - The vertical search runs closed-eye codes with the integral path frozen, so the next good code starts up to 0.5 UI off.
     - moderate
     - 1000 UI of settling with the integral path live after each code change.
     - Logic bench case, pending with the logic.
   * - R13
     - Every open code saturates the ±100 mV DAC, so the choice of boost is arbitrary.
     - moderate
     - Take the middle of the run of saturated codes.
     - Logic bench case, pending with the logic.
   * - R14
     - A ±0.4% proportional step gives 2.0e-3 UI/UI of slew against the 2.36e-3 that 0.3 UIpp at 40 MHz needs.
     - moderate
     - ±0.6% proportional step.
     - ``jitter_tolerance_40mhz_stretch``, printed. Pending with the model.
   * - R15
     - The rsil termination spans 34 to 71 Ω over the corners.
     - moderate
     - None for now. The transmitter end is matched, so the cost is a second reflection attenuated by the channel's round trip.
     - The lane rows at every corner, and the termination per corner printed by the ``ctle`` bench.
   * - S1
     - Lock needs error-free data before the search that opens the eye may start, so a part whose starting code leaves a small eye and a large sampler offset never trains.
     - serious
     - The lock step moves to the next CTLE code after each settled attempt with errors, and raises the time-out only after every code has failed, within 50 µs.
     - Pending with the logic (``rtl`` on the pending list).
   * - S2
     - One searched offset cannot correct two data samplers with independent offsets (+35 and -35 mV leave ±15 mV of common span).
     - serious
     - Each data sampler has its own offset code. The search scans one sampler at a time and ranks CTLE codes by the narrower span.
     - The lane has one ``offset_dac`` a data sampler. The search is pending with the logic.
   * - S3
     - Words sampled at the last failing offset are still in the pipeline when the scan reverses, so the second side ends at once and the centre moves.
     - serious
     - After every offset step, words are discarded for the DAC settling time plus the sampler-to-checker latency before 1024 bits are counted.
     - Pending with the logic.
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

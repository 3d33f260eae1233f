Design notes
============

Each design failure met while building cavpeak-rx, with its cause and its fix. Figures are schematic unless a note says otherwise.

Front end
---------

Pad strap
   The kit's ``Rparasitic`` is not accepted as a device by the netlister, so ``rx_pad`` would not netlist. A wide rsil strap of about 0.6 Ω now joins ``pad`` and ``core``.

Termination common mode at ss_hot
   The first ``rx_term`` used a resistor-loaded error amplifier and left about -20 mV of common-mode error at ss_hot. With a DC-coupled transmitter that error pulled current through the 50 Ω path and starved the follower to 0.17 mA. The follower now runs at 1 mA and stays on at every corner. An hv PMOS mirror load cut the error to 5 mV but broke the operating point at ff_cold, so it was dropped.

Operating point at ff_cold, CTLE codes 12 to 15
   One 50 x 50 µm cap_cmim on the common-mode node made gmin stepping fail. Two 35 x 35 µm capacitors converge without stepping at every corner.

CTLE output common mode
   The first stage's diode level shift put its output common mode lowest at ss_hot, where the pad swing is largest, and its input pair ran 0.41 V of forward base-collector bias there. A 108 Ω rppd shift gives a constant 0.65 V drop instead. The output common mode is now 1.52, 1.63 and 1.74 V at ss_hot, tt and ff_cold, above the plan's 1.3 to 1.5 V for low-level nets at tt and ff_cold, and both boost rows still hold (``ctle``, development runs, schematic). The second stage's cascode base came from a 100 µA divider that sagged to 0.80 of vcc under the cascodes' base current, so its input pair saw 0.34 to 0.42 V of forward bias. A 300 µA divider at 0.96 of vcc holds it, and the pair now sees at most 0.22 V.


Buffer
------

The lane's buffer was not the benched one
   The buffer bench loaded the sampler inputs with 20 fF and the stage joint with 4 fF, the lane had neither, and the network values were written in both places. The buffer is now one subckt (``spice/buffer.sp``) with its inductors and estimated routes, which the lane instantiates and the bench measures, loaded with four samplers and four offset DACs at code zero as in the lane. CL2 at ss_hot rose from 47 to 63 fF and the bandwidth fell from 42.5 to 29.8 GHz, with the ripple still 0.65 dB. Scaling stage 2's inductors and bridge capacitance by 15% or 33% gave 36 or 32 GHz but 2.1 or 1.4 dB of ripple, so the network was kept.

Operating point of the Co and CL decks
   With offset DACs on the sampler inputs, the decks that hold the network nets at their operating point found none (NaN in the self-heating nodes). They now start from the enhanced deck's HBT thermal and substrate node voltages, which converges at every corner. A nodeset of every node failed at ss_hot, and one of the thermal nodes alone failed at ff_cold.

Stepping notes inside a figure line
   The buffer bench logged ngspice's stdout and stderr together, a stepping note from stderr landed in the middle of a level line, and a figure went missing. The two streams now go to separate files.

Ripple hidden by the average
   An early network sagged 2.9 dB below its average gain from 10 to 40 GHz and still scored 0.65 dB of ripple, because the ripple was then measured only up to the last crossing of the average gain. The passband now ends at the last peak or dip before the final roll-off, and that design was discarded for a flatter one.

Self-heating droop
   The kit's HBT model lowers the gain below about 1 GHz by 0.65 dB at ss_hot and 1.25 dB at ff_cold. The sweep starts at 10 MHz, so this counts as ripple. It is left in, because long runs of equal bits see it too.

Operating point for Co and CL at ff_cold
   The operating point that the buffer bench uses to read Co and CL failed at ff_cold from a cold start. Seeding it with ``.nodeset`` values from the first run's solution fixed it.

Second stage over corners
   Flattening stage 2 at ss_hot peaks it by 1.65 dB at ff_cold. The ss_hot response, where the ripple row binds, was chosen.

Buffer bench cost
   The ``buffer`` bench took 290 CPU s at tt, because each of its three Co and CL decks needed gmin and source stepping twice, once for ``op`` and again for the AC analysis. Only the enhanced deck now takes a separate operating point. The reference search, and Co and CL beside it, run at ss_hot only, where the bandwidth, ripple and enhancement-ratio rows hold. The reference sweeps stop near 30 GHz on the same frequency grid. The bench takes 4.4, 58.0 and 7.7 CPU s at tt, ss_hot and ff_cold, with every figure unchanged except ``bwer`` at 3.9692, which was 3.9691 (development runs, schematic).

Buffer stage 2 forward bias
   The second stage's input pair reaches 0.341 V of forward base-collector bias at ff_cold (0.273 V at tt), because its collectors ring 0.43 V pp behind the bridge inductors while its base sits 20 mV below vcc. Three attempts failed. A tail cut in stage 2 alone cannot be measured, because the ``buffer`` bench builds both stages from the same length and side capacitance. A 1.0 µm load length gave 0.236 V at tt but 1.714 dB of ripple at ss_hot, and 1.982 dB with a 1.0 nH bridge. Both tails at 0.95 or 1.0 mA gave 0.251 and 0.263 V at tt, but the bench's operating point failed at ss_hot with a NaN in a VBIC thermal node, and 1.04 mA runs but takes off only about 6 %. The row stays pending with its figure (``stress``, development runs, schematic). On the codes that the logic finds on the model the lane runs CTLE 9 at ff_cold, and the pair sees 0.282 V, under the 0.3 V row, while the worst forward bias is 0.287 V in the divider chain (``stress``, development runs, schematic). The stage still sees 0.332 V on CTLE 13, so a channel that trains to a high code would put it back over the row.

Network after the core was drawn
   Drawing the two stage cores as one cell (``buffer_core``) took away their estimated wire loads, 2 to 3 fF on each net, and the stage joint's 4 fF moved inside the drawn cell, so ``buffer_wires`` no longer carries it. On the schematic without those estimates the buffer peaked to 1.83 dB of ripple at ss_hot, and on the extracted core with the old inductors to 1.78 dB, because the extraction gives 3.6 fF on each first-stage collector and 4.4 fF on the joint but little on the load nets. The response sagged by 1.7 dB between 1 and 20 GHz and rose again near 30 GHz. The four inductors were searched again on the extracted core at ss_hot, tt and ff_cold together, weighing the flatness from 1 to 25 GHz at ss_hot most. A search on the worst ripple figure of the three corners was rejected. Its best network read 1.52 dB at ff_cold and 1.47 dB at tt, but it droops steadily by 2.7 dB at ss_hot, which the ripple figure scores as 0.65 dB, one small step from a peak that scores 2.7 dB. The first choice (0.75, 1.1, 1.05 and 1.5 nH for bridge 1, shunt 1, bridge 2 and shunt 2) gave 0.769 dB at ss_hot, but stage 2's input pair then reached 0.30063 V of forward base-collector bias at ff_cold on the trained codes, over the 0.3 V row (``stress``, development run, extracted core). Bridge 2 at 1.1 nH and shunt 2 at 1.3 nH take that pair to 0.285866 V, and the worst device is again the divider chain's at 0.287493 V (``stress`` at ff_cold, development run, extracted core). The buffer then has 0.838 dB of ripple and 40.8 GHz at ss_hot, and a bridge 2 of 1.0 nH or less would bring a peak back. At ff_cold the response rises by about 2.5 dB from 1 to 35 GHz on top of the 1.2 dB self-heating step, 4.0 dB in all, where the ripple row does not bind. The old network on the extracted core read 3.63 dB there too (``buffer``, development runs, extracted core).

Via1 spacing on the vss rail
   The first drawn core had 64 V1.b markers, because the vss strap's via stack started at Metal1 on a rail that already had its own Via1 array. The strap now starts at Metal2.

Buffer core row counted on the schematic
   The drawn core's own configuration first listed the CTLE stage, the samplers, the offset DACs and ``ind_q6`` as schematic cells, and its row then read "met on the schematic", because a row counts as met on the layout only when every cell its bench uses is drawn. Those subcircuits are now given as models of the configuration, and the row is met on the extracted core.

Samplers and phase detection
----------------------------

Offset injected at the clocked tails
   Current injected at the tails faded with the clock faster than the resistor current, so the clocked step was about 60% of the static one. The offset current is now sunk at the master input emitters through npn cascodes in ``offset_dac``.

Slave kickback
   The slave input pair's Cbc made the threshold follow the previous decision by about ±10 mV. Cross-coupled Cbc dummies leave about 2 mV, and the ``sampler`` bench averages a bisection after a 0 and one after a 1.

Sign switch on a shared node
   Steering one magnitude network with a sign switch left a 4.8 mV jump at code 0. Each side now has its own source network, with the sign gating the sources, so both sides carry the same capacitance.

Low current in hold
   With little current in the input pair during hold the first LSB came out about 1 mV larger than the others. 100 µA bleeds on both sides fixed it.

Unequal switch paths
   The 15 to 16 step was 7.6 mV, over the 7.5 mV limit, because bits had unequal switch paths. Every bit now has two series switches with widths in proportion to its weight.

First decision after the operating point
   The first decision after the operating point came out a few mV off the steady state, so the ``sampler`` bench reads the decisions of the third and fifth clock edges.

Early and late sign
   The phase detector's sign was first stated the wrong way round: an edge decision equal to the earlier bit means the clock samples early, so the ring must slow down. ``alexander_pd`` asserts early in that case, and ``prop_path`` then puts its current on ``upn``, the slow side. In a development bench at tt, data 15 ps late against the clock gave 19 early decisions and no late ones in 24 periods, and data 15 ps early gave the reverse.

Sampler offset under mismatch
   The kit varies each npn13G2 instance's area by 10% whatever its Nx. In a sensitivity run at tt, 10% more area moved the threshold 9.4 mV for a master latch device, 3.0 mV for an input device and 1.7 mV for a slave input device, and a master load 10% longer moved it 20 mV. The latch dominates because the input's share of the master nodes has faded by the time the latch takes the tail. The first attempt (one Nx=1 device each) gave σ 17.5 mV, 3σ -56 to +49 mV, and separate tails per input emitter or latch degeneration did no better (σ 14.9 and 19.3 mV). In the second attempt the master input pair is two parallel Nx=1 devices a side, the latch four, and the master loads are 4 µm wide. ``sampler_offset`` now gives σ 5.05 mV, 3σ -12.5 to +17.8 mV at tt over 10 samples (schematic), so the row is met. Four input devices a side gave no lower offset (σ 5.0 mV) and raised each sampler's input capacitance from about 5.5 to 19 fF a side, which pulled the buffer's ss_hot bandwidth down to 8.2 GHz.

Operating point and time step of the sampler benches
   With the paralleled master devices, 3 of 40 mismatch samples found no operating point, because the ideal current-source tails of the bench's lumped next-stage pairs drove the first iterations to NaN in the HBT self-heating nodes. With rppd tails all 40 converged. At the default reltol some transients still stopped at a clock edge with "timestep too small", so both sampler benches set reltol=1e-4.

Threshold bisection windows
   The ``sampler`` bench bisected the thresholds after a 0 and after a 1 in one shared window. At ss_hot many codes landed on the window's edge and were bisected again over the full range, which cost 962 CPU s. Each threshold now has its own window, and ss_hot takes 198 CPU s.

Sampler bench cost
   The ``sampler`` bench took 376 to 482 CPU s a corner, because each of 43 codes took about six bisection steps, each a 630 ps transient after a ``reset``. The bench now reads the master's differential at eight depths, 0 to 49 ps after the deciding edge. While the latch regenerates, the differential grows in proportion to the input's distance from the threshold, so a Newton step from the deepest depth within 20 mV gives the threshold. Slopes come from secants of earlier tests, a step is accepted only from a slope of 30 or more, and the decisions bracket every estimate. The ``reset`` was dropped, because the thresholds came out bit-identical without it. The bench now takes 84, 109 and 118 CPU s at tt, ss_hot and ff_cold (development runs, schematic). Every threshold is within 0.033 mV of the bisection and every step within 0.056 mV. Two variants were rejected. Several tests in one transient from one operating point moved the threshold at code 8 by 0.3 mV, because the input pair heats with the test's mean input (the HBT thermal time constant is about 5 ns), and Gear integration moved the thresholds by 0.1 mV.

Sampler offset bench cost
   The ``sampler_offset`` bench took 248 CPU s over its 10 samples. It now uses the same search, with the typical sampler's slopes to steer the first tests. Only a depth with a slope of 200 or more can end the search, because the latch's own mismatch offsets the zero of the shallow depths (in one sample the zero at 7 ps lay 8 mV from the threshold). It takes 111 CPU s, every sample's offset is within 0.015 mV, and 3σ is 17.79 / −12.50 mV against 17.81 / −12.52 mV (development run, schematic).

Offset DAC span in the lane's conditions
   The ``sampler`` bench gives the sampler and its DAC ideal 100 µA references and a 50 Ω source, with each test behind a value 40 mV beyond it, while ``bias_gen`` gives 89.4 µA at ss_hot and 112.1 µA at ff_cold. A run with each test bit held over the master's whole track phase read about ±74 to ±79 mV at ss_hot. The ``sampler_lane`` bench measures the span as the lane has it: ``bias_gen``'s references, 230 Ω with 20 fF a side, the lane's output loads, and 16 GBd bits of zero mean centred on the clock crossings, as the locked CDR holds them, over four random histories. It reads 96.25 / 97.00 mV at tt, 93.00 / 92.75 mV at ss_hot and 102.25 / 103.75 mV at ff_cold, so ±80 mV holds and the DAC is unchanged. With the bits centred 11 ps before or after the crossing, ss_hot reads 93.5 / 97.5 and 99.5 / 99.25 mV. With the data moving at the crossings, the next bit reaches the master while its clock pair switches: 20 random bits of −300 mV at code −20 decided as ones at tt, so such runs measure the next bit as well as the DAC. A first version left the tests' levels in the data's mean, which the input pair's heating follows (see "Sampler bench cost"). The IB bit after each test now turns its level over, which moved ss_hot from 91.5 / 92.0 to 93.00 / 92.75 mV (``sampler_lane``, development runs, schematic).

Phase detector follower sinks
   The level-shift followers in ``alexander_pd`` were sunk by lv NMOS whose drains sat one VBE below high-level outputs, 1.76 V at tt and 1.83 V at ff_cold in the ``phase_detector`` bench. Each sink is now an lv mirror under an npn cascode whose base hangs on an npn diode stacked over the mirror's lv diode, so the lv drains sit near 0.5 V. The largest lv voltage in the detector is now 0.96 V, on the XOR and OR tails at ss_hot.

Base-collector forward bias in the detector
   The detector's swings were meant to be 0.275 V but came out at 0.31 to 0.33 V, because the tails sat 0.3 to 0.45 V above the mirror diode and carried 7 to 12% more than their unit count. With latch glitches at each clock edge and sampler overshoot above vcc, the OR and ``el_latch`` input pairs reached 0.385 V of forward bias at tt. Every stage now swings about 0.2 V, by shorter loads and fewer tail units, and the worst is 0.284 V at ff_cold.

Detector bench start-up
   The ``phase_detector`` bench's operating point needed about 2400 iterations of dynamic gmin stepping and failed at ff_cold, so the bench ramps its supplies from zero with ``uic``. Its lv mirror gate lines, which took about 4 ns to charge from 100 µA alone, get a short extra current during the ramp. The bench takes its references from the bandgap voltage over an rppd like ``bias_gen``'s R1, because ``bias_gen`` more than doubled its CPU time.

Sampler latch forward bias
   About 100 fF of mirror drain on the clock pairs' emitters was drawn back through the latch after each clock crossing, 2 mA for about 10 ps, and with the offset DAC's bleeds on top of the tail the master swung 0.43 V, so its devices ran 0.43 to 0.48 V of forward base-collector bias. Master loads of 105 Ω, slave loads of 120 Ω and 100 Ω between each clock pair and its mirror drain bring the worst sampler device to 0.267, 0.245 and 0.279 V at tt, ss_hot and ff_cold, with every DAC row still met (``stress`` and ``sampler``, development runs, schematic).

Sampler offset search with the 105 Ω master
   With the new master loads the ``sampler_offset`` bench found no threshold in any of its 10 samples. The master regenerates 3 to 4 times slower at every read depth, so the starting slopes that steer the first tests were too high, each Newton step covered a third of the distance, and the outward step, doubled on every test, sent later tests 1 to 4 V out. The fixed 0.4 V saturation test no longer excluded anything, because the whole swing now spans about 0.38 V. The bench now starts from the new sampler's slopes, doubles the outward step only when it is used, scales the saturation test with the swing and gives the bias mirrors a ``.nodeset``. All 10 samples converge, with 3σ -17.0 to +22.2 mV. On the old sampler every offset agrees with the old search within 0.016 mV (development runs, schematic).


Clocking
--------

Quadrature under mismatch
   The first ring (110 Ω loads, small swing, Nx=1 devices) gave σ 4.8° of I/Q error. A large-swing ring (215 Ω, about 0.3 V) with four parallel Nx=1 instances per transistor brought it to about 1.5°, because only parallel instances average the kit's per-instance area spread. A four-instance ring still missed by 0.05° (3σ 5.05° at tt over 10 samples). The present ring, eight parallel instances a transistor with 240 Ω loads, gives 3σ −1.20 to +1.70° at tt over 10 samples (``osc_quadrature``, schematic). Its frequency at a fixed code spreads with σ 0.81 GHz in those samples, a spread that the band search covers and whose cause is not yet traced.

Frequency spread over corners
   In the small-swing ring the frequency followed 1/Vt, so ff_cold ran about 1.8 times faster than ss_hot at the same code. The large-swing ring plus a switched cap_cmim range bit now covers 7.2 to 8.8 GHz at every corner.

DAC drift and steps
   The DAC mirrors sat in weak inversion with unequal drain voltages, so the band current moved ±17% over corners. L = 4 µm cut this to ±12%. The narrow devices of bits 0 to 2 carried about 20% too little current and made 3.4 to 3.9% steps at band 15 to 16, and they were widened.

Frequency drift after the initial condition
   The ring's frequency creeps down by about 0.3% over the first nanoseconds after its initial condition is released, and by up to 2% at the highest band currents, because the bias settles. The band table reads a little high at the top bands for this reason. The 8 GHz codes come from a ten-period run that rescales the table before a fine search.

Floating range switches
   One mismatch sample failed to converge because the range-switch nodes floated when off. Each has a 50 kΩ rhigh keeper to ground.

Saturated ring
   Once the latch agreed with the input, each 215 Ω load carried both tails, so the ring swung 0.58 V a side at tt and 0.66 V at ss_hot and its switching devices sat with 0.57 to 0.65 V of forward base-collector bias at every corner. The loads are now 240 Ω, each four 960 Ω rppd segments, under a 75 Ω common-mode resistor, so the swing at speed is 0.17 to 0.27 V. The worst ring device now has 0.213, 0.172 and 0.267 V of forward bias at tt, ss_hot and ff_cold (``osc``, schematic).

Ring start after power-up
   From a 1 ns supply ramp at tt the ring came within 0.15 % of its frequency only at 8.3 ns, although ``bias_gen`` was ready at 4.5 ns. Each DAC mirror node slewed through its threshold on 35 to 45 µA into up to 350 fF, the 1:4 hv turnaround carried about 27 µm² of gate, and the proportional path's L = 2 µm diode settled over another 2 ns. The DAC chain now runs at twice the current with its large diodes halved, the turnaround is 1:3 at L = 0.4 µm and the proportional-path mirrors are L = 0.5 µm. The ring settles at 5.85 ns at tt and 5.86 ns at ff_cold. At ss_hot it settles at 10.13 ns, because ``bias_gen``'s outputs drift by about 5 % between 6 and 12 ns there (``osc``, schematic).

DAC steps at the higher current
   At twice the current the 1 µm bit switches dropped enough to pull bit 4 below the sum of the lower bits, and the band steps went negative at 15 to 16 (−2 to −3 % at ss_hot, DC sweep). The switches are now 2 µm wide and the bit-4 mirror 34 units, and the steps are 1.4 to 2.1 % at tt, 1.1 to 1.9 % at ss_hot and 1.4 to 2.4 % at ff_cold.

DAC cascode at the top code
   The larger line current pulled the turnaround's gate, which is the cascode's collector, down to 0.83 V, and the cascode reached 0.29 V of forward base-collector bias at the top code at ss_hot. Its base is now VBE + 0.3 V, and the worst DAC figure is 0.038 V.

Range switch kick
   With the switch at the bottom of the extra units' emitter resistors, an off drain floats at 0.38 to 0.45 V, but its gate charge kicked the drain to −0.62 V at the range 1 to 0 step. A 2.5 kΩ gate resistor (about 0.12 ns) removed the kick, and the lowest drain voltage over the run is 0.014 V.

Osc bench cost
   The osc bench took 641 to 856 CPU s a corner. It ran 53 ns with ten samples, nine fixed checks and a fixed 11 ns start, and each mid-run Python call imported scipy for about 2 s. It now takes four samples with a power-law table between them, two checks (the second with the table bent through the first's measured frequency), a start-up segment that ends once the ring has settled, 4 ps trapezoidal steps (0.03 % from 3 ps at tt) and a lazy import, and it takes 177 to 276 s.

Quadrature bench cost
   The ``osc_quadrature`` bench took 1157 CPU s over 10 samples, with 3 ps steps to 9.5 ns and every node saved. It now saves only the ring and clock nodes, steps at 4 ps, pauses every 0.5 ns until the ring swings, and measures eight periods from 1 ns after the first swing. ngspice's ``meas ... when ... td=`` interpolates a crossing in the time step after ``td`` from ``td``'s own point, which moved one sample's error by 0.13°, so each window now opens 30 ps before its first crossing. It takes 750 CPU s, every sample is within 0.046° of the old figure, and 3σ is 1.698 / −1.240° against 1.709 / −1.223° (development run, schematic). The power-up to the first swing is about 60 % of each run, and no shortcut held: the operating point fails in ``alexander_pd``, steps of 5 ps or more stop in ``prop_path``'s ``xq4`` at the ring's start, and ``optran`` fails.

Osc bench saved vectors
   The ``osc`` bench now saves only the vectors it writes, which cut about 10 % at tt in a same-machine run with figures unchanged. Running range 1's slowest code straight after the start-up, so that the DAC changes band only once, saved 1.5 ns but moved that code's frequency by 0.47 % at ff_cold, because a code's frequency still depends on the codes run in the nanoseconds before it. The schedule was kept.

Samples read while the ring moved
   An early rework read bench samples up to 0.6 % off because its settle times came from tt. The bench now fails any segment whose last two windows differ by more than 0.1 %, and sizes the segments for ss_hot.

Clock buffer limiting pair
   ``clk_buf``'s limiting pair had 0.37 V of forward base-collector bias at ss_hot, because the saturated ring drove its bases up to vcc. The ring's 75 Ω common-mode resistor now holds its outputs 0.1 to 0.35 V below vcc, and with ``clk_buf`` unchanged its worst device has 0.186, 0.138 and 0.203 V at tt, ss_hot and ff_cold (``osc``, schematic).

Quadrature at the samplers
   The phase detector's ten clock pairs loaded the I buffer only, so I to Q at the samplers was -4.1° off at tt. Each buffer now carries a copy of the other's load, and the nominal error is +0.07°. Over 10 mismatch samples the error still had σ 2.31° (3σ -7.4 to +6.5°), and runs with one group of devices mismatched at a time put about 2° rms of it in ``clk_buf``'s HBTs. Six follower devices and three sink devices a side bring σ to 0.81° and 3σ to -2.67 to +2.20° (``osc_quadrature``, tt, development runs, schematic) for 3.85 mA more. Eight pair devices a side were also tried, and they dropped the ring from 8.0 to 6.9 GHz at tt, so the pair stays at four.

Dummy tail after the divider change
   The I-side copy of ``div2``'s clock pairs kept the old npn tail after ``div2`` moved to lv mirror tails, and it became the worst forward bias of the lane at 0.416 V (``stress``, ff_cold). The copy now follows ``div2``'s own tail.

Loads that the osc bench missed
   The ``osc`` bench copied the lane's block instances only, so the new lane-level dummy loads on the clock buffers were missing from the ring table. It now also takes the lane-level kit devices whose nets all belong to the copied blocks.

Proportional step speed
   About half of the settled ±0.64 % arrives within 0.3 ns of a step on early or late, and the rest creeps in over several nanoseconds, so the settled fraction that the lane model uses overstates the fast bang-bang step about two times. The loop latency from the sampler's clock edge to the ring is 6.8 UI at tt and 7.9 UI at ss_hot, against the 3 UI of the plan's dither estimate (``model`` block simulations, development runs, schematic).


Bias
----

Temperature coefficient
   Sizing the PTAT resistor for a 1.2 V bandgap gave +0.7 mV/K, because the SiGe VBE falls by only about 1 mV/K. The zero-TC point is near 1.09 V, and R1 and Rptat were resized for it.

Start-up hang at ff_cold
   The core could rest near 60 µA with Q1 and Q2 off, where the loop gain with only the resistors conducting is about one. One of the two R1 resistors is now 3% short, which lifts that loop gain above one.

Core device near saturation at ss_hot
   The follower feeding the cascode-bias node had only 0.32 V across it. Wider PMOS and a smaller cascode-bias resistor give 0.50 V.

Bias start-up in a fast power-up
   With a 1 ns supply ramp the first ``bias_gen`` never started within 20 ns. Its 28 mirror gates sat on one line that settled with a time constant of about 12 ns whatever its decoupling, the start-up device was weak and charged through 240 kΩ, and a 30 x 30 µm cap held the cascode line above the gate line. The core now has its own small mirror, a 1:4 npn mirror drives a separate output line, each line has a cap-coupled start-up kick with a cascoded sense, and the big decoupling capacitors are gone. Every output is within 2% by 7 ns at each corner (``bias`` bench). Vbg fell by 0.7 to 1.3% and the supply current rose by 0.55 mA, which is not yet recovered.

Q6 forward bias
   ``bias_gen``'s Q6 sat with its collector an hv PMOS source-gate voltage (1.24 V at W/L 20) and 0.21 V below vcc, so it ran 0.41 to 0.44 V of forward base-collector bias. Core PMOS units of 20/0.4 µm raise its collector by about 0.27 V, and Q6 now sees 0.14 to 0.17 V. Twice the width at 0.5 µm gave 0.24 V but slowed the start at ss_hot to 9.85 ns. Vbg moves from 1.083 to 1.092 V and every output by 0.6 % (``stress`` and ``bias``, development runs, schematic).

npn tails under a low-level clock
   ``div2``'s latch tails were npn devices whose bases sat two VBE plus the degeneration drop above ground, under clock pairs whose emitters follow a low-level clock, so they ran 0.36 to 0.49 V of forward bias. lv mirror tails behind 100 Ω, fed by an npn copy and an hv PMOS turnaround, leave the ``ibias`` node where it was and bring ``div2`` to 0.27 V at ff_cold.


Lane
----

No operating point for the whole lane
   ngspice finds no DC operating point for ``spice/lane.sp``: direct iteration, gmin stepping, source stepping and the transient operating point all fail, with or without ``.nodeset`` values taken from the blocks' own operating points. The npn13G2 model reports a NaN from its self-heating node in the first iterations. Each group of blocks converges on its own (front end, clocking, samplers, and the back end with Gear integration), and so does a single sampler, but a sampler with its ``offset_dac`` and static clocks needs the transient operating point (``optran 0 0 0 10p 20n 0``). The lane bench therefore powers up from zero with ramped supplies (``uic``, Gear, ``itl4=100``), as the deserialiser bench does.

Start from the blocks' operating points
   We tried to start the lane from its blocks' own operating points. Each group converges alone in about 60 CPU s at tt (front end, clocking with guessed early and late states, samplers, divider, chain and detector through Gear ``optran`` and then a ``.nodeset`` refinement, bias and proportional path solved alone). The whole lane would not take them. With ``uic``, ``.ic`` fails at the first step on the latch-type CML, because the VBIC inner nodes start at zero and cannot be set. Without ``uic``, the operating point converges only through gmin stepping, and ngspice's cost for each held node grows with the number of held nodes, about 1.6 s an iteration with 2700 nodes, so the start took 137 s for the groups and about 400 s for the lane. ``.nodeset`` and ``optran`` on the whole lane end in a NaN from the VBIC thermal limiting in the first junction iteration, and KLU refuses ``.ic`` on nodes that only ``rppd`` resistors touch. The lane therefore powers up from zero with a 1 ns supply ramp, ``uic`` and Gear, and its data starts at 8 ns, once the bias, the ring and the supply current have settled (12 ns power-up at tt: 545 CPU s with the sparse solver at 1 ps, 184 CPU s with KLU at 3 ps, same waveforms).

Ring latched at power-up
   In that power-up (tt, ideal bias sources in place of ``bias_gen``) the ring settles into a latched state with both stages held (about ±0.245 V) and stays there past 40 ns. The latch tails come up at once, but the input tails follow the ``osc_dac`` band current, and the DAC's long mirrors (L = 4 µm, 160 µm wide) take far longer than the run to settle from 100 µA. A 300 ns power-up of the clocking blocks alone (ring, ``osc_dac``, ``clk_buf`` and ``prop_path`` with ideal 100 µA references, tt, development run) shows the band current arriving and the ring starting between 80 and 100 ns, far into a lane run. The ``osc`` and ``osc_quadrature`` benches start the ring from an initial condition with every supply already up, so they never saw this. A fix must make the input tails win over the latches from the first nanoseconds, for example a minimum tail current that does not wait for the DAC.

Lane cost
   The lane at tt, with ideal 100 µA bias sources in place of ``bias_gen`` in a development run, took 1745 CPU s for 44 ns (708 UI), with the ring latched. With the repaired ring and the KLU solver, the step is set by the truncation error and not by the maximum step: once the ring runs, the run takes 450 to 500 time points a nanosecond whether the limit is 3 ps or 5 ps, and 77 % of the CPU time goes to loading the 1100 devices (10299 equations). A 4 ps limit with relaxed tolerances stopped with "timestep too small" in ``bias_gen``, and 5 ps and 8 ps limits with ``trtol=20`` stopped in the level converter of the divider chain (development runs, tt). The step is therefore chosen by ``benches/lane_step.py`` among 3 ps candidates, against a 1 ps run with the sparse solver.

Step comparison and the divider's phase
   The first step comparison counted 176 of 580 decisions as different between runs whose eyes agreed. The divider in the chain settles in either phase at power-up, so the four streams moved by two bits between runs, and the decisions taken before the data arrived rest on numerical noise. The comparison now starts after the CDR's settling window and finds the best lag of the interleaved sequence within eight bits, and no candidate then differs from the 1 ps run.

Gear at 3 ps
   Gear integration at a 3 ps limit read the sampler-input eye 3.0 % below the 1 ps run at tt (433.0 against 446.6 mV, schematic), on the edge of the 3 % allowed, because the method damps the fast edges. The trapezoidal rule at the same limit read it 0.5 % below.

Stream order
   The first full lane run at tt decided every bit but found no alignment with the streams taken in the order ``d4g0`` to ``d4g3`` (267 of 1053 bits wrong). Taken as ``d4g1``, ``d4g0``, ``d4g3``, ``d4g2`` the same decisions held no error in 1054 bits, so the IB sampler's bit leads each pair. The bench and the datasheet now state that order, which the final demultiplexer in the logic must follow.

Lock point and stream order
   The step comparison first counted 66 and 67 of 268 decisions as different for the 3 ps runs at ss_hot and ff_cold, with eyes within 0.6 % of the 1 ps run. Against the transmitter's bits, both runs and the 1 ps runs decided right every bit after a 200-bit preamble, about 138 bits a run. The 3 ps runs had locked one UI over, so each bit had moved to the neighbouring stream (the 1 ps run's ``d4g0`` was the 3 ps run's ``d4g3``, and so on). Read in the lane's order, ``d4g1``, ``d4g0``, ``d4g3``, ``d4g2``, that is a shift of the sequence by one bit, which the comparison's lag search absorbs; but ``benches/lane_step.py`` read the streams in the order ``d4g0`` to ``d4g3``, where it is not a shift. It now reads them in the lane's order, and the same runs' raw files, read again, differ in no decision. A half-rate CDR can lock either way, and ``lane_long``'s alignment search takes either, since it also reads the lane's order.

Preamble counted from the wrong edge
   At ss_hot the lane compared only 962 bits. The bench counted the preamble in received bits from time zero, but the first received bit belongs to the first 4 GHz edge, which at ss_hot comes late and before which the clock made a few edges during the supply ramp. The bench now drops the periods before the data's arrival and counts the 400-bit preamble from there, and the same run compares 1105 bits without an error.

Lane stop at ff_cold
   The lane run at ff_cold stops with "timestep too small" in the sink under the second follower of the chain's level converter, at 75.6 ns before the divider fixes and at 18.4 ns with them, while tt and ss_hot run through. The same device stopped Gear runs with relaxed tolerances at tt. With ``xmu=0.45`` the stop came at 22 ns, and with 2 fF of wire on the new diode nodes at 35.5 ns (development runs, schematic). A Gear run at a 2 ps limit was stopped unfinished. The converter alone at ff_cold with an ideal 4 GHz clock ran 40 ns without trouble, and its nodes held normal levels up to the stop.

   The converter was then redesigned (one follower a side, a resistor divider and a tailed comparator, see "CMOS clock at ss_hot"), and the lane at ff_cold still stops in the chain's converter, now in the follower on the same side (``xlane.xchain.xconvert.xqfollown``): at 32.1 ns with the trapezoidal rule and at 17.4 ns with ``xmu=0.3`` after a later change to the chain's buffers (lane_long at ff_cold, development runs, schematic). A rerun that saved the chain's nodes stopped at the same 17.43 ns with every node at a normal level. The follower was in a steady state with 0.84 V of VBE and its base was not moving, and the steps had been 3 ps right up to the stop, so Newton fails suddenly rather than the truncation error closing in. The committed netlist stops at 66.4272 ns in the same follower, in a development run and in CI alike, and the log first reports "The temperature limiting function received NaN", the message that also stops the deserialiser at a 10 ps limit in the early/late latch. A NaN out of the solve rather than the follower itself is the suspect, and a run with the sparse solver in place of KLU is the next test. The stop moves with every small change of the circuit or the integration, so no fix can be shown by one run. A Gear run at a 3 ps limit ran for 90 minutes without a stop but did not finish inside the bench's time limit. The cause was not found then, and ff_cold had no lane figure.

   The converter is not the cause. A rerun that saved every node (``save all``, ``gmin=1e-10``, stop at 17.36 ns) shows every node and every HBT thermal node at a normal level at the last accepted point (thermal rises 0 to 13 K), and the step falling from 3 ps to 4e-24 s at once. So one Newton iterate went to NaN, and from then on every retry failed. Every stop names ``xqfollown``, the last npn13G2 of the netlist, whichever solver and option ran, so the name more likely reflects the order in which ngspice checks its devices than the place of the fault. At that moment the chain's flip-flops take a clock edge and the samplers switch. The whole lane at ff_cold stops at the trapezoidal rule's 3 ps limit whatever the solver: the sparse solver at 14.1 ns, ``gmin=1e-10`` at 17.4 ns and ``rshunt=1e10`` at 40.1 ns. The divider chain alone, driven by an ideal 4 GHz clock, runs 150 ns at ff_cold without trouble. With self-heating off in every npn13G2 (``selft=0``, a diagnostic that changes the model, not a fix) the lane ran 60 ns at ff_cold without a stop. So the NaN probably comes from the VBIC thermal path, which at -40 °C has the least headroom, but this is not proven (development runs, ff_cold, schematic).

   The whole ``lane_long`` run at ff_cold goes through with the trapezoidal rule at a 2.5 ps limit: 0 errors in 1031 bits, a 532 mV, 0.884 UI eye, and 3115 CPU s (``signoff sim``, development run, schematic), and CI read the same figures in 2794 CPU s. A Gear run at 3 ps was stopped unfinished after 55 CPU minutes, slower than that. The bench therefore takes 2.5 ps at ff_cold and 3 ps elsewhere (``LONG_RUN_MAX_STEP`` in ``benches/lane_run.py``). A single run that goes through does not prove that the NaN cannot come back: a change of the netlist or the deck can bring it back, and each such change needs a new run at ff_cold. The step comparison holds the 2.5 ps limit at every corner ("Step limit and damping").

Step limit and damping
   With the new converter and flip-flop, a 20 ns lane window at tt takes 7200 to 7400 time points whether ``reltol`` is 1e-3, 2e-3 or 3e-3 and whether ``trtol`` is 7, 10 or 12, and its CPU time changes by less than 8 %, because the steps sit on the 3 ps limit and take about four Newton iterations each. A 4 ps limit took 14 % fewer points but as much CPU time. Limits of 5 ps and 8 ps stop with "timestep too small" in the chain's converter at 10.23 ns and 4.36 ns with both converter designs (development runs, tt). The step comparison was rerun on the new netlist (``make lane-step``, tt, 268 decisions): the trapezoidal rule at 3 ps differs in no decision and reads the eye 2.7 % below the 1 ps Gear run (441.3 against 453.8 mV, schematic). The damped rule with ``xmu=0.3``, which ran past the ff_cold stop in one window, differs in 107 decisions and reads the eye 4.6 % low, so it was rejected and the plain trapezoidal rule stays.

   After the ff_cold stop the comparison was run again with a 2.5 ps candidate at tt, ss_hot and ff_cold (``make lane-step STEP_CORNER=...``, 268 decisions each, development runs, schematic). No candidate differs from the 1 ps run in any decision at any corner. The eye reads 2.3 % low at 3 ps and 1.2 % low at 2.5 ps at tt (443.2 and 448.2 against 453.8 mV), 0.5 % and 0.4 % low at ss_hot (354.3 and 355.0 against 356.2 mV), and 0.6 % and 0.1 % high at ff_cold (532.8 and 530.3 against 529.6 mV). A 3 ps run takes 593 to 989 CPU s and a 2.5 ps run 662 to 881. The bench as it ran counted 66 and 67 differing decisions for the 3 ps runs at ss_hot and ff_cold, which had locked one UI over, because it read the streams in the wrong order ("Lock point and stream order"); the counts above come from the same runs' raw files, read again in the lane's order. The 31 ns comparison at ff_cold did not reach the NaN, so the lane takes 2.5 ps at ff_cold because of the stop, and 3 ps at tt and ss_hot.

Divider buffer tail
   The tail of ``div2``'s output buffer sits under emitters one VBE below a high level, and it reached 1.606 V collector-emitter at ff_cold in a short lane run (``stress``, schematic). A 100 Ω rppd in its collector takes 0.2 V off at its 2 mA, and the worst collector-emitter voltage of the lane is now 1.431 V at tt and 1.484 V at ff_cold (``stress``, schematic).

Eye alignment window
   The eye measurement aligns the sent bits against the folded record, so the sent sequence must cover every folded unit interval. A record that ran past the end of the transmitter's bits, or began more UIs after the first bit than the sequence had spare, failed to align (237 of 466 decisions agreed, a chance level) while the eye itself was open (489 mV, 0.88 UI without the bits). The lane bench must fold only the span that the transmitter drove.

Follower stress in the level converter
   With its collector on vcc, the second emitter follower of ``level_conv`` would have seen about 1.9 V collector-emitter. Its collector now sits on a diode one VBE below vcc. The first followers' sinks still sat one VBE below a CML high level with only 0.1 V of degeneration, 1.634 V collector-emitter at tt in a short lane run (``stress``, schematic). A diode in each first sink's collector takes off another VBE, and the sinks now sit at 0.57 to 0.93 V.

Clock follower sinks in the chain and the divider
   The ck2 and ck1 follower sinks of ``div_chain`` reached 1.646 V collector-emitter at ff_cold for the same reason, since ff_cold has the highest vcc and VBE, and ``div2``'s sinks reached 1.622 V (DC operating point). A 280 Ω rppd in each chain sink's collector and a 150 Ω rppd in each ``div2`` sink's collector bring the worst collector-emitter voltage of the chain and branch to 1.528 V at ff_cold and 1.436 V at tt (short deserialiser runs), and ``div2``'s sinks to 1.491 V (DC at ff_cold, no transient yet).

Deserialiser branch
   ``deser_branch`` alone with static clocks fails gmin and source stepping, and with ``.nodeset`` states the operating point failed at ss_hot and ran for over 10 minutes at ff_cold. The bench now powers up as the lane does, from a 1 ns supply ramp with ``uic``. Its first ramped run stopped with "timestep too small" because the held data and clock sources sat at full vcc while the supply ramped, which put load bases above their collectors. The sources are now referred to vcc and the references ramp with it.

Start-up bits in the first word
   An earlier deserialiser run found 2 errors in 256 bits at tt, both in the first word, which held ten bits from before the pattern started. The reset is now released later, so the first word holds at most a few idle ones, which agree with PRBS7's run of seven ones.

Deserialiser cost
   The ``deser`` bench took 24 to 28 CPU minutes a corner. Each Newton iteration cost 15 to 20 ms, most of it in the 1300 PSP devices, of which the 32 kit flip-flops held 1088, and 5 ps steps over 69 ns made about 17 900 time points. Steps of 20 ps stopped with "timestep too small" during the power-up whatever the method, and ``bypass=1`` made no difference. With the 14-transistor flip-flop and an 8 ps limit the bench takes 773, 722 and 898 CPU s at tt, ss_hot and ff_cold (CI, schematic), still well over the 450 s a corner that the sign-off's budget leaves it. Against a 1 ps Gear run at tt, the 8 ps run decides all 256 bits correctly and reads the branch and chain power within 0.03 % and 0.09 %; the two runs powered the dividers up half a ck1 period apart, so their words start two bits apart. At 10 ps, ss_hot and ff_cold stop after a NaN in a VBIC thermal node of the early/late latch.

Flip-flop internal nodes
   Inside ``sg13g2_dfrbp_1`` the nodes between stacked clocked transistors float whenever both are off, and gate coupling on clock and data edges drives them about 0.22 V above vdd or below ground, so an off device saw up to 1.44 V at tt and 1.52 V at ff_cold, over the 1.32 V lv limit (short deserialiser runs, schematic). At ff_cold (vdd 1.26 V) even the kit's buffers reached 1.31 to 1.32 V and a NOR2 stack 1.46 V. The branch and the chain's counter now use ``flip_flop``, a static master-slave flip-flop of our own with transmission gates and weak keepers and no stacked clocked devices (14 transistors against 34). The chain's NOR gates take the reset on the upper PMOS, which stays on while the counter runs, and small MOS capacitors slow the counter's internal clock and next-state nodes. The worst lv terminal pair is now 1.264 V at tt, 1.200 V at ss_hot and 1.320 V at ff_cold (1.31998 V, the chain flip-flop's clock inverter, ``stress``, development runs of the committed netlist, schematic), so ff_cold meets the limit with no margin to speak of. Fast edges into lightly loaded gates also overshot the rails through their gate-drain overlap, the counter's NOR outputs by 127 mV at ff_cold, so the chain's clock buffers are now sized to their loads and the NOR inputs carry MOS capacitors. Capacitors on the NOR outputs, tried first, made the counter divide by 5 at tt and 6 at ss_hot, because the slowed NOR could not write the master past its keeper; the keepers went to L = 1 µm at the same time.

Kit flip-flop sg13g2_dfrbpq_1
   We put the kit's ``sg13g2_dfrbpq_1`` in all 32 places of the branch, with its reset tied high, 1 fF on each output and the branch's ``sg13g2_buf_4`` clock buffers. The worst lv pair was the master feedback's ``xn5`` at 1.519893 V at ff_cold, with the master node at 1.294 V and the stack node ``net9`` at -0.226 V. It read 1.416767 V at tt and 1.334388 V at ss_hot, where the slave feedback's ``xp11`` was worst (``stress``, development runs, schematic). The cell is ``sg13g2_dfrbp_1`` without its ``Q_N`` inverter and has the same four clocked stacks. When the data device of a stack turns off, its channel charge lands on the middle node, which the clocked device has already cut off, so the node stays about 0.22 V past the rail for nanoseconds. At ff_cold 23 of the cell's 32 devices were over the limit, because the input node ``Db`` reached 1.379 V after a fast D edge and the slave node 1.361 V after the cell's clock edges. The ``deser`` bench decided all 256 bits at tt in 685.3 CPU s, against 489.1 CPU s for ``flip_flop`` on the same day (development runs, schematic). The branch keeps ``flip_flop``.

Kit latches as master and slave
   A ``sg13g2_dllrq_1`` master with its reset tied high and a ``sg13g2_dlhq_1`` slave in each of the 32 places put 1.491180 V at ff_cold across the slave's feedback device ``xp6``, whose stack node ``net8`` rose to 1.493 V while its drain sat at 0 V. The same device read 1.420182 V at tt and 1.340232 V at ss_hot (``stress``, development runs, schematic). Each latch has a clocked inverter at its input and another in its feedback, so a pair has eight floating stack nodes where the flip-flop has four. The ``deser`` bench decided all 256 bits at tt in 856.2 CPU s and read 16.661 mW a branch against 15.968 mW (development runs, schematic). The branch keeps ``flip_flop``.

Slower clock into the kit flip-flop
   With ``sg13g2_buf_1`` as the branch's two clock buffers, ``sg13g2_dfrbpq_1`` still put 1.495847 V at ff_cold across ``xn5``, with ``net9`` at -0.237 V (``stress``, development run, schematic). The slower edge brought the slave's clocked stack down from 1.449 V to 1.317 V and the slave node to 1.317 V, so 10 of the 32 devices stayed over the limit instead of 23. The other three stacks and ``Db`` did not move, because the cell's own inverters drive the data devices of those stacks and no edge or load at the pins reaches them. Capacitors of 4 fF on all four stack nodes of a copy of the cell, tried in a development deck of the branch's register alone, still left 1.378 V on the stacks and 1.395 V on ``Db`` at ff_cold. Such a copy is no longer the kit's cell.

Splitter PMOS
   The 4/1 µm hv PMOS of the branch's and the chain's bias splitters dropped 2.2 V at 100 µA, which saturated ``xqmirror`` at ss_hot with 0.64 V of forward base-collector bias. At 8/0.5 µm they drop 1.3 V and the bias settles by about 4 ns instead of about 6, so ``branch_power`` now averages from 4 ns. Its old 2 ns window read 13.3 mW against a settled 15.6 mW at tt (deserialiser development runs, schematic).

CMOS clock at ss_hot
   At ss_hot the chain's 1 GHz CMOS clock never toggled, so ``ck250`` stayed high and the ``deser`` bench decided no word. ``level_conv``'s comparator was an NMOS pair with no tail on a PMOS mirror, and its gates sat two VBE below the CML levels (0.73 to 1.0 V), so the off device still conducted. At ss_hot the compare node reached only 0.74 V of 1.14 V in half a period. The converter now has one emitter follower a side, a resistor divider that sets the comparator's input as a ratio of the follower output (vcc less one VBE, 1.67 to 1.70 V over the corners), and an NMOS pair with a 100 µA tail mirrored from ``ibias``. A level shift by a sink under a resistor was rejected, because it moves with the sheet resistance and its sink saturates at ss_hot or ff_cold. The ``deser`` bench now gives 0 errors in 256 bits at tt, ss_hot and ff_cold (development runs of the committed netlist, schematic).

Settled bit after the data
   The lane at ff_cold decided 1033 bits without an error but the bench stopped with "the ring's phase is still moving", because the settling check took the ring edges of the 2 ns after the transmitter stopped, where the ring drifts 0.007 UI an edge with no transitions to hold it, and the last edge lay 0.105 UI off. The check now takes the edges of the driven span only, as the eye does, and the same raw file gives bit 53.

Branch power step
   The short branch run for the energy figure stopped at 1.75 ns with a NaN in a VBIC thermal node of a level converter's follower at its 8 ps limit, after the wire loads and the demultiplexer's 240 mV swing went in. It now takes 4 ps and gives 15.894 mW a branch at tt (development run, schematic).

Deserialiser drive swing
   A mean over each held level read the demultiplexer's swing low (247 against about 276 mV at tt), because each clock edge kicks the output by 15 to 30 mV. The bench takes the median over an even grid instead. Its first run at 8 ps stopped on a thermal NaN at 8.2 ns, so the swing run takes 4 ps.

Power-up at a realistic ramp
   With a 1 µs ramp on both supplies (``make powerup``, tt) the ring starts by itself near 0.74 µs, at about 1.85 V of vcc, and the run stops at 0.750 µs with a step too small in the divider chain's level converter. The first version left vss floating. With Gear at 200 ps steps the ring stayed balanced to the end of the ramp, and with the ring held still the worst figures were 1.3286 V collector-emitter and 1.2456 V across an lv pair. Up to the stop, npn tails of the chain and ``bias_gen``'s Q6 reach 0.81 and 0.73 V of forward bias at part supply.
   Second-order Gear with 1 GΩ from every node to ground (``rshunt``) ran 0.4 ns further and stopped in ``bias_gen``'s ``xq1_0`` as the ring started. First-order Gear with the same ``rshunt`` runs through to 25 ns after the ramp at every corner. The largest collector-emitter voltage is 1.3134, 1.2929 and 1.4495 V at tt, ss_hot and ff_cold (``prop_path``'s ``xq2``, and ``div2``'s sink at ss_hot), and the largest lv terminal pair 1.2427, 1.1906 and 1.2968 V (the chain's ``xmbinputp``), all inside their limits. The chain's ``xqhalf2t`` tail saturates while vcc is too low for its stack, with 0.81, 0.70 and 0.89 V of forward base-collector bias. That bias carries little current and stresses no junction, and the forward-bias row judges the operating lane (``make powerup``, 350 to 962 CPU s, development runs, schematic).


Logic through the stock flow
----------------------------

Register bus budget
   At clock-tree synthesis the flow reported −0.44 ns of setup slack from ``reg_address`` to ``reg_read_data``, a combinational read multiplexer, because the input and output budgets of 40 % of the period each left it too little time. Each end now takes 30 % (2.4 ns).

Metal density
   With plain fill cells and no metal fill the routed block broke the kit's global density rules on Activ, Metal1 to Metal5 and both top metals (twelve markers). Decap cells placed before detailed routing raised Activ to 36.3 % and Metal1 to 37.2 %, and the flow's metal fill mended Metal5 and the top metals. Metal2 to Metal4 stayed at 16 to 31 % against the 35 % minimum, with five markers, because the platform's configuration sets its own coarse fill pattern after ours. Our finer pattern is now set with ``override``, and the CI run found no DRC marker.

Filler and antenna steps
   The filler placement with decap cells alone stopped (DPL-0002), because it must close every gap, so the plain fill cells join the same call. Antenna repair after routing then stopped (DPL-0036), because every site was filled and no diode fitted. The hook now removes the plain fill cells right after placing them, and the flow's own fill step puts them back after routing.

Acquisition rate as a second clock
   A second clock on the ``clk_250`` port, meant to time the edge counter at the 744 MHz that the band search can reach at ff_cold, stopped clock-tree synthesis with CTS-0114. The counter's own paths now carry a ``set_max_delay`` of that period, which OpenSTA checks with clock latency and uncertainty as it would a clock.

RC corners
   Timed on the kit's OpenRCX minimum and maximum rules, the block showed −2.89 ns of setup slack at slow against +0.23 ns on the nominal extraction. Those rules put 2.6 times the capacitance of the kit's nominal rules on the block (76.6 against 29.4 pF), so they are not a corner of the same extraction. We scale the flow's own extraction by their spread about their own nominal instead. ``adjust_rc`` scales the extraction itself and not its last adjustment, so chained relative factors first gave 0.755 where 0.862 was meant (``flow`` bench, development runs).

Global density on the smaller die
   On the 493 µm die the flow's DRC found Activ at 34.5 % and Metal2 at 34.7 %, under the kit's 35 % minimum, although both were about 41 % inside the core. The 20 µm ring margin holds no cells, and the stock fill covers the core only. A hook after the fill stage now fills the four margin strips with the same metal rules and writes the stage's database again, because the hook runs after that write. A KLayout step adds the kit's Activ fill pattern (3.4 µm squares at 5 µm) to the margin of the final GDS, and ``make drc`` is told to leave both GDS files as they are, because the stock merge rule always runs again. Activ is now 38.6 % and Metal2 46 %, with no DRC marker (``flow`` bench, development run).

Flow bench on an earlier run
   The ``flow`` bench kept its finished run under ``build/flow`` and reused it when a digest of its inputs matched, so a run could be judged on results that an earlier run had made. It now runs ``flow/run.sh`` afresh in its own run folder every time, and ``make flow`` alone writes ``build/flow``.

Measurements and tools
----------------------

Lane targets and the missing model figure
   ``make lane-short`` ran its lane through (0 errors in 1031 bits) but left the old eye plot in ``doc/``, because ``signoff sim`` exits with 1 while ``lane_long``'s model-agreement row has no figure, and make stopped before the copy. ``make lane`` and ``make lane-short`` now copy the plot and then return ``signoff sim``'s status, so the target still fails while that row has no figure.

Buffer bench cell list
   A CI run of the sign-off failed because the ``buffer`` bench's cell list lacked ``offset_dac``, which the bench's sampler loads now instantiate, so ngspice stopped on an unknown subcircuit at every corner. The list now names every cell the bench instantiates.

Branch power window
   The lane's energy figure stopped at tt with "window 2e-09 to 6e-09 s lies outside the run", because the short branch run ended exactly at the end of its averaging window and the last time point fell a rounding error short of it. The run now goes 100 ps past the window.

Channel file digits
   A fresh Python environment failed the test that the committed channel netlists equal the generator's output, because a newer numpy printed a different last digit. The test now compares the numbers to 1e-6, and ``requirements.txt`` pins the package versions.

Eye threshold
   The first eye measurement found its decision level from the median of the samples. With ±level data the median sits on a rail, which shifted the fold and gave a width of 0.997 UI for an ideal eye of 1.0. It now uses the midpoint of the 2nd and 98th percentiles.

Transmitter source
   ngspice 45 rejects ``pwl file=``, so the transmitter writes its PWL points inline as continuation lines.

ngspice control sections
   ngspice has no CPU-time vector, so the decks read their own CPU time from /proc through ``shell``. Vectors made with ``let`` are lost when ``reset`` makes a new plot, so code loops keep their results in set variables. ``ac lin 2`` returns a single point, so two-point sweeps use ``ac lin 3``. A paused ``tran`` followed by a ``stop when`` earlier than the pause warns "breakpoint in the past", and an ``op`` in between clears the pause. The control language has no ``sgn``, a nested index on the left of ``let`` does not parse, and a node named like a control vector (``code``) shadows that vector while a transient plot is current.

Control logic and lane model
----------------------------

Acquisition's last fine code
   The fine code that frequency acquisition found reached the codes register one cycle after acquisition reported done, so a top-level training test saw the old code. Acquisition now stays active one more cycle.

Checker timing
   A 128-input population count and a 32-bit carry in the PRBS checker missed the 250 MHz period by up to 4.5 ns in a placement check. Adder trees with a stage a level and counters split into 8, 12 and 12 bits, whose upper parts are computed a cycle ahead, close it. The split relies on ``word_valid`` being high at most one cycle in two. ``checker`` is a SystemVerilog keyword, so no instance carries that name.

Pulse tail
   The board trace keeps 8.6 % of its DC response beyond 20 UI after the pulse's peak (``model/channel.py``, model), so a 24 UI window left a baseline error. The lane model sums 480 further UI of the pulse at one point a UI, within 0.2 mV of a closed-form sum.

Swapped proportional path in the model
   With the measured fractions swapped, the model's loop does not run away in frequency. A bang-bang loop of the wrong sign has a stable point half a UI from the eye's centre, so it holds the data samplers on the crossings, and 18 % (board) or 23 % (package) of the decisions are wrong (tt set, development run, model). The checker then never syncs.

Block simulations at ff_cold
   The buffer's DC sweep for the model's limiter found no operating point at ff_cold at zero input (rshunt, a 50 Ω source, gmin, Gear, KLU and more stepping all failed), while the front-end deck converges there. The buffer deck now starts from the front deck's operating point at code 8 by ``.nodeset`` on every node of the buffer, the samplers and the DACs, HBT thermal nodes included, and its figures at tt agree within 1.4e-13 V. Setting only the buffer's own nodes made the point fail at ss_hot, so every block's nodes are set. No ring deck found an operating point at ff_cold either (singular matrices in the detector and in ``bias_gen``, then NaN), and neither KLU nor a ``.nodeset`` from the front deck helped. A ring deck whose operating point failed was then run again from a 1 ns supply ramp with ``uic``, as the ``osc`` bench starts, and read from 6.5 ns on, once ``bias_gen`` had settled, and the block simulations cost 1196 CPU s at ff_cold against about 490 at tt (development runs). That start read the ring before it had heated ("Ring start at ff_cold").

Failed training voided the model bench
   The first planted fault in the proportional path stopped the trainings, and the bench then exited with an error, so signoff counted its rows as not measured, which is no catch. A loop that does not train now gives figures that fail their rows (an acquisition time at the 100 µs run limit and a jitter tolerance of 0), with a line saying why, and only a failed simulation ends the bench with an error.

Second training after done
   A logic test that trained the board trace and then the package route in one power-up saw the second training end at once, with the status still in bias settle and 3536 checker errors. The testbench's stop condition read the done flag left from the first training before the sequencer had cleared it. The testbench now waits, after each start, until the flags it stops on have dropped (at most 16 ``clk_ref`` cycles), and the test passes (development run, model).

Shared block simulations
   ``lane_long``, ``model`` and ``stress`` once shared one block simulation and one training a corner through ``build/cache``, keyed by a digest of chosen sources. A slip in a source outside the digest (most of ``measure/``) would have been judged on results made before it, and a bench's figures depended on which bench had started first. The cache is gone. ``model`` and ``lane_long`` are one script that makes its own block simulations and training, side by side in worker processes, and ``stress`` judges fixed codes that stress the devices most and needs no training.

Checker counts after a clear
   Once the checker went to half words, four logic-bench cases (PRBS31, best code after a closed eye, lock retry, errors in the pipeline) found 12 to 36 checker errors after done. The clear was applied on ``clk_ref`` alone, while the handshake copy of the counts trails the words by about ten ``clk_ref`` cycles, so the errors of the last failing scan point landed after the testbench's clear. The clear now travels to ``clk_250`` and restarts the running counts there, every copy carries the clear's epoch, and ``clk_ref`` leaves out copies of the old epoch (``logic`` bench, development run).

Front-end operating points
   The model's front-end decks took 146 to 150 CPU s at tt. Every AC sweep solves its operating point from scratch, whatever the sweep before it left, and the four samplers' latches sit on their metastable points, so dynamic gmin stepping took about 1500 Newton iterations (6.4 s) a code at tt against 0.9 s for the sweep itself. The decks now allow gmin steps of up to 1000 (``gminfactor=1000``), which cuts the iterations 2.8 to 8 times at tt and ff_cold and leaves them about equal at ss_hot, with the responses within 7e-7. The bias figures are read from the operating point that the code-8 sweep keeps, not from an extra ``op`` (model block simulations, development runs).

Ring start at ff_cold
   No ring deck has an operating point at ff_cold, because ``alexander_pd`` has no DC solution that ngspice reaches at −40 °C (the same deck without it converges in 840 iterations). The supply ramp that stood in read the ring at 6.5 to 8 ns, before its HBTs had heated up (a thermal time constant of about 5 ns), so the ff_cold table came out 0.16 % (slowest code) to 0.79 % (fastest) fast against a ring run for 15 to 36 ns, while tt and ss_hot start from their operating points. The ring decks now start from ngspice's transient operating point (20 ns in steps of up to 200 ps from zero), which lands within 0.03 to 0.1 % of the heated ring at a third of the cost, and the ramp stays as the last resort. The 8 GHz code at ff_cold moved from (0, 5, 22) to (0, 5, 26) (model block simulations, development runs).

Loop latency fit
   The loop latency's fit of the proportional step crosses two lines of ring edges whose slopes differ by only 0.3 to 0.6 %, so a drift of a few hundredths of a percent moves it by tens of picoseconds. At tt it gives 6.78 UI from the operating point, 6.24 UI from a 6.5 ns ramp and 6.97 UI from a 25 ns ramp, so the figure is uncertain by about ±0.5 UI whatever the start (model block simulations, development runs).

Settled bit at ff_cold
   On the trained codes the lane at ff_cold compared every bit without an error, but the bench printed the CDR as settled at bit 523, over the 200-bit preamble. The ring's phase had come within 0.01 UI of its lock point by bit 100. After that the bang-bang dither, with a proportional step of ±0.88 % and a loop latency of 6 UI at ff_cold, carried single edges up to 0.12 UI off. The old figure took the last single edge outside 0.1 UI, so it read the dither as settling. The settled bit now takes the phase averaged over 16 ring edges (32 UI), which gives 0, 67 and 65 at tt, ss_hot and ff_cold, and the last single-edge excursion is printed beside it (development runs, schematic).


Ring drift after training
   After done only the fine code moved, and fine 0 to 63 with the proportional step covers about ±3 % around the trained point, while the ring at fixed codes runs 10.38 % fast at −40 °C and 11.42 % slow at 105 °C against 27 °C (model block simulations at tt, the 8 GHz code (0, 21, 37) with bias_gen, the osc DAC and the lane's clock loads, schematic). A logic-bench case that trained the board trace at 27 °C and then ramped the die to 105 °C and down to −40 °C at 1 °C a microsecond counted 589216 checker errors, and the ring ended 8.65 % off 8 GHz (``temperature_drift`` on the logic before this change, development run, model). The integral path now moves the band when the fine code passes 56 or 7 (``ring_track``), acquisition takes range 1 wherever its bottom band is slow enough, and a profile start acquires the ring again. The model takes the ring's table at −40 and 105 °C from its own DAC sweeps and ring runs there.

Band worth in fine codes
   A hop must move the fine code by what a band is worth, which the ``osc`` tables put at 16 to 36 fine codes: the DAC's band step runs from 1.33 % of its current on the fast process at 105 °C to 1.71 % on the slow process at −40 °C, and its fine span from 4.36 % to 3.17 % (osc development runs at the three corners and at the same processes at the other end of the temperature range, schematic). A fixed worth of 26 leaves up to 0.59 % of frequency error on a hop near 8 GHz, against a proportional step of 0.53 to 0.88 %. With the worth learned after each hop, the runs from 105 to −40 °C still lost bits on their first hop, 1364 on the typical process and 575 on the slow one (``model`` bench, development runs, model), 623 and 820 in debug runs of the same logic on the same models. Faster integral steps for 64 cycles after a hop cut that to 12 and 12, and steps on every net sample instead of every second one overshot by 10 codes and still lost 12. A probe at lock that learns the worth before the die moves cleared the typical process, but the slow one then lost 23 bits on its first hop, the carry into band 16, which landed 10 codes off. Bit 4's excess over the bits below it is 0 on the slow process at 105 °C but 9 to 14 codes elsewhere, and with no excess there the same run lost no bit. The carry into band 16 now takes 4 codes more, against 6 for the carries into bands 8 and 24. The ``model`` bench's run from 105 to −40 °C on the slow process then still lost 32 bits on its own seed, while the debug run lost none, and its later hops landed 4 to 6 codes below where the loop settled: at 1 °C a microsecond the die moved 2 °C during the 256 cycles before each read, about 7 fine codes there, so every estimate came out short. The read now comes 128 cycles after a hop and the ramps run at 0.5 °C a microsecond, still a thousand times faster than a die heats.

Probe that never ended
   The first probe hopped back only from the upper half of the fine codes after a hop down, so on the slow process, where the loop had settled below 32, it never hopped back, never ended, and the training timed out in the lock step. The hop back now goes the other way from the first hop whatever the fine code, and the hop points rest while the probe runs.

Drift tables at ff and 27 °C
   The ring deck at the fast corner's process and supplies stopped on a time step too small at 27 and 30 °C from every start (operating point, transient operating point, supply ramp), while it runs at 20, −40 and 105 °C. The model's tables are now simulated at both ends of the temperature range and at the corner's own temperature, with straight lines between them. In the first runs the DAC sweep and the ring run at one temperature each wrote that temperature's header while the other's ngspice read it, so one of them found no ``rppd`` model; the headers are now written before any run starts.

Drift runs of a loop that does not train
   The CI run of the tracking change failed on the planted proportional-path fault: with the fault no training ends in done, and the drift runs' figures then raised an error, so the ``model`` bench exited with 1 and the jitter row was not measured instead of failing, as "Failed training voided the model bench" had already ruled out. A drift run that does not train now counts every bit of its ramp as lost, with no bit checked and the lane unlocked, so its rows fail on figures and the bench goes on.

Closed eyes in the logic bench
   The tt parameter set was written again for the drift tables, and its front-end and buffer responses came out different from the earlier set's (the earlier set's run was not kept, so the cause was not traced). On the new set no CTLE code closes the board eye: code 0, the worst, errs on 0.35 % of its decisions against the 1 % that the closed-eye cases asked for, so two cases failed before they ran. Those cases now also give their closed codes an empty pass window, so every decision on them fails.

Range at a supply end
   Acquisition took range 1 whenever its bottom band at fine 32 ran at or below 8 GHz, which kept each process's 8 GHz code in one range from −40 to 105 °C at the corner's own supplies. At tt with both supplies 5 % low and the die at 105 °C that code ran at 7.977 GHz, so a lane trained there took range 1 at its bottom band, and as the die cooled tracking ran out of codes at range 1, band 0, fine 0: 1300368 checker errors, and the ring 18.61 % fast at −40 °C (``model`` bench at tt, development run, model, with ring tables from schematic runs at those supplies). Range 0 would not have served either, since its top, band 31 at fine 63, also ran at 7.977 GHz there. No threshold on range 1's bottom band can mend it: the slow process at −40 °C with both supplies 5 % high runs that code at 7.978 GHz too, and it needs range 1, because it only slows as it warms (ring runs with bias_gen, the osc DAC and the lane's clock loads at both supply ends, development runs, schematic). How far range 0's top runs above range 1's bottom tells the two apart, 10.6 % on the slow die at −40 °C and 0.0 % on the typical die at 105 °C (the same ring runs), because range 1's extra tail units lift the ring less on a cold die. Acquisition now also counts range 0's top and takes range 1 when its bottom runs at most 7.6 GHz, or at most 8.2 GHz on a die whose range 0 top runs at least 17/16 of it. The input line's mirror is 1:3.045 instead of 1:3, which lifts range 0's top by 1.5 % to 8.096 GHz at tt, 105 °C and low supplies, and range 1 keeps its place with 4.8 switched units instead of 5. A first mirror of 1:3.07 lifted range 0's top by 2.3 %, but its bottom by 3.3 %, to 7.186 GHz at ff_cold with the lane's clock loads, too near the 7.2 GHz row (ring runs, development runs, schematic). With 1:3.045 range 0's bottom rose 2.2 %, to 7.125 GHz at ff_cold, which bounds the lift (osc bench, development runs, schematic). The model's tables at other temperatures and supplies are now pinned to the ring at both ranges' anchors as well as at the 8 GHz code, because the DAC's currents alone do not show how the ranges move apart. With the change every drift run at both supply ends met its rows at all three corners (``model`` bench, development runs, model).

Acquisition test midway between two bands
   A new ``freq_acq`` module test put range 1's bottom band at 6 % under the target and expected the band whose fine code 32 lies nearest the target, band 3. The target lay midway between bands 2 and 3 (1.24 % and 1.23 % off at fine 32), acquisition kept band 2 at fine 45, within 0.21 % of the target as the other tests ask, and the test failed on the band (module test, development run). The test's expectation, not acquisition, was wrong there: the nearer band is picked from counts that differ by a fraction of one. The test now puts range 1's bottom 5.5 % under the target, where band 2 is clearly the nearer.

Crossed corners
---------------

Osc bench at three crossings on the changed ring
   After the input line's mirror went to 1:3.045 and the fast range to 4.8 units, ``make crossings`` with only the ``osc`` and ``osc_quadrature`` benches stopped ``osc`` at three crossings that the earlier ring had passed: ngspice's time step fell too small in a dummy load of the I clock buffer (``xidummy1n``) at 10.1 ns at tt_cold and at 16.2 ns at ff_hot_high, and at ff_passive_slow the bench stopped with the ring still moving by 0.137 % over 3 periods at 10.60 ns. The same three crossings on a worktree of the earlier ring ran through (development runs, schematic). The cause was not traced in this session, so no fix is built, and the case stands on the pending list (``crossing_osc_stops``). The locked corners and the other seven crossings meet the ``osc`` rows.

Word clock at ss_cold
   At ss, −40 °C and 1.14 V the word clock ``ck250`` ran at 200 MHz, and the ``deser`` bench found no alignment. The Johnson counter in ``div_chain`` misses one write of flip-flop a in every count. ``count_b`` falls 0.44 ns after ``ck1_local`` falls, and ``next_a`` reaches mid-rail 0.17 ns later through the NOR's series PMOS and the capacitors that slow its inputs. The 0.39 ns left before the master closes is too short for the 0.15/0.3 µm input gate to overwrite the master past its keeper, while writes that get 0.42 ns succeed. At 1.26 V, with the corner otherwise the same, the branch has no error in 256 bits (crossings run and a rerun with the counter's nodes saved, schematic). Two mends were tried: input transmission gates of twice the width, and master keepers 2 µm long in place of 1 µm. Each brought the word clock back to 4.00 ns periods at ss_cold. The keepers were kept, because they add no charge to the master node. The bench then still found 68 of 256 bits wrong there (``deser``, development runs, schematic; see "Word read at ss_cold").

Word clock start at tt_cold
   At tt and −40 °C ``ck250`` first rose 2.61 ns after the reset was released, 0.11 ns later than the ``deser`` bench's fixed stop allows, so the bench decided 15 words and stopped. The chain divides correctly from then on, and the 240 bits decided have no error (crossings run, schematic). The stop now allows 3 ns, and the bench decides all 256 bits there without an error (development run, schematic).

Deserialiser step at ff and 105 °C
   At ff and 105 °C, at either supply end, the ``deser`` bench stopped 0.97 ns into the supply ramp with "timestep too small" in ``el_latch``'s ``xql12``, a VBIC thermal node, at its 8 ps step limit. At 4 ps the same deck decides 256 bits with no error (724 CPU s at ff_hot_low, 709 at ff_hot_high, development runs, schematic), so the stop is numerical. A 4 ps limit everywhere would cost about 1.5 times the CPU of the 8 ps runs at the locked corners, so we keep 8 ps and take a run that stops with "timestep too small" once more at 4 ps. The first log stays beside the retry's, the bench prints the step as ``max_step_ps``, and a second stop fails the bench. Both ff_hot corners now take the retry and have no error in 256 bits (584 to 608 CPU s, development runs, schematic). At tt, ss_hot and ff_cold no retry is taken. A run that goes through at 4 ps does not prove that the NaN cannot return there.

Word read at ss_cold
   With the word clock back at 250 MHz, the ``deser`` bench still found 68 of 256 bits wrong at ss, −40 °C and 1.14 V / 2.375 V, spread over every output. We reran the deck with the branch's nodes saved and checked every stage at its own clock edge. The converters follow the CML streams, the shift registers pass every bit on, and the word register loads the right bits, with no wrong bit anywhere. The branch was right and the bench read the word too early. It decided ``q0`` to ``q15`` 0.5 ns after each rising ``ck250`` edge, and at this corner the outputs cross mid-rail up to 0.537 ns after that edge, because the word register's slave passes a rising level slowly through its 0.3 µm gate at 1.14 V and −40 °C, and ``xbufword`` adds its own delay. Read at 0.6 ns or later, the same run has no error (development run, schematic).

   The logic takes ``data_250`` on ``clk_250`` with at most 1.6 ns and at least 0.1 ns of input delay (the control logic's timing constraints), so the bench now reads each word 1.6 ns after its edge, and a bit that has already moved 0.1 ns after the next edge also counts as wrong. The bench prints the latest output crossing after an edge as ``word_settle_ns``. The run is 3.6 ns longer, to take the sixteenth word's hold read. The circuit is unchanged. Note that ss_hot settles within 5 ps of the old read instant (development runs, schematic).

   .. list-table::
      :header-rows: 1

      * - corner
        - errors in bits
        - word_settle_ns
        - max_step_ps
        - CPU s
      * - tt
        - 0 in 256
        - 0.356
        - 8
        - 420.5
      * - ss_hot
        - 0 in 256
        - 0.495
        - 8
        - 367.6
      * - ff_cold
        - 0 in 256
        - 0.252
        - 8
        - 458.4
      * - ss_cold
        - 0 in 256
        - 0.538
        - 8
        - 511
      * - ss_cold_high
        - 0 in 256
        - 0.397
        - 8
        - 428.4
      * - tt_cold
        - 0 in 256
        - 0.365
        - 8
        - 414.9
      * - ff_hot_low
        - 0 in 256
        - 0.298
        - 4
        - 608
      * - ff_hot_high
        - 0 in 256
        - 0.25
        - 4
        - 584.4

Osc bench check after a band step
   At ff_hot_low, ff_hot_high, tt_cold and both split-supply corners at tt, the ``osc`` bench stopped on its own settling test in its second check. There the check moves the band down by one and the fine code up, and the ring's frequency jumps by 3 to 10 % and is still settling when the 1.4 ns segment ends. Where the check keeps the band, the ring settles within about 1 ns. The ring covers the range at every one of these corners, with samples from 5.2 to 17.8 GHz (the runs' raw files, schematic).

Osc bench checks that look until settled
   At ff_hot_low, ff_hot_high, tt_cold, tt_vdd_low_vcc_high and tt_vdd_high_vcc_low the ``osc`` bench stopped on its settling test in the second check, which steps the band down by one and the fine code up (16 to 15 and 26 to 41 at ff_hot_low). The ring undershoots by 12 % there and was still moving by 1.1 % in two periods at the end of the fixed 1.4 ns segment. A first attempt gave a check the start-up's look interval, and its transient stopped at tt with "&ready: no such variable". The look command keeps a list of settled segments and found only the start-up on it, because the fixed-length samples never record their ends, so it wrote no answer and the deck read a variable that no file had set.
   The look command now takes the end of a looked-at segment from its list and the end of a sample from its fixed time. Each check is looked at after its old fixed time (2.1 and 1.4 ns) and then every 0.25 ns, nine times in all, with the start-up's test (0.1 % between the frequency at the look and one interval before). A look that fails or writes no answer leaves the deck's ``settled`` at -1, and the run quits there with exit 1 and the look's own message. At ss_hot and ff_cold both checks end at their first look and every figure is unchanged. At tt the second check ends 0.25 ns later, which moves the 8 GHz code's frequency from 7.9961 to 7.9979 GHz. At the five crossings the second check settles after 1.90 to 2.15 ns and every row is met (``osc``, development runs, schematic).

Bias bench ramp at ss_passive_fast
   With ss devices, bcs passives, 105 °C and low supplies, the ``bias`` bench's 1 µs ramp transient stopped at 0.49 ns in its fast-start copy of ``bias_gen``, whose supplies ramp in 1 ns inside the slow transient under the trapezoidal rule. Both transients now take Gear integration. The slow start then settles in 0.90 µs and the fast start in 5.73 ns there, and ``startup_ok`` and ``fast_start_ok`` are 1 at tt, ss_hot and ff_cold (``bias``, development runs, schematic).

Simulator path after in-process block simulations
   In the CI run the planted proportional-path fault voided the ``model`` bench instead of failing its jitter row. With the fault the bench ran its own block simulations, because no other bench shared its netlist, and ``model_blocks`` put ``benches/`` at the head of ``sys.path``. cocotb's runner hands the caller's ``sys.path`` to the simulator as ``PYTHONPATH``, so the training's ``import model.lane`` found ``benches/model.py`` and the simulation left no results. The runner now works with the project's root at the head of the path, and a training after in-process block simulations runs (development run).

Model bench named like the model package
   The CI run of the commit that made the ``model`` bench one script failed in the pytest suite: the cocotb tests of ``prbs_check`` and ``rx_ctrl`` stopped on ``No module named 'model.transmitter'; 'model' is not a package``. Earlier tests in the same process had put ``benches/`` at the head of ``sys.path``, which cocotb's runner hands to Icarus as ``PYTHONPATH``, and there ``benches/model.py`` shadowed the ``model`` package. The script is now ``benches/model_bench.py``, so no file of the project bears a package's name, and the suite passes its 633 tests (pytest on this checkout).

Data during the lane's power-up
   The lane's data reached the board's pad at 9.5 ns, while the lane was still settling. Power-up runs of the lane with an idle input to 30 ns on the tt codes (ff_cold on its own) show the supply current at ss_hot 6.7 % under its final 64.1 mA at 9.5 ns, 1.1 % under at 12.5 ns and 0.3 % under at 15 ns, with the bias generator's own outputs settled by 6 to 9.5 ns and the offset DACs' bias nodes last (16 to 25 ns to within 2 mV); at tt the free-running ring was 0.19 % fast at 9.5 ns and 0.03 % at 12.5 ns, and at ff_cold the current had settled by 4 ns (development runs, schematic). The data now leave the transmitter at 12 ns, which adds 64 UI to each lane run. The offset DACs' slow start stays on the pending list.

Base-collector bias on the codes that stress most
   Once the ``stress`` bench stopped training and judged the codes that stress most (CTLE 15 at both ends of the ring's range), buffer stage 2's input pair (``xlane.xbuf.xcore.xq21`` and ``xq22``) was forward biased by 0.366617 V at tt, 0.328145 V at ss_hot and 0.399122 V at ff_cold against the 0.3 V row, where it read 0.286 V on the trained CTLE code 8 at ff_cold (``stress`` in the clean-clone CI runs of the earlier ring, extracted buffer core; 0.361896, 0.327902 and 0.394264 V in the run described in the README). Both code sets put the worst device in stage 2's input pair, so the highest boost is the likely cause, but the swing there was not read out of the runs. No fix is built yet: a stage-2 load or network that holds the junction at 0.3 V at CTLE 15 is needed, and the row stands on the pending list.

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

Phase detector follower sinks
   The level-shift followers in ``alexander_pd`` were sunk by lv NMOS whose drains sat one VBE below high-level outputs, 1.76 V at tt and 1.83 V at ff_cold in the ``phase_detector`` bench. Each sink is now an lv mirror under an npn cascode whose base hangs on an npn diode stacked over the mirror's lv diode, so the lv drains sit near 0.5 V. The largest lv voltage in the detector is now 0.96 V, on the XOR and OR tails at ss_hot.

Base-collector forward bias in the detector
   The detector's swings were meant to be 0.275 V but came out at 0.31 to 0.33 V, because the tails sat 0.3 to 0.45 V above the mirror diode and carried 7 to 12% more than their unit count. With latch glitches at each clock edge and sampler overshoot above vcc, the OR and ``el_latch`` input pairs reached 0.385 V of forward bias at tt. Every stage now swings about 0.2 V, by shorter loads and fewer tail units, and the worst is 0.284 V at ff_cold.

Detector bench start-up
   The ``phase_detector`` bench's operating point needed about 2400 iterations of dynamic gmin stepping and failed at ff_cold, so the bench ramps its supplies from zero with ``uic``. Its lv mirror gate lines, which took about 4 ns to charge from 100 µA alone, get a short extra current during the ramp. The bench takes its references from the bandgap voltage over an rppd like ``bias_gen``'s R1, because ``bias_gen`` more than doubled its CPU time.

Clocking
--------

Quadrature under mismatch
   The first ring (110 Ω loads, small swing, Nx=1 devices) gave σ 4.8° of I/Q error. A large-swing ring (215 Ω, about 0.3 V) with four parallel Nx=1 instances per transistor brought it to about 1.5°, because only parallel instances average the kit's per-instance area spread.

Frequency spread over corners
   In the small-swing ring the frequency followed 1/Vt, so ff_cold ran about 1.8 times faster than ss_hot at the same code. The large-swing ring plus a switched cap_cmim range bit now covers 7.2 to 8.8 GHz at every corner.

DAC drift and steps
   The DAC mirrors sat in weak inversion with unequal drain voltages, so the band current moved ±17% over corners. L = 4 µm cut this to ±12%. The narrow devices of bits 0 to 2 carried about 20% too little current and made 3.4 to 3.9% steps at band 15 to 16, and they were widened.

Frequency drift after the initial condition
   The ring's frequency creeps down by about 0.3% over the first nanoseconds after its initial condition is released, and by up to 2% at the highest band currents, because the bias settles. The band table reads a little high at the top bands for this reason. The 8 GHz codes come from a ten-period run that rescales the table before a fine search.

Floating range switches
   One mismatch sample failed to converge because the range-switch nodes floated when off. Each has a 50 kΩ rhigh keeper to ground.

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

Lane
----

No operating point for the whole lane
   ngspice finds no DC operating point for ``spice/lane.sp``: direct iteration, gmin stepping, source stepping and the transient operating point all fail, with or without ``.nodeset`` values taken from the blocks' own operating points. The npn13G2 model reports a NaN from its self-heating node in the first iterations. Each group of blocks converges on its own (front end, clocking, samplers, and the back end with Gear integration), and so does a single sampler, but a sampler with its ``offset_dac`` and static clocks needs the transient operating point (``optran 0 0 0 10p 20n 0``). The lane bench therefore powers up from zero with ramped supplies (``uic``, Gear, ``itl4=100``), as the deserialiser bench does.

Ring latched at power-up
   In that power-up (tt, ideal bias sources in place of ``bias_gen``) the ring settles into a latched state with both stages held (about ±0.245 V) and stays there past 40 ns. The latch tails come up at once, but the input tails follow the ``osc_dac`` band current, and the DAC's long mirrors (L = 4 µm, 160 µm wide) take far longer than the run to settle from 100 µA. A 300 ns power-up of the clocking blocks alone (ring, ``osc_dac``, ``clk_buf`` and ``prop_path`` with ideal 100 µA references, tt, development run) shows the band current arriving and the ring starting between 80 and 100 ns, far into a lane run. The ``osc`` and ``osc_quadrature`` benches start the ring from an initial condition with every supply already up, so they never saw this. A fix must make the input tails win over the latches from the first nanoseconds, for example a minimum tail current that does not wait for the DAC.

Lane cost
   The lane at tt, with ideal 100 µA bias sources in place of ``bias_gen`` in a development run, took 1745 CPU s for 44 ns (708 UI), with the ring latched. A run of 1480 bits after the power-up would take over 80 CPU minutes, beyond the bench's 60 minutes, so the lane needs a shorter power-up and a cheaper time step before it can carry the locked rows.

Eye alignment window
   The eye measurement aligns the sent bits against the folded record, so the sent sequence must cover every folded unit interval. A record that ran past the end of the transmitter's bits, or began more UIs after the first bit than the sequence had spare, failed to align (237 of 466 decisions agreed, a chance level) while the eye itself was open (489 mV, 0.88 UI without the bits). The lane bench must fold only the span that the transmitter drove.

Follower stress in the level converter
   With its collector on vcc, the second emitter follower of ``level_conv`` would have seen about 1.9 V collector-emitter. Its collector now sits on a diode one VBE below vcc.

Deserialiser branch
   ``deser_branch`` alone with static clocks fails gmin and source stepping. The bench starts from zero with ramped supplies instead. Lumped npn copies as clock loads, with an ideal or a resistor tail, stopped the run at the end of the ramp with "timestep too small", so they were replaced by real ``demux_1to2`` instances. The branch transient did not finish within 40 CPU minutes, so the ``deser`` rows have no figure yet.

Measurements and tools
----------------------

Eye threshold
   The first eye measurement found its decision level from the median of the samples. With ±level data the median sits on a rail, which shifted the fold and gave a width of 0.997 UI for an ideal eye of 1.0. It now uses the midpoint of the 2nd and 98th percentiles.

Transmitter source
   ngspice 45 rejects ``pwl file=``, so the transmitter writes its PWL points inline as continuation lines.

ngspice control sections
   ngspice has no CPU-time vector, so the decks read their own CPU time from /proc through ``shell``. Vectors made with ``let`` are lost when ``reset`` makes a new plot, so code loops keep their results in set variables. ``ac lin 2`` returns a single point, so two-point sweeps use ``ac lin 3``.

* band and fine tail-current DAC for the ring, through npn cascodes
.subckt osc_dac iin ilat b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibias icas vdd vss

* The band current is geometric, about 1.85 % a code, from a chain of mirrors that
* each multiply by one or two bits. The latch line comes out of an identical chain
* with every bit off, so the input-to-latch ratio at code 0 (1.12) holds over
* corners and both lines rise together at power-up.
* Units are short (l = 0.3 um) and run dense, so the chain follows bias_gen
* within about 1.5 ns at power-up and a band change within 1.5 ns. Each node
* first slews through its threshold on the current it gets, so the reference
* and the second and third diodes are kept small.
* Drain voltages differ between stages, so the chain's absolute gain moves
* about 25 % over corners, while its ratios and the latch ratio do not.

xmn0 ibias ibias vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=123

* bits 0 and 1 add to one mirror, weights as measured, not as drawn
* Switches are 2 um wide, because 1 um ones dropped enough at these currents
* to pull bit 4 below the sum of the lower bits at ss_hot.
xma p1 ibias vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=87
xma0 sa0 ibias vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=2
xsa0 p1 b0 sa0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xma1 sa1 ibias vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=4
xsa1 p1 b1 sa1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp1 p1 p1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=45

* bit 2, times 1.076
xmb n2 p1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=46
xmb2 sb2 p1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=4
xsb2 n2 b2b sb2 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xib2p b2b b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xib2n b2b b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn2 n2 n2 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=35

* bit 3, times 1.16
xmc p3 n2 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=84
xmc3 sc3 n2 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=15
xsc3 p3 b3 sc3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp3 p3 p3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=70

* bit 4, times 1.37 as drawn, 1.34 at ss_hot
xmd n4 p3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=92
xmd4 sd4 p3 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=34
xsd4 n4 b4b sd4 vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xib4p b4b b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xib4n b4b b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmn4 n4 n4 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=35

* band output
xmo lin n4 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=25

* fine, 4 % of the band current over 63 codes
* Each unit steers between the line and a dump held at the line's voltage, and a
* half-size dummy cancels the switch's gate charge on the line. A plain on-off
* switch kicked the ring by about 2 % for half a nanosecond at every fine step.
xmfr pf n4 vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=1
xmpf pf pf vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=2
xmpfo nf pf vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=2
xmnf nf nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=75
xmf0 sf0 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=1
xsf0 lin f0 sf0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg0 ldump f0b sf0 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf0 lin f0b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif0p f0b f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif0n f0b f0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmf1 sf1 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=2
xsf1 lin f1 sf1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg1 ldump f1b sf1 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf1 lin f1b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif1p f1b f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif1n f1b f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmf2 sf2 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=4
xsf2 lin f2 sf2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg2 ldump f2b sf2 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf2 lin f2b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif2p f2b f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif2n f2b f2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmf3 sf3 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=8
xsf3 lin f3 sf3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg3 ldump f3b sf3 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf3 lin f3b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif3p f3b f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif3n f3b f3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmf4 sf4 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=16
xsf4 lin f4 sf4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg4 ldump f4b sf4 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf4 lin f4b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif4p f4b f4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif4n f4b f4 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xmf5 sf5 nf vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=32
xsf5 lin f5 sf5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xsg5 ldump f5b sf5 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u
xdf5 lin f5b lin vss sg13_lv_nmos w=0.15u l=0.13u ad=0.05p as=0.05p pd=0.98u ps=0.98u
xif5p f5b f5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xif5n f5b f5 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.1p as=0.1p pd=1.28u ps=1.28u

* latch line, the same chain with every bit off, 20/25 of the band output
xmad p1d ibias vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=87
xmp1d p1d p1d vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=45
xmbd n2d p1d vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=46
xmn2d n2d n2d vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=35
xmcd p3d n2d vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=84
xmp3d p3d p3d vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=70
xmdd n4d p3d vdd vdd sg13_lv_pmos w=0.3u l=0.3u ad=0.1p as=0.1p pd=1.28u ps=1.28u m=92
xmn4d n4d n4d vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=35
xmol llat n4d vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.05p as=0.05p pd=0.98u ps=0.98u m=20

* cascodes, base one VBE and 0.3 V up, so every lv drain stays near 0.3 V
* The low base keeps the input cascode out of saturation at the top code at
* ss_hot, where the ring's turnaround pulls its collector furthest down.
* The dump returns to vdd, which keeps its cascode under 1 V collector-emitter.
xqcin iin icas lin vss npn13G2 Nx=1
xqclat ilat icas llat vss npn13G2 Nx=1
xqcd vdd icas ldump vss npn13G2 Nx=1
xqs icas icas vse vss npn13G2 Nx=1
xrc vse vss vss rppd w=1u l=11.4u
.ends osc_dac

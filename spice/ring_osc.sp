* two-stage latch-type CML ring, quadrature outputs
.subckt ring_osc ip in qp qn iin ilat upp upn iprop range vcc vss

* The frequency follows the ratio of input to latch tail current. Both tails come
* through the same DAC chain, and the input tail is at least 1.12 times the latch
* tail at every code, so the ring runs as soon as the DAC does.

* Loads are 240 ohm, four 960 ohm segments each because the kit spreads every
* rppd instance by 1.5 % whatever its size. With 1.7 to 3.7 mA a stage the
* swing at speed stays between 0.17 and 0.27 V over corners, which is also the
* largest base-collector forward bias of any switching device.
* 75 ohm drops each stage 0.1 to 0.35 V below vcc, so clk_buf's input pair,
* whose collectors sit 0.4 V below vcc, never sees its bases above them by 0.3 V.

* The kit draws one area per npn13G2 instance whatever its Nx, so every
* switching transistor is eight Nx=1 devices in parallel to average it.

* stage I, driven by Q crossed
xrcm1 vcc top1 vss rppd w=8u l=2.18u
xrli0 top1 in vss rppd w=2u l=7.26u
xrli1 top1 in vss rppd w=2u l=7.26u
xrli2 top1 in vss rppd w=2u l=7.26u
xrli3 top1 in vss rppd w=2u l=7.26u
xrlic in vss cap_cmim w=3.3u l=3.3u
xrlp0 top1 ip vss rppd w=2u l=7.26u
xrlp1 top1 ip vss rppd w=2u l=7.26u
xrlp2 top1 ip vss rppd w=2u l=7.26u
xrlp3 top1 ip vss rppd w=2u l=7.26u
xrlpc ip vss cap_cmim w=3.3u l=3.3u
xq1_0 in qn tin1 vss npn13G2 Nx=1
xq1_1 in qn tin1 vss npn13G2 Nx=1
xq1_2 in qn tin1 vss npn13G2 Nx=1
xq1_3 in qn tin1 vss npn13G2 Nx=1
xq1_4 in qn tin1 vss npn13G2 Nx=1
xq1_5 in qn tin1 vss npn13G2 Nx=1
xq1_6 in qn tin1 vss npn13G2 Nx=1
xq1_7 in qn tin1 vss npn13G2 Nx=1
xq2_0 ip qp tin1 vss npn13G2 Nx=1
xq2_1 ip qp tin1 vss npn13G2 Nx=1
xq2_2 ip qp tin1 vss npn13G2 Nx=1
xq2_3 ip qp tin1 vss npn13G2 Nx=1
xq2_4 ip qp tin1 vss npn13G2 Nx=1
xq2_5 ip qp tin1 vss npn13G2 Nx=1
xq2_6 ip qp tin1 vss npn13G2 Nx=1
xq2_7 ip qp tin1 vss npn13G2 Nx=1
xq3_0 in ip tlat1 vss npn13G2 Nx=1
xq3_1 in ip tlat1 vss npn13G2 Nx=1
xq3_2 in ip tlat1 vss npn13G2 Nx=1
xq3_3 in ip tlat1 vss npn13G2 Nx=1
xq3_4 in ip tlat1 vss npn13G2 Nx=1
xq3_5 in ip tlat1 vss npn13G2 Nx=1
xq3_6 in ip tlat1 vss npn13G2 Nx=1
xq3_7 in ip tlat1 vss npn13G2 Nx=1
xq4_0 ip in tlat1 vss npn13G2 Nx=1
xq4_1 ip in tlat1 vss npn13G2 Nx=1
xq4_2 ip in tlat1 vss npn13G2 Nx=1
xq4_3 ip in tlat1 vss npn13G2 Nx=1
xq4_4 ip in tlat1 vss npn13G2 Nx=1
xq4_5 ip in tlat1 vss npn13G2 Nx=1
xq4_6 ip in tlat1 vss npn13G2 Nx=1
xq4_7 ip in tlat1 vss npn13G2 Nx=1

* stage Q, driven by I
xrcm2 vcc top2 vss rppd w=8u l=2.18u
xrqn0 top2 qn vss rppd w=2u l=7.26u
xrqn1 top2 qn vss rppd w=2u l=7.26u
xrqn2 top2 qn vss rppd w=2u l=7.26u
xrqn3 top2 qn vss rppd w=2u l=7.26u
xrqnc qn vss cap_cmim w=3.3u l=3.3u
xrqp0 top2 qp vss rppd w=2u l=7.26u
xrqp1 top2 qp vss rppd w=2u l=7.26u
xrqp2 top2 qp vss rppd w=2u l=7.26u
xrqp3 top2 qp vss rppd w=2u l=7.26u
xrqpc qp vss cap_cmim w=3.3u l=3.3u
xq5_0 qn ip tin2 vss npn13G2 Nx=1
xq5_1 qn ip tin2 vss npn13G2 Nx=1
xq5_2 qn ip tin2 vss npn13G2 Nx=1
xq5_3 qn ip tin2 vss npn13G2 Nx=1
xq5_4 qn ip tin2 vss npn13G2 Nx=1
xq5_5 qn ip tin2 vss npn13G2 Nx=1
xq5_6 qn ip tin2 vss npn13G2 Nx=1
xq5_7 qn ip tin2 vss npn13G2 Nx=1
xq6_0 qp in tin2 vss npn13G2 Nx=1
xq6_1 qp in tin2 vss npn13G2 Nx=1
xq6_2 qp in tin2 vss npn13G2 Nx=1
xq6_3 qp in tin2 vss npn13G2 Nx=1
xq6_4 qp in tin2 vss npn13G2 Nx=1
xq6_5 qp in tin2 vss npn13G2 Nx=1
xq6_6 qp in tin2 vss npn13G2 Nx=1
xq6_7 qp in tin2 vss npn13G2 Nx=1
xq7_0 qn qp tlat2 vss npn13G2 Nx=1
xq7_1 qn qp tlat2 vss npn13G2 Nx=1
xq7_2 qn qp tlat2 vss npn13G2 Nx=1
xq7_3 qn qp tlat2 vss npn13G2 Nx=1
xq7_4 qn qp tlat2 vss npn13G2 Nx=1
xq7_5 qn qp tlat2 vss npn13G2 Nx=1
xq7_6 qn qp tlat2 vss npn13G2 Nx=1
xq7_7 qn qp tlat2 vss npn13G2 Nx=1
xq8_0 qp qn tlat2 vss npn13G2 Nx=1
xq8_1 qp qn tlat2 vss npn13G2 Nx=1
xq8_2 qp qn tlat2 vss npn13G2 Nx=1
xq8_3 qp qn tlat2 vss npn13G2 Nx=1
xq8_4 qp qn tlat2 vss npn13G2 Nx=1
xq8_5 qp qn tlat2 vss npn13G2 Nx=1
xq8_6 qp qn tlat2 vss npn13G2 Nx=1
xq8_7 qp qn tlat2 vss npn13G2 Nx=1

* tails, eight units of Nx=1 over 1.1 kohm each, twice the reference current
* Their matching sets most of the I/Q error, so each unit has its own resistor.
xti1_0 tin1 refin ti1_e0 vss npn13G2 Nx=1
xti1_r0 ti1_e0 vss vss rppd w=2u l=8.33u
xti1_1 tin1 refin ti1_e1 vss npn13G2 Nx=1
xti1_r1 ti1_e1 vss vss rppd w=2u l=8.33u
xti1_2 tin1 refin ti1_e2 vss npn13G2 Nx=1
xti1_r2 ti1_e2 vss vss rppd w=2u l=8.33u
xti1_3 tin1 refin ti1_e3 vss npn13G2 Nx=1
xti1_r3 ti1_e3 vss vss rppd w=2u l=8.33u
xti1_4 tin1 refin ti1_e4 vss npn13G2 Nx=1
xti1_r4 ti1_e4 vss vss rppd w=2u l=8.33u
xti1_5 tin1 refin ti1_e5 vss npn13G2 Nx=1
xti1_r5 ti1_e5 vss vss rppd w=2u l=8.33u
xti1_6 tin1 refin ti1_e6 vss npn13G2 Nx=1
xti1_r6 ti1_e6 vss vss rppd w=2u l=8.33u
xti1_7 tin1 refin ti1_e7 vss npn13G2 Nx=1
xti1_r7 ti1_e7 vss vss rppd w=2u l=8.33u
xti2_0 tin2 refin ti2_e0 vss npn13G2 Nx=1
xti2_r0 ti2_e0 vss vss rppd w=2u l=8.33u
xti2_1 tin2 refin ti2_e1 vss npn13G2 Nx=1
xti2_r1 ti2_e1 vss vss rppd w=2u l=8.33u
xti2_2 tin2 refin ti2_e2 vss npn13G2 Nx=1
xti2_r2 ti2_e2 vss vss rppd w=2u l=8.33u
xti2_3 tin2 refin ti2_e3 vss npn13G2 Nx=1
xti2_r3 ti2_e3 vss vss rppd w=2u l=8.33u
xti2_4 tin2 refin ti2_e4 vss npn13G2 Nx=1
xti2_r4 ti2_e4 vss vss rppd w=2u l=8.33u
xti2_5 tin2 refin ti2_e5 vss npn13G2 Nx=1
xti2_r5 ti2_e5 vss vss rppd w=2u l=8.33u
xti2_6 tin2 refin ti2_e6 vss npn13G2 Nx=1
xti2_r6 ti2_e6 vss vss rppd w=2u l=8.33u
xti2_7 tin2 refin ti2_e7 vss npn13G2 Nx=1
xti2_r7 ti2_e7 vss vss rppd w=2u l=8.33u
xtl1_0 tlat1 reflat tl1_e0 vss npn13G2 Nx=1
xtl1_r0 tl1_e0 vss vss rppd w=2u l=8.33u
xtl1_1 tlat1 reflat tl1_e1 vss npn13G2 Nx=1
xtl1_r1 tl1_e1 vss vss rppd w=2u l=8.33u
xtl1_2 tlat1 reflat tl1_e2 vss npn13G2 Nx=1
xtl1_r2 tl1_e2 vss vss rppd w=2u l=8.33u
xtl1_3 tlat1 reflat tl1_e3 vss npn13G2 Nx=1
xtl1_r3 tl1_e3 vss vss rppd w=2u l=8.33u
xtl1_4 tlat1 reflat tl1_e4 vss npn13G2 Nx=1
xtl1_r4 tl1_e4 vss vss rppd w=2u l=8.33u
xtl1_5 tlat1 reflat tl1_e5 vss npn13G2 Nx=1
xtl1_r5 tl1_e5 vss vss rppd w=2u l=8.33u
xtl1_6 tlat1 reflat tl1_e6 vss npn13G2 Nx=1
xtl1_r6 tl1_e6 vss vss rppd w=2u l=8.33u
xtl1_7 tlat1 reflat tl1_e7 vss npn13G2 Nx=1
xtl1_r7 tl1_e7 vss vss rppd w=2u l=8.33u
xtl2_0 tlat2 reflat tl2_e0 vss npn13G2 Nx=1
xtl2_r0 tl2_e0 vss vss rppd w=2u l=8.33u
xtl2_1 tlat2 reflat tl2_e1 vss npn13G2 Nx=1
xtl2_r1 tl2_e1 vss vss rppd w=2u l=8.33u
xtl2_2 tlat2 reflat tl2_e2 vss npn13G2 Nx=1
xtl2_r2 tl2_e2 vss vss rppd w=2u l=8.33u
xtl2_3 tlat2 reflat tl2_e3 vss npn13G2 Nx=1
xtl2_r3 tl2_e3 vss vss rppd w=2u l=8.33u
xtl2_4 tlat2 reflat tl2_e4 vss npn13G2 Nx=1
xtl2_r4 tl2_e4 vss vss rppd w=2u l=8.33u
xtl2_5 tlat2 reflat tl2_e5 vss npn13G2 Nx=1
xtl2_r5 tl2_e5 vss vss rppd w=2u l=8.33u
xtl2_6 tlat2 reflat tl2_e6 vss npn13G2 Nx=1
xtl2_r6 tl2_e6 vss vss rppd w=2u l=8.33u
xtl2_7 tlat2 reflat tl2_e7 vss npn13G2 Nx=1
xtl2_r7 tl2_e7 vss vss rppd w=2u l=8.33u

* fast range, 4.8 more input-tail units a stage switched in at their resistors:
* four units and one of 0.8 (a longer resistor), which with the input line's
* 1:3.045 put range 1's bottom band at 7.98 GHz on the slow process at -40 C with
* both supplies 5 % high (8 GHz at band 0, fine 37 there)
* Switched at the bottom, an off unit's emitter floats up to a few hundred mV and
* the switch drain never goes below ground. The gates take the range bit through
* 2.5 kohm (about 0.12 ns), because a sharp turn-off kicked the drains to -0.6 V
* through the switches' own gate charge.
xtr1_0 tin1 refin tr1_e0 vss npn13G2 Nx=1
xtr1_r0 tr1_e0 rng1 vss rppd w=2u l=8.33u
xtr1_1 tin1 refin tr1_e1 vss npn13G2 Nx=1
xtr1_r1 tr1_e1 rng1 vss rppd w=2u l=8.33u
xtr1_2 tin1 refin tr1_e2 vss npn13G2 Nx=1
xtr1_r2 tr1_e2 rng1 vss rppd w=2u l=8.33u
xtr1_3 tin1 refin tr1_e3 vss npn13G2 Nx=1
xtr1_r3 tr1_e3 rng1 vss rppd w=2u l=8.33u
xtr1_4 tin1 refin tr1_e4 vss npn13G2 Nx=1
xtr1_r4 tr1_e4 rng1 vss rppd w=2u l=11.1u
* 0.8 of a unit: the resistor's 0.75 and the lower Vbe of the lower current
xtr2_0 tin2 refin tr2_e0 vss npn13G2 Nx=1
xtr2_r0 tr2_e0 rng2 vss rppd w=2u l=8.33u
xtr2_1 tin2 refin tr2_e1 vss npn13G2 Nx=1
xtr2_r1 tr2_e1 rng2 vss rppd w=2u l=8.33u
xtr2_2 tin2 refin tr2_e2 vss npn13G2 Nx=1
xtr2_r2 tr2_e2 rng2 vss rppd w=2u l=8.33u
xtr2_3 tin2 refin tr2_e3 vss npn13G2 Nx=1
xtr2_r3 tr2_e3 rng2 vss rppd w=2u l=8.33u
xtr2_4 tin2 refin tr2_e4 vss npn13G2 Nx=1
xtr2_r4 tr2_e4 rng2 vss rppd w=2u l=11.1u
xrg range rgate vss rppd w=0.5u l=4.75u
xsr1 rng1 rgate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u
xsr2 rng2 rgate vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=21.7u ps=21.7u

* references, four units at three times the DAC line current (3.045 for the input line)
* Four units quarter the reference impedance, so the tails follow a code
* change or the proportional path within about 0.2 ns.
xri_0 refin refin ri_e0 vss npn13G2 Nx=1
xri_r0 ri_e0 vss vss rppd w=2u l=8.33u
xri_1 refin refin ri_e1 vss npn13G2 Nx=1
xri_r1 ri_e1 vss vss rppd w=2u l=8.33u
xri_2 refin refin ri_e2 vss npn13G2 Nx=1
xri_r2 ri_e2 vss vss rppd w=2u l=8.33u
xri_3 refin refin ri_e3 vss npn13G2 Nx=1
xri_r3 ri_e3 vss vss rppd w=2u l=8.33u
xrl_0 reflat reflat rl_e0 vss npn13G2 Nx=1
xrl_r0 rl_e0 vss vss rppd w=2u l=8.33u
xrl_1 reflat reflat rl_e1 vss npn13G2 Nx=1
xrl_r1 rl_e1 vss vss rppd w=2u l=8.33u
xrl_2 reflat reflat rl_e2 vss npn13G2 Nx=1
xrl_r2 rl_e2 vss vss rppd w=2u l=8.33u
xrl_3 reflat reflat rl_e3 vss npn13G2 Nx=1
xrl_r3 rl_e3 vss vss rppd w=2u l=8.33u

* DAC lines turned around, 1:3.045 for the input line and 1:3 for the latch
* line, hv because the gates sit 1 V below vcc
* Minimum length and a small ratio keep each gate node near 80 fF, so it slews
* to its level within 0.3 ns of the DAC current arriving at power-up.
* The input line's 1.5 % over the latch line lifts range 0 by 1.5 % at its top:
* band 31, fine 63 runs at 8.10 GHz on the typical process at 105 C with both
* supplies 5 % low (ring runs), and band 0, fine 0 at 7.13 GHz at ff_cold (osc bench).
xmpi iin iin vcc vcc sg13_hv_pmos w=10u l=0.4u ng=2 ad=3p as=3p pd=21.2u ps=21.2u
xmpio refin iin vcc vcc sg13_hv_pmos w=30.45u l=0.4u ng=6 ad=9.135p as=9.135p pd=64.5u ps=64.5u
xmpl ilat ilat vcc vcc sg13_hv_pmos w=10u l=0.4u ng=2 ad=3p as=3p pd=21.2u ps=21.2u
xmplo reflat ilat vcc vcc sg13_hv_pmos w=30u l=0.4u ng=6 ad=9p as=9p pd=63.6u ps=63.6u

* proportional path reference, an eighth of the input reference
xmpp iprop iin vcc vcc sg13_hv_pmos w=3.8u l=0.4u ng=1 ad=1.14p as=1.14p pd=8.7u ps=8.7u

* proportional path into the input reference, 2:4.5 of the late current
* upn only balances the pair's load, its current returns to vcc.
xmpu upp upp vcc vcc sg13_hv_pmos w=4.5u l=0.5u ng=1 ad=1.35p as=1.35p pd=9.6u ps=9.6u
xmpuo refin upp vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmpn upn upn vcc vcc sg13_hv_pmos w=4.5u l=0.5u ng=1 ad=1.35p as=1.35p pd=9.6u ps=9.6u

* wires
xw1 ip vss cparasitic c=5f
xw2 in vss cparasitic c=5f
xw3 qp vss cparasitic c=5f
xw4 qn vss cparasitic c=5f
xw5 tin1 vss cparasitic c=3f
xw6 tin2 vss cparasitic c=3f
xw7 tlat1 vss cparasitic c=3f
xw8 tlat2 vss cparasitic c=3f
xw9 refin vss cparasitic c=3f
xw10 reflat vss cparasitic c=3f
.ends ring_osc

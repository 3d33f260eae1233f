* Bandgap-over-rppd reference currents and the termination common mode
.subckt bias_gen ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
+ ibias12 ibias13 ibias14 ibias15 ibias16 ibias17 ibias18 ibias19 ibias20 ibias21 ibias22 ibias23
+ vcm vcc vdd vss
* vdd is in the agreed port list but nothing inside uses it.

* Current-mode bandgap core
* Each branch carries Vbg / R1, the sum of VBE(Q1) / R1 and dVBE / Rptat.
* Vbg settles near 1.09 V, not 1.2 V, because the SiGe VBE falls by only about 1 mV/K.
* The kit gives every npn13G2 instance its own 10% Is spread whatever its Nx, so we build Q1, Q2, Q5 and Q6 from parallel Nx=1 devices to average it.
* Q1 is two devices and Q2 sixteen, 8:1 for 54 mV of dVBE at 27 C
xq1_0 a a vss vss npn13G2 Nx=1
xq1_1 a a vss vss npn13G2 Nx=1
xq2_0 d d vss vss npn13G2 Nx=1
xq2_1 d d vss vss npn13G2 Nx=1
xq2_2 d d vss vss npn13G2 Nx=1
xq2_3 d d vss vss npn13G2 Nx=1
xq2_4 d d vss vss npn13G2 Nx=1
xq2_5 d d vss vss npn13G2 Nx=1
xq2_6 d d vss vss npn13G2 Nx=1
xq2_7 d d vss vss npn13G2 Nx=1
xq2_8 d d vss vss npn13G2 Nx=1
xq2_9 d d vss vss npn13G2 Nx=1
xq2_10 d d vss vss npn13G2 Nx=1
xq2_11 d d vss vss npn13G2 Nx=1
xq2_12 d d vss vss npn13G2 Nx=1
xq2_13 d d vss vss npn13G2 Nx=1
xq2_14 d d vss vss npn13G2 Nx=1
xq2_15 d d vss vss npn13G2 Nx=1
xrptat b d vss rppd w=1u l=7.0u
* 1.87 kohm, PTAT share for zero TC of Vbg
xr1a1 a r1a1 vss rppd w=1u l=10.35u
xr1a2 r1a1 r1a2 vss rppd w=1u l=10.35u
xr1a3 r1a2 r1a3 vss rppd w=1u l=10.35u
xr1a4 r1a3 vss vss rppd w=1u l=10.35u
xr1b1 b r1b1 vss rppd w=1u l=10.35u
xr1b2 r1b1 r1b2 vss rppd w=1u l=10.35u
xr1b3 r1b2 r1b3 vss rppd w=1u l=10.35u
xr1b4 r1b3 vss vss rppd w=1u l=9.15u
* R1 is four 2.73 kohm units of 1 um rppd, 10.9 kohm for 100 uA
* R1b is 3% short of R1a on purpose. With equal resistors the loop gain is only about one while Q1 and Q2 are off and R1 carries
* the whole current, so the core can rest there (about 60 uA at ff_cold). The skew lifts that loop gain above one.

* Voltage follower pair
* Q5 and Q6 run at equal current, so a and b sit at the same voltage.
xq5_0 g g a vss npn13G2 Nx=1
xq5_1 g g a vss npn13G2 Nx=1
xq5_2 g g a vss npn13G2 Nx=1
xq5_3 g g a vss npn13G2 Nx=1
xq6_0 pcas g b vss npn13G2 Nx=1
xq6_1 pcas g b vss npn13G2 Nx=1
xq6_2 pcas g b vss npn13G2 Nx=1
xq6_3 pcas g b vss npn13G2 Nx=1

* Core mirror
* The core units are small so that the core loop settles in about a nanosecond after power-up.
* They are W/L = 50 at the kit's shortest hv length. At W/L = 20 their gate sat so low that pcas, Q6's collector,
* was 0.41 to 0.44 V below Q6's base. Now it is 0.14 to 0.17 V below, and the 1 ns start is no slower.
xpa pa_s pg vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
* core unit, 100 uA
xpac g pcas pa_s pa_s sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xpb pb_s pg vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xpbc pg pcas pb_s pb_s sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xrc pg pcas vss rppd w=1u l=8u
* 2.1 kohm, 0.21 V between pg and pcas
* Cascode bulks are tied to their own sources to remove the body effect, so every unit source sees exactly I * Rc.
xwpg pg vss cparasitic c=10f
xwpcas pcas vss cparasitic c=10f

* Common-mode reference
xpv pv_s pg vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xpvc vcm pcas pv_s pv_s sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xra vcm vbg vss rppd w=1u l=11.8u
* 3.1 kohm lifts vcm from Vbg to 1.4 V
xr1c1 vbg r1c1 vss rppd w=1u l=10.35u
xr1c2 r1c1 r1c2 vss rppd w=1u l=10.35u
xr1c3 r1c2 r1c3 vss rppd w=1u l=10.35u
xr1c4 r1c3 vss vss rppd w=1u l=10.35u

* Copy into the output line
xpd pd_s pg vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xpdc mref pcas pd_s pd_s sg13_hv_pmos w=20u l=0.4u ng=4 ad=5.10p as=5.10p pd=32.04u ps=32.04u
xqm mref mref mref_e vss npn13G2 Nx=1
xrm mref_e vss vss rppd w=1u l=9.4u
* 2.5 kohm degeneration, 0.25 V, swamps the 10% Is spread of single devices
xqn0 pcaso mref qn0_e vss npn13G2 Nx=1
xrn0 qn0_e vss vss rppd w=1u l=9.4u
xqn1 pcaso mref qn1_e vss npn13G2 Nx=1
xrn1 qn1_e vss vss rppd w=1u l=9.4u
xqn2 pcaso mref qn2_e vss npn13G2 Nx=1
xrn2 qn2_e vss vss rppd w=1u l=9.4u
xqn3 pcaso mref qn3_e vss npn13G2 Nx=1
xrn3 qn3_e vss vss rppd w=1u l=9.4u

* Output line
* The 24 output gates hang on their own line, driven by a diode of four units at 400 uA.
* On the core line they would slow the core loop to about 10 ns.
xpo po_s pgo vcc vcc sg13_hv_pmos w=80u l=0.5u ng=16 ad=14.45p as=14.45p pd=90.78u ps=90.78u
* four output units
xpoc pgo pcaso po_s po_s sg13_hv_pmos w=80u l=0.5u ng=16 ad=14.45p as=14.45p pd=90.78u ps=90.78u
xrco pgo pcaso vss rppd w=4u l=11.5u
* 750 ohm, holds every output unit source at 0.30 V source-drain
xcpgo vcc pgo cap_cmim w=10u l=10u
* 150 fF to the sources of the line only, a larger cap slows the start-up
xwpgo pgo vss cparasitic c=20f
xwpcaso pcaso vss cparasitic c=20f

* Core start-up
* kick is lifted by xck when vcc ramps fast and by xrt when it ramps slowly. It drops once the sense copy passes about a quarter of its 50 uA.
xps sense_s pg vcc vcc sg13_hv_pmos w=10u l=0.4u ng=2 ad=3.40p as=3.40p pd=21.36u ps=21.36u
* half a core unit
xpsc sense pcas sense_s sense_s sg13_hv_pmos w=10u l=0.4u ng=2 ad=3.40p as=3.40p pd=21.36u ps=21.36u
xrs sense vss vss rhigh w=0.5u l=15u
* 48 kohm, trips near 12 uA
xminv kick sense vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrt vcc kick vss rhigh w=0.5u l=73u
* 240 kohm, 10 uA while running
xck vcc kick cap_cmim w=5u l=5u
* 37 fF, couples most of a fast vcc edge onto kick
xmk1 pg kick vss vss sg13_hv_nmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* long and narrow so that pg is not pulled far past its final level
xmk2 pcas kick vss vss sg13_hv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* keeps pcas below pg while the cascode sources ride up with vcc

* Output line start-up
xpso senseo_s pgo vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.70p as=1.70p pd=10.68u ps=10.68u
* quarter of an output unit
xpsoc senseo pcaso senseo_s senseo_s sg13_hv_pmos w=5u l=0.5u ng=1 ad=1.70p as=1.70p pd=10.68u ps=10.68u
xrso senseo vss vss rhigh w=0.5u l=40u
* 130 kohm, trips near 5 uA so that the kick ends before the line overshoots
xminvo kicko senseo vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrto vcc kicko vss rhigh w=0.5u l=73u
xcko vcc kicko cap_cmim w=5u l=5u
xmk3 pgo kicko vss vss sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Outputs
* unit w=20u l=0.5u ng=4, 100 uA at 0.27 V overdrive
xp0 p0_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp0c ibias0 pcaso p0_s p0_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp1 p1_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp1c ibias1 pcaso p1_s p1_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp2 p2_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp2c ibias2 pcaso p2_s p2_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp3 p3_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp3c ibias3 pcaso p3_s p3_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp4 p4_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp4c ibias4 pcaso p4_s p4_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp5 p5_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp5c ibias5 pcaso p5_s p5_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp6 p6_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp6c ibias6 pcaso p6_s p6_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp7 p7_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp7c ibias7 pcaso p7_s p7_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp8 p8_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp8c ibias8 pcaso p8_s p8_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp9 p9_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp9c ibias9 pcaso p9_s p9_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp10 p10_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp10c ibias10 pcaso p10_s p10_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp11 p11_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp11c ibias11 pcaso p11_s p11_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp12 p12_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp12c ibias12 pcaso p12_s p12_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp13 p13_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp13c ibias13 pcaso p13_s p13_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp14 p14_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp14c ibias14 pcaso p14_s p14_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp15 p15_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp15c ibias15 pcaso p15_s p15_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp16 p16_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp16c ibias16 pcaso p16_s p16_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp17 p17_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp17c ibias17 pcaso p17_s p17_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp18 p18_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp18c ibias18 pcaso p18_s p18_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp19 p19_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp19c ibias19 pcaso p19_s p19_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp20 p20_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp20c ibias20 pcaso p20_s p20_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp21 p21_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp21c ibias21 pcaso p21_s p21_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp22 p22_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp22c ibias22 pcaso p22_s p22_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp23 p23_s pgo vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
xp23c ibias23 pcaso p23_s p23_s sg13_hv_pmos w=20u l=0.5u ng=4 ad=4.25p as=4.25p pd=26.70u ps=26.70u
.ends bias_gen

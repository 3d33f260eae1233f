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
xpa pa_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
* unit source, 100 uA at 0.19 V overdrive
xpac g pcas pa_s pa_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xpb pb_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xpbc pg pcas pb_s pb_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xrc pg pcas vss rppd w=1u l=11.5u
* 3.0 kohm, holds every unit source at 0.30 V source-drain
* Cascode bulks are tied to their own sources to remove the body effect, so every unit source sees exactly I * Rc.

* Supply decoupling of the mirror lines
xcpg vcc pg cap_cmim w=30u l=30u
xcpcas vcc pcas cap_cmim w=30u l=30u
xwpg pg vss cparasitic c=20f
xwpcas pcas vss cparasitic c=20f

* Common-mode reference
xpv pv_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xpvc vcm pcas pv_s pv_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xra vcm vbg vss rppd w=1u l=11.8u
* 3.1 kohm lifts vcm from Vbg to 1.4 V
xr1c1 vbg r1c1 vss rppd w=1u l=10.35u
xr1c2 r1c1 r1c2 vss rppd w=1u l=10.35u
xr1c3 r1c2 r1c3 vss rppd w=1u l=10.35u
xr1c4 r1c3 vss vss rppd w=1u l=10.35u

* Start-up
* With no core current, sense is low and kick pulls pg down until the sense copy turns it off.
xps sense pg vcc vcc sg13_hv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
* eighth of a unit
xrs sense vss vss rhigh w=0.5u l=37u
* 120 kohm, trips at about 6 uA of sense current
xminv kick sense vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrt vcc kick vss rhigh w=0.5u l=73u
* 240 kohm, 10 uA while running
xmkick pg kick vss vss sg13_hv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Output mirrors
xp0 p0_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp0c ibias0 pcas p0_s p0_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp1 p1_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp1c ibias1 pcas p1_s p1_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp2 p2_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp2c ibias2 pcas p2_s p2_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp3 p3_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp3c ibias3 pcas p3_s p3_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp4 p4_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp4c ibias4 pcas p4_s p4_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp5 p5_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp5c ibias5 pcas p5_s p5_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp6 p6_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp6c ibias6 pcas p6_s p6_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp7 p7_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp7c ibias7 pcas p7_s p7_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp8 p8_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp8c ibias8 pcas p8_s p8_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp9 p9_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp9c ibias9 pcas p9_s p9_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp10 p10_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp10c ibias10 pcas p10_s p10_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp11 p11_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp11c ibias11 pcas p11_s p11_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp12 p12_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp12c ibias12 pcas p12_s p12_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp13 p13_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp13c ibias13 pcas p13_s p13_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp14 p14_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp14c ibias14 pcas p14_s p14_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp15 p15_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp15c ibias15 pcas p15_s p15_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp16 p16_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp16c ibias16 pcas p16_s p16_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp17 p17_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp17c ibias17 pcas p17_s p17_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp18 p18_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp18c ibias18 pcas p18_s p18_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp19 p19_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp19c ibias19 pcas p19_s p19_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp20 p20_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp20c ibias20 pcas p20_s p20_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp21 p21_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp21c ibias21 pcas p21_s p21_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp22 p22_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp22c ibias22 pcas p22_s p22_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp23 p23_s pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
xp23c ibias23 pcas p23_s p23_s sg13_hv_pmos w=80u l=1u ng=16 ad=15.95p as=15.95p pd=91.38u ps=91.38u
.ends bias_gen

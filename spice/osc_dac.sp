* band and fine current DACs for the ring, through npn cascodes
.subckt osc_dac iband ifine b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibias vcc vdd vss

* reference, long devices so the corners move the mirror ratios little
xmn0 ibias ibias vss vss sg13_lv_nmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u

* bits 0 to 2 add to one mirror, close enough to a product of 1.0154 steps
* The extra devices are wider than their nominal ratios because their narrow
* fingers carry about a fifth less current.
xma p1 ibias vss vss sg13_lv_nmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u
xma0 sa0 ibias vss vss sg13_lv_nmos w=3.79u l=4u ng=2 ad=1.14p as=1.14p pd=8.78u ps=8.78u
xsa0 p1 b0 sa0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xma1 sa1 ibias vss vss sg13_lv_nmos w=6.91u l=4u ng=2 ad=2.07p as=2.07p pd=15u ps=15u
xsa1 p1 b1 sa1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xma2 sa2 ibias vss vss sg13_lv_nmos w=11.91u l=4u ng=3 ad=3.57p as=3.57p pd=25.6u ps=25.6u
xsa2 p1 b2 sa2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmp1 p1 p1 vdd vdd sg13_lv_pmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u

* bit 3, times 1.129
xmb n2 p1 vdd vdd sg13_lv_pmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u
xmb3 sb3 p1 vdd vdd sg13_lv_pmos w=24.32u l=4u ng=6 ad=7.3p as=7.3p pd=52.2u ps=52.2u
xsb3 n2 b3 sb3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn2 n2 n2 vss vss sg13_lv_nmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u

* bit 4, times 1.274
xmc p3 n2 vss vss sg13_lv_nmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u
xmc4 sc4 n2 vss vss sg13_lv_nmos w=49.06u l=4u ng=12 ad=14.7p as=14.7p pd=105u ps=105u
xsc4 p3 b4 sc4 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp3 p3 p3 vdd vdd sg13_lv_pmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u

* band output, 2.7 times the chain, 0.36 to 0.54 mA over the bands at tt
xmpb nb p3 vdd vdd sg13_lv_pmos w=160u l=4u ng=40 ad=48p as=48p pd=344u ps=344u
xmnb nb nb vss vss sg13_lv_nmos w=128u l=4u ng=32 ad=38.4p as=38.4p pd=275u ps=275u
xmband cb nb vss vss sg13_lv_nmos w=344u l=4u ng=86 ad=103p as=103p pd=740u ps=740u
xqcb iband vcas cb vss npn13G2 Nx=1

* fine reference, 3.5 % of the band current at code 63
xmpf nf p3 vdd vdd sg13_lv_pmos w=15.42u l=4u ng=4 ad=4.63p as=4.63p pd=33.2u ps=33.2u
xmnf nf nf vss vss sg13_lv_nmos w=64u l=2u ng=64 ad=19.2p as=19.2p pd=166u ps=166u
xmf0 sf0 nf vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xsf0 cf f0 sf0 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmf1 sf1 nf vss vss sg13_lv_nmos w=2u l=2u ng=2 ad=0.6p as=0.6p pd=5.2u ps=5.2u
xsf1 cf f1 sf1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmf2 sf2 nf vss vss sg13_lv_nmos w=4u l=2u ng=4 ad=1.2p as=1.2p pd=10.4u ps=10.4u
xsf2 cf f2 sf2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmf3 sf3 nf vss vss sg13_lv_nmos w=8u l=2u ng=8 ad=2.4p as=2.4p pd=20.8u ps=20.8u
xsf3 cf f3 sf3 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmf4 sf4 nf vss vss sg13_lv_nmos w=16u l=2u ng=16 ad=4.8p as=4.8p pd=41.6u ps=41.6u
xsf4 cf f4 sf4 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmf5 sf5 nf vss vss sg13_lv_nmos w=32u l=2u ng=32 ad=9.6p as=9.6p pd=83.2u ps=83.2u
xsf5 cf f5 sf5 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xqcf ifine vcas cf vss npn13G2 Nx=1

* cascode base two VBE up, so the lv drains stay near one VBE
xrc vcc vcas vss rppd w=1u l=40u
xqs1 vcas vcas vs vss npn13G2 Nx=1
xqs2 vs vs vss vss npn13G2 Nx=1
xwc vcas vss cap_cmim w=10u l=10u
.ends osc_dac

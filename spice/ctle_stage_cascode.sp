* ctle_stage_cascode: second CTLE stage, low-level in, high-level out
.subckt ctle_stage_cascode inp inn outp outn c0 c1 c2 c3 ibias vcc vss
* input pair, 3 mA each near peak fT
xq1 cn inp ep vss npn13G2 Nx=4
xq2 cp inn en vss npn13G2 Nx=4

* Cascodes hold the pair's Vce near 0.9 V, because the pair alone would see 2.1 V at ff_cold.
xq3 outn vcas cn vss npn13G2 Nx=4
xq4 outp vcas cp vss npn13G2 Nx=4
xcwcp cp vss cparasitic c=2f
xcwcn cn vss cparasitic c=2f

* cascode base at 0.96 vcc, 300 uA divider
* The cascodes draw up to 30 uA of base current. The first 100 uA divider let
* the base sag to 0.80 vcc, and the input pair, whose bases follow the first
* stage's output CM, then saw up to 0.42 V of forward base-collector bias.
* At 0.96 vcc the pair stays under 0.23 V and the cascodes under 0.12 V.
xrc1 vcc vcas vss rppd w=1u l=0.96u
xrc2 vcas vss vss rppd w=1u l=30.9u
xccas vcas vss cap_cmim w=20u l=20u

* high-level load, 3 mA on 50 ohm
xrlp vcc outp vss rppd w=6u l=0.88u
xrln vcc outn vss rppd w=6u l=0.88u
xcwop outp vss cparasitic c=4f
xcwon outn vss cparasitic c=4f

* split tails, 3 mA each at 1:32, short L keeps the emitter cap small
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmtp ep ibias vss vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=10.9p as=11.6p pd=22u ps=26u
xmtn en ibias vss vss sg13_lv_nmos w=64u l=0.13u ng=32 ad=10.9p as=11.6p pd=22u ps=26u
xcwep ep vss cparasitic c=3f
xcwen en vss cparasitic c=3f

* fixed degeneration, 300 ohm
xrdeg ep en vss rppd w=2u l=2.04u

* c2 branch, 1.5 k, switch at the centre where the signal is nulled
xra1 ep ma1 vss rppd w=1u l=2.29u
xra2 ma2 en vss rppd w=1u l=2.29u
* 380 ohm on at ss_hot
xmsa ma1 ga ma2 vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=14u ps=14u

* c3 branch, 700 ohm
xrb1 ep mb1 vss rppd w=2u l=2.14u
xrb2 mb2 en vss rppd w=2u l=2.14u
* 190 ohm on at ss_hot
xmsb mb1 gb mb2 vss sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=14u ps=21u

* switched emitter caps, 26 to 208 fF a side
* switches scale with them, 21 ohm for the largest at ss_hot
xc0p ep k0p cap_cmim w=4.16u l=4.16u
xc0n en k0n cap_cmim w=4.16u l=4.16u
xm0p k0p c0 vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2 ad=0.88p as=1.77p pd=5.9u ps=11.8u
xm0n k0n c0 vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2 ad=0.88p as=1.77p pd=5.9u ps=11.8u
xc1p ep k1p cap_cmim w=5.89u l=5.89u
xc1n en k1n cap_cmim w=5.89u l=5.89u
xm1p k1p c1 vss vss sg13_lv_nmos w=10.4u l=0.13u ng=4 ad=1.77p as=2.65p pd=11.8u ps=17.6u
xm1n k1n c1 vss vss sg13_lv_nmos w=10.4u l=0.13u ng=4 ad=1.77p as=2.65p pd=11.8u ps=17.6u
xc2p ep k2p cap_cmim w=8.33u l=8.33u
xc2n en k2n cap_cmim w=8.33u l=8.33u
xm2p k2p c2 vss vss sg13_lv_nmos w=20.8u l=0.13u ng=8 ad=3.54p as=4.42p pd=23.6u ps=29.4u
xm2n k2n c2 vss vss sg13_lv_nmos w=20.8u l=0.13u ng=8 ad=3.54p as=4.42p pd=23.6u ps=29.4u
xc3p ep k3p cap_cmim w=11.8u l=11.8u
xc3n en k3n cap_cmim w=11.8u l=11.8u
xm3p k3p c3 vss vss sg13_lv_nmos w=41.6u l=0.13u ng=16 ad=7.07p as=7.96p pd=47u ps=53u
xm3n k3n c3 vss vss sg13_lv_nmos w=41.6u l=0.13u ng=16 ad=7.07p as=7.96p pd=47u ps=53u

* Level shifters to vcc are a pull-down on an rhigh load, so the switch is on while its bit is low.
* They draw 9 uA while the bit is high, which is cheap because the codes are static.
xmla ga c2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xrla vcc ga vss rhigh w=0.5u l=100u
xmlb gb c3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u
xrlb vcc gb vss rhigh w=0.5u l=100u
.ends ctle_stage_cascode

* Early and late flip-flops, 1 GHz, for the logic
.subckt el_latch earlyp earlyn latep laten ckp ckn qearlyp qearlyn qlatep qlaten ibias vcc vss

* 2 kohm loads, 0.2 V at 0.1 mA
* The swing stays near 0.2 V so that the input pair, driven from the
* detector's outputs, keeps its base-collector forward bias under 0.3 V.
* At 1 GHz the latches need far less current than the detector's 8 GHz stages.
xre1 vcc men vss rppd w=1u l=7.4u
xre2 vcc mep vss rppd w=1u l=7.4u
xre3 vcc qearlyn vss rppd w=1u l=7.4u
xre4 vcc qearlyp vss rppd w=1u l=7.4u
xrl1 vcc mln vss rppd w=1u l=7.4u
xrl2 vcc mlp vss rppd w=1u l=7.4u
xrl3 vcc qlaten vss rppd w=1u l=7.4u
xrl4 vcc qlatep vss rppd w=1u l=7.4u

* early master
xqe1 men earlyp tme vss npn13G2 Nx=1
xqe2 mep earlyn tme vss npn13G2 Nx=1
xqe3 men mep lme vss npn13G2 Nx=1
xqe4 mep men lme vss npn13G2 Nx=1
xqe5 tme ckn cme vss npn13G2 Nx=1
xqe6 lme ckp cme vss npn13G2 Nx=1

* early slave
xqe7 qearlyn mep tse vss npn13G2 Nx=1
xqe8 qearlyp men tse vss npn13G2 Nx=1
xqe9 qearlyn qearlyp lse vss npn13G2 Nx=1
xqe10 qearlyp qearlyn lse vss npn13G2 Nx=1
xqe11 tse ckp cse vss npn13G2 Nx=1
xqe12 lse ckn cse vss npn13G2 Nx=1

* late master
xql1 mln latep tml vss npn13G2 Nx=1
xql2 mlp laten tml vss npn13G2 Nx=1
xql3 mln mlp lml vss npn13G2 Nx=1
xql4 mlp mln lml vss npn13G2 Nx=1
xql5 tml ckn cml vss npn13G2 Nx=1
xql6 lml ckp cml vss npn13G2 Nx=1

* late slave
xql7 qlaten mlp tsl vss npn13G2 Nx=1
xql8 qlatep mln tsl vss npn13G2 Nx=1
xql9 qlaten qlatep lsl vss npn13G2 Nx=1
xql10 qlatep qlaten lsl vss npn13G2 Nx=1
xql11 tsl ckp csl vss npn13G2 Nx=1
xql12 lsl ckn csl vss npn13G2 Nx=1

* tails, 100 uA each from the 100 uA reference
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm1 cme ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm2 cse ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm3 cml ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 csl ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring
xcp1 men vss cparasitic c=2f
xcp2 mep vss cparasitic c=2f
xcp3 mln vss cparasitic c=2f
xcp4 mlp vss cparasitic c=2f
xcp5 qearlyp vss cparasitic c=4f
xcp6 qearlyn vss cparasitic c=4f
xcp7 qlatep vss cparasitic c=4f
xcp8 qlaten vss cparasitic c=4f
.ends el_latch

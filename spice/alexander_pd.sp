* Half-rate Alexander phase detector, ckp/ckn is the I clock
.subckt alexander_pd d0p d0n e0p e0n d1p d1n e1p e1n ckp ckn earlyp earlyn latep laten ibias vcc vss

* Every stage swings about 0.2 V, below the usual 0.275 V, because the latches
* glitch at each clock edge and the samplers overshoot vcc. At 0.275 V some
* base-collector junctions passed 0.3 V of forward bias in the phase_detector
* bench (schematic).

* reference, 25 uA per lv unit
* Tails carry 7 to 12% more than their unit count, because their drains sit
* 0.3 to 0.45 V above the diode's. The loads are sized for the real currents.
* The npn diode stacks on the lv diode, so ibias sits one VBE above the
* mirror gates and biases every follower cascode from the same 100 uA.
xqref ibias ibias nref vss npn13G2 Nx=1
xmref nref nref vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* edge decisions down to the low level, 50 uA followers
* Each follower sink is an lv mirror under an npn cascode. The cascode holds
* the lv drain near 0.5 V while the follower emitter moves from 1.4 to 1.8 V.
xqfe01 vcc e0p e0lp vss npn13G2 Nx=1
xqfe02 vcc e0n e0ln vss npn13G2 Nx=1
xqce01 e0lp ibias se01 vss npn13G2 Nx=1
xmfe01 se01 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqce02 e0ln ibias se02 vss npn13G2 Nx=1
xmfe02 se02 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xqfe11 vcc e1p e1lp vss npn13G2 Nx=1
xqfe12 vcc e1n e1ln vss npn13G2 Nx=1
xqce11 e1lp ibias se11 vss npn13G2 Nx=1
xmfe11 se11 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqce12 e1ln ibias se12 vss npn13G2 Nx=1
xmfe12 se12 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Early means the clock samples before the data centre, so the edge
* decision still equals the earlier bit. Late is the opposite case.
* late, first half, 0.34 mA on 590 ohm so the result is ready at the next I edge
xrxl01 vcc l0p vss rppd w=1u l=2u
xrxl02 vcc l0n vss rppd w=1u l=2u
xqxl01 l0p d0p xxl0 vss npn13G2 Nx=1
xqxl02 l0n d0n xxl0 vss npn13G2 Nx=1
xqxl03 l0n d0p yxl0 vss npn13G2 Nx=1
xqxl04 l0p d0n yxl0 vss npn13G2 Nx=1
xqxl05 xxl0 e0lp cxl0 vss npn13G2 Nx=1
xqxl06 yxl0 e0ln cxl0 vss npn13G2 Nx=1
xmxl0 cxl0 nref vss vss sg13_lv_nmos w=2u l=0.5u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early, first half
xrxe01 vcc k0p vss rppd w=1u l=2u
xrxe02 vcc k0n vss rppd w=1u l=2u
xqxe01 k0p d1p xxe0 vss npn13G2 Nx=1
xqxe02 k0n d1n xxe0 vss npn13G2 Nx=1
xqxe03 k0n d1p yxe0 vss npn13G2 Nx=1
xqxe04 k0p d1n yxe0 vss npn13G2 Nx=1
xqxe05 xxe0 e0lp cxe0 vss npn13G2 Nx=1
xqxe06 yxe0 e0ln cxe0 vss npn13G2 Nx=1
xmxe0 cxe0 nref vss vss sg13_lv_nmos w=2u l=0.5u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* late, second half
xrxl11 vcc l1p vss rppd w=1u l=2u
xrxl12 vcc l1n vss rppd w=1u l=2u
xqxl11 l1p d1p xxl1 vss npn13G2 Nx=1
xqxl12 l1n d1n xxl1 vss npn13G2 Nx=1
xqxl13 l1n d1p yxl1 vss npn13G2 Nx=1
xqxl14 l1p d1n yxl1 vss npn13G2 Nx=1
xqxl15 xxl1 e1lp cxl1 vss npn13G2 Nx=1
xqxl16 yxl1 e1ln cxl1 vss npn13G2 Nx=1
xmxl1 cxl1 nref vss vss sg13_lv_nmos w=2u l=0.5u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early, second half
xrxe11 vcc k1p vss rppd w=1u l=2u
xrxe12 vcc k1n vss rppd w=1u l=2u
xqxe11 k1p d0p xxe1 vss npn13G2 Nx=1
xqxe12 k1n d0n xxe1 vss npn13G2 Nx=1
xqxe13 k1n d0p yxe1 vss npn13G2 Nx=1
xqxe14 k1p d0n yxe1 vss npn13G2 Nx=1
xqxe15 xxe1 e1lp cxe1 vss npn13G2 Nx=1
xqxe16 yxe1 e1ln cxe1 vss npn13G2 Nx=1
xmxe1 cxe1 nref vss vss sg13_lv_nmos w=2u l=0.5u m=12 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* first half retimed on the rising edge of I
* late master, 0.16 mA on 1.24 kohm
xral0m1 vcc al0mn vss rppd w=1u l=4.5u
xral0m2 vcc al0mp vss rppd w=1u l=4.5u
xqal0m1 al0mn l0p tal0m vss npn13G2 Nx=1
xqal0m2 al0mp l0n tal0m vss npn13G2 Nx=1
xqal0m3 al0mn al0mp lal0m vss npn13G2 Nx=1
xqal0m4 al0mp al0mn lal0m vss npn13G2 Nx=1
xqal0m5 tal0m ckn cal0m vss npn13G2 Nx=1
xqal0m6 lal0m ckp cal0m vss npn13G2 Nx=1
xmal0m cal0m nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* late slave
xral0s1 vcc al0n vss rppd w=1u l=4.5u
xral0s2 vcc al0p vss rppd w=1u l=4.5u
xqal0s1 al0n al0mp tal0s vss npn13G2 Nx=1
xqal0s2 al0p al0mn tal0s vss npn13G2 Nx=1
xqal0s3 al0n al0p lal0s vss npn13G2 Nx=1
xqal0s4 al0p al0n lal0s vss npn13G2 Nx=1
xqal0s5 tal0s ckp cal0s vss npn13G2 Nx=1
xqal0s6 lal0s ckn cal0s vss npn13G2 Nx=1
xmal0s cal0s nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early master
xrae0m1 vcc ae0mn vss rppd w=1u l=4.5u
xrae0m2 vcc ae0mp vss rppd w=1u l=4.5u
xqae0m1 ae0mn k0p tae0m vss npn13G2 Nx=1
xqae0m2 ae0mp k0n tae0m vss npn13G2 Nx=1
xqae0m3 ae0mn ae0mp lae0m vss npn13G2 Nx=1
xqae0m4 ae0mp ae0mn lae0m vss npn13G2 Nx=1
xqae0m5 tae0m ckn cae0m vss npn13G2 Nx=1
xqae0m6 lae0m ckp cae0m vss npn13G2 Nx=1
xmae0m cae0m nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early slave
xrae0s1 vcc ae0n vss rppd w=1u l=4.5u
xrae0s2 vcc ae0p vss rppd w=1u l=4.5u
xqae0s1 ae0n ae0mp tae0s vss npn13G2 Nx=1
xqae0s2 ae0p ae0mn tae0s vss npn13G2 Nx=1
xqae0s3 ae0n ae0p lae0s vss npn13G2 Nx=1
xqae0s4 ae0p ae0n lae0s vss npn13G2 Nx=1
xqae0s5 tae0s ckp cae0s vss npn13G2 Nx=1
xqae0s6 lae0s ckn cae0s vss npn13G2 Nx=1
xmae0s cae0s nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second half retimed on the rising edge of IB
* late master
xral1m1 vcc al1mn vss rppd w=1u l=4.5u
xral1m2 vcc al1mp vss rppd w=1u l=4.5u
xqal1m1 al1mn l1p tal1m vss npn13G2 Nx=1
xqal1m2 al1mp l1n tal1m vss npn13G2 Nx=1
xqal1m3 al1mn al1mp lal1m vss npn13G2 Nx=1
xqal1m4 al1mp al1mn lal1m vss npn13G2 Nx=1
xqal1m5 tal1m ckp cal1m vss npn13G2 Nx=1
xqal1m6 lal1m ckn cal1m vss npn13G2 Nx=1
xmal1m cal1m nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* late slave
xral1s1 vcc al1n vss rppd w=1u l=4.5u
xral1s2 vcc al1p vss rppd w=1u l=4.5u
xqal1s1 al1n al1mp tal1s vss npn13G2 Nx=1
xqal1s2 al1p al1mn tal1s vss npn13G2 Nx=1
xqal1s3 al1n al1p lal1s vss npn13G2 Nx=1
xqal1s4 al1p al1n lal1s vss npn13G2 Nx=1
xqal1s5 tal1s ckn cal1s vss npn13G2 Nx=1
xqal1s6 lal1s ckp cal1s vss npn13G2 Nx=1
xmal1s cal1s nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early master
xrae1m1 vcc ae1mn vss rppd w=1u l=4.5u
xrae1m2 vcc ae1mp vss rppd w=1u l=4.5u
xqae1m1 ae1mn k1p tae1m vss npn13G2 Nx=1
xqae1m2 ae1mp k1n tae1m vss npn13G2 Nx=1
xqae1m3 ae1mn ae1mp lae1m vss npn13G2 Nx=1
xqae1m4 ae1mp ae1mn lae1m vss npn13G2 Nx=1
xqae1m5 tae1m ckp cae1m vss npn13G2 Nx=1
xqae1m6 lae1m ckn cae1m vss npn13G2 Nx=1
xmae1m cae1m nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early slave
xrae1s1 vcc ae1n vss rppd w=1u l=4.5u
xrae1s2 vcc ae1p vss rppd w=1u l=4.5u
xqae1s1 ae1n ae1mp tae1s vss npn13G2 Nx=1
xqae1s2 ae1p ae1mn tae1s vss npn13G2 Nx=1
xqae1s3 ae1n ae1p lae1s vss npn13G2 Nx=1
xqae1s4 ae1p ae1n lae1s vss npn13G2 Nx=1
xqae1s5 tae1s ckn cae1s vss npn13G2 Nx=1
xqae1s6 lae1s ckp cae1s vss npn13G2 Nx=1
xmae1s cae1s nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* The first half is moved to the IB timing by one latch, transparent while
* IB is high, so both halves hold through the same 125 ps.
* late realign
xrbl01 vcc bl0n vss rppd w=1u l=4.5u
xrbl02 vcc bl0p vss rppd w=1u l=4.5u
xqbl01 bl0n al0p tbl0 vss npn13G2 Nx=1
xqbl02 bl0p al0n tbl0 vss npn13G2 Nx=1
xqbl03 bl0n bl0p lbl0 vss npn13G2 Nx=1
xqbl04 bl0p bl0n lbl0 vss npn13G2 Nx=1
xqbl05 tbl0 ckn cbl0 vss npn13G2 Nx=1
xqbl06 lbl0 ckp cbl0 vss npn13G2 Nx=1
xmbl0 cbl0 nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early realign
xrbe01 vcc be0n vss rppd w=1u l=4.5u
xrbe02 vcc be0p vss rppd w=1u l=4.5u
xqbe01 be0n ae0p tbe0 vss npn13G2 Nx=1
xqbe02 be0p ae0n tbe0 vss npn13G2 Nx=1
xqbe03 be0n be0p lbe0 vss npn13G2 Nx=1
xqbe04 be0p be0n lbe0 vss npn13G2 Nx=1
xqbe05 tbe0 ckn cbe0 vss npn13G2 Nx=1
xqbe06 lbe0 ckp cbe0 vss npn13G2 Nx=1
xmbe0 cbe0 nref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* second half down to the low level, cascoded sinks as above
xqfa11 vcc al1p al1lp vss npn13G2 Nx=1
xqfa12 vcc al1n al1ln vss npn13G2 Nx=1
xqca11 al1lp ibias sa11 vss npn13G2 Nx=1
xmfa11 sa11 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqca12 al1ln ibias sa12 vss npn13G2 Nx=1
xmfa12 sa12 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

xqfk11 vcc ae1p ae1lp vss npn13G2 Nx=1
xqfk12 vcc ae1n ae1ln vss npn13G2 Nx=1
xqck11 ae1lp ibias sk11 vss npn13G2 Nx=1
xmfk11 sk11 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqck12 ae1ln ibias sk12 vss npn13G2 Nx=1
xmfk12 sk12 nref vss vss sg13_lv_nmos w=2u l=0.5u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* OR of both halves. The bypass device has its base at vcc to keep its
* Vce under 1.6 V.
* late, 0.22 mA on 930 ohm
xrol1 vcc latep vss rppd w=1u l=3.3u
xrol2 vcc laten vss rppd w=1u l=3.3u
xqol1 laten bl0p xol vss npn13G2 Nx=1
xqol2 latep bl0n xol vss npn13G2 Nx=1
xqol3 laten vcc yol vss npn13G2 Nx=1
xqol4 yol al1lp col vss npn13G2 Nx=1
xqol5 xol al1ln col vss npn13G2 Nx=1
xmol col nref vss vss sg13_lv_nmos w=2u l=0.5u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* early
xroe1 vcc earlyp vss rppd w=1u l=3.3u
xroe2 vcc earlyn vss rppd w=1u l=3.3u
xqoe1 earlyn be0p xoe vss npn13G2 Nx=1
xqoe2 earlyp be0n xoe vss npn13G2 Nx=1
xqoe3 earlyn vcc yoe vss npn13G2 Nx=1
xqoe4 yoe ae1lp coe vss npn13G2 Nx=1
xqoe5 xoe ae1ln coe vss npn13G2 Nx=1
xmoe coe nref vss vss sg13_lv_nmos w=2u l=0.5u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wiring
xcp1 e0lp vss cparasitic c=2f
xcp2 e0ln vss cparasitic c=2f
xcp3 e1lp vss cparasitic c=2f
xcp4 e1ln vss cparasitic c=2f
xcp5 l0p vss cparasitic c=2f
xcp6 l0n vss cparasitic c=2f
xcp7 k0p vss cparasitic c=2f
xcp8 k0n vss cparasitic c=2f
xcp9 l1p vss cparasitic c=2f
xcp10 l1n vss cparasitic c=2f
xcp11 k1p vss cparasitic c=2f
xcp12 k1n vss cparasitic c=2f
xcp13 al0mp vss cparasitic c=2f
xcp14 al0mn vss cparasitic c=2f
xcp15 al0p vss cparasitic c=2f
xcp16 al0n vss cparasitic c=2f
xcp17 ae0mp vss cparasitic c=2f
xcp18 ae0mn vss cparasitic c=2f
xcp19 ae0p vss cparasitic c=2f
xcp20 ae0n vss cparasitic c=2f
xcp21 al1mp vss cparasitic c=2f
xcp22 al1mn vss cparasitic c=2f
xcp23 al1p vss cparasitic c=2f
xcp24 al1n vss cparasitic c=2f
xcp25 ae1mp vss cparasitic c=2f
xcp26 ae1mn vss cparasitic c=2f
xcp27 ae1p vss cparasitic c=2f
xcp28 ae1n vss cparasitic c=2f
xcp29 bl0p vss cparasitic c=2f
xcp30 bl0n vss cparasitic c=2f
xcp31 be0p vss cparasitic c=2f
xcp32 be0n vss cparasitic c=2f
xcp33 al1lp vss cparasitic c=2f
xcp34 al1ln vss cparasitic c=2f
xcp35 ae1lp vss cparasitic c=2f
xcp36 ae1ln vss cparasitic c=2f
xcp37 latep vss cparasitic c=3f
xcp38 laten vss cparasitic c=3f
xcp39 earlyp vss cparasitic c=3f
xcp40 earlyn vss cparasitic c=3f
.ends alexander_pd

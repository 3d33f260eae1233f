* HBT master-slave data and edge sampler
.subckt sampler dp dn ckp ckn qp qn offp offn ibias vcc vss

* master loads, 105 ohm
* A load carries the 1.8 mA tail and both 100 uA DAC bleeds, so 158 ohm
* swung 0.32 V static and 0.43 V after each clock edge, and the latch and
* input devices saw that as forward base-collector bias. At 105 ohm they stay
* under 0.28 V in the stress run at every corner.
* 6 um wide, because 10% on one load moves the threshold and the narrow
* resistor's spread was the second largest term of the offset.
xrlm1 vcc mn vss rppd w=6u l=2.16u
xrlm2 vcc mp vss rppd w=6u l=2.16u

* master input pair, emitters are the offset ports
* The offset current is sunk at the emitters, not at the tail, because a
* clock-switched injection fades faster than the input current at each edge
* and the decision would then see only part of the offset.
* The kit draws one area per instance whatever its Nx, so each side is two
* Nx=1 devices in parallel. Four gave no lower offset and over three times
* the single pair's input capacitance.
* With the paralleled devices some transients stop at a clock edge (timestep
* too small) under the default reltol, so the sampler's benches set 1e-4.
xq1a mn dp offn vss npn13G2 Nx=1
xq1b mn dp offn vss npn13G2 Nx=1
xq2a mp dn offp vss npn13G2 Nx=1
xq2b mp dn offp vss npn13G2 Nx=1
* 175 ohm each, the threshold moves 175 ohm times the offset current. The
* clocked step comes out about 25% above this static value.
xre1 offn tm vss rppd w=4u l=2.43u
xre2 offp tm vss rppd w=4u l=2.43u

* master latch, four Nx=1 a side
* Its area spread reaches the input about three times larger than that of
* the input pair, because the input's share of the master nodes has faded
* by the time the latch takes the tail.
xq3a mn mp lm vss npn13G2 Nx=1
xq3b mn mp lm vss npn13G2 Nx=1
xq3c mn mp lm vss npn13G2 Nx=1
xq3d mn mp lm vss npn13G2 Nx=1
xq4a mp mn lm vss npn13G2 Nx=1
xq4b mp mn lm vss npn13G2 Nx=1
xq4c mp mn lm vss npn13G2 Nx=1
xq4d mp mn lm vss npn13G2 Nx=1

* master clock pair
* One tail and clock pair for both halves, so their mismatch stays common
* mode.
xq5 tm ckn ta vss npn13G2 Nx=2
xq6 lm ckp ta vss npn13G2 Nx=2

* slave loads, 120 ohm for 190 mV at 1.6 mA
* At 170 ohm the slave latch reached 0.39 V of forward base-collector bias.
xrls1 vcc qn vss rppd w=2u l=0.66u
xrls2 vcc qp vss rppd w=2u l=0.66u

* slave input pair and latch
xq9 qn mp es vss npn13G2 Nx=1
xq10 qp mn es vss npn13G2 Nx=1
xq11 qn qp ls vss npn13G2 Nx=2
xq12 qp qn ls vss npn13G2 Nx=2

* The slave input pair kicks its old state back into the master through Cbc at
* every rising edge. Dummies cross-couple the same Cbc to cancel most of it,
* and without them the threshold followed the previous decision by several mV.
xqn1 qp mp mp vss npn13G2 Nx=1
xqn2 qn mn mn vss npn13G2 Nx=1

* slave clock pair
xq13 es ckp ts vss npn13G2 Nx=2
xq14 ls ckn ts vss npn13G2 Nx=2

* tails from 25 uA units, 1.8 mA for the master and 1.6 mA for the slave
xmbias ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmta tad ibias vss vss sg13_lv_nmos w=2u l=0.5u m=72 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmts tsd ibias vss vss sg13_lv_nmos w=2u l=0.5u m=64 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* 100 ohm between each clock pair and its tail drains
* The mirror drains carry about 100 fF. Straight on the clock-pair emitters,
* that charge was drawn back through the latch after every clock crossing,
* 2 mA on top of the tail for about 10 ps, and it set the worst dip of the
* master and slave nodes. The drains keep at least 0.47 V.
xrta ta tad vss rppd w=6u l=2.05u
xrts ts tsd vss rppd w=6u l=2.05u

* wiring
xcp1 mn vss cparasitic c=3f
xcp2 mp vss cparasitic c=3f
xcp3 qn vss cparasitic c=4f
xcp4 qp vss cparasitic c=4f
xcp5 offn vss cparasitic c=2f
xcp6 offp vss cparasitic c=2f
xcp7 lm vss cparasitic c=2f
xcp8 es vss cparasitic c=2f
xcp9 ls vss cparasitic c=2f
xcp10 ta vss cparasitic c=2f
xcp11 tm vss cparasitic c=2f
xcp12 ts vss cparasitic c=2f
xcp13 tad vss cparasitic c=1f
xcp14 tsd vss cparasitic c=1f
.ends sampler

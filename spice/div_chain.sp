* Shared clock chain for the deserialiser branches: 4 to 2 to 1 GHz CML, 1 GHz CMOS, 250 MHz word clock
.subckt div_chain ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 rst ibias vcc vdd vss

* Bias reference
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA

* 4 to 2 GHz, 0.5 mA a latch, 280 mV on 560 ohm
* The output latch opens as ck4p falls, so ck2 edges sit half a 4 GHz period after the data edges of the lane's demultiplexers.
xrhalf1p vcc half1p vss rppd w=1u l=1.91u
xrhalf1n vcc half1n vss rppd w=1u l=1.91u
xqhalf1dp half1n half2n half1_data vss npn13G2 Nx=1
xqhalf1dn half1p half2p half1_data vss npn13G2 Nx=1
xqhalf1hp half1n half1p half1_hold vss npn13G2 Nx=1
xqhalf1hn half1p half1n half1_hold vss npn13G2 Nx=1
xqhalf1c1 half1_data ck4p half1_tail vss npn13G2 Nx=1
xqhalf1c0 half1_hold ck4n half1_tail vss npn13G2 Nx=1
xqhalf1t half1_tail ibias half1_degen vss npn13G2 Nx=2
xrhalf1t half1_degen vss vss rppd w=2u l=1.69u
xchalf1p half1p vss cparasitic c=2f
xchalf1n half1n vss cparasitic c=2f

xrhalf2p vcc half2p vss rppd w=1u l=1.91u
xrhalf2n vcc half2n vss rppd w=1u l=1.91u
xqhalf2dp half2n half1p half2_data vss npn13G2 Nx=1
xqhalf2dn half2p half1n half2_data vss npn13G2 Nx=1
xqhalf2hp half2n half2p half2_hold vss npn13G2 Nx=1
xqhalf2hn half2p half2n half2_hold vss npn13G2 Nx=1
xqhalf2c1 half2_data ck4n half2_tail vss npn13G2 Nx=1
xqhalf2c0 half2_hold ck4p half2_tail vss npn13G2 Nx=1
xqhalf2t half2_tail ibias half2_degen vss npn13G2 Nx=2
xrhalf2t half2_degen vss vss rppd w=2u l=1.69u
xchalf2p half2p vss cparasitic c=2f
xchalf2n half2n vss cparasitic c=2f

* ck2 followers, 0.5 mA each
* A high latch output sits at vcc, so a sink straight under its follower would see vcc less
* one VBE (1.65 V at ff_cold). 280 ohm in each sink's collector takes off 140 mV.
xqfol2p vcc half2p ck2p vss npn13G2 Nx=1
xqfol2n vcc half2n ck2n vss npn13G2 Nx=1
xrdrop2p ck2p drop2p vss rppd w=2u l=1.91u
xrdrop2n ck2n drop2n vss rppd w=2u l=1.91u
xqsink2p drop2p ibias sink2p vss npn13G2 Nx=2
xqsink2n drop2n ibias sink2n vss npn13G2 Nx=2
xrsink2p sink2p vss vss rppd w=2u l=1.69u
xrsink2n sink2n vss vss rppd w=2u l=1.69u
xcck2p ck2p vss cparasitic c=10f
xcck2n ck2n vss cparasitic c=10f
* ck2 runs across four branches

* 2 to 1 GHz, 0.25 mA a latch, 280 mV on 1.12 kohm
* The output latch opens as ck2p falls, half a 2 GHz period after the first demultiplexer's outputs move.
xrquarter1p vcc quarter1p vss rppd w=1u l=4.09u
xrquarter1n vcc quarter1n vss rppd w=1u l=4.09u
xqquarter1dp quarter1n quarter2n quarter1_data vss npn13G2 Nx=1
xqquarter1dn quarter1p quarter2p quarter1_data vss npn13G2 Nx=1
xqquarter1hp quarter1n quarter1p quarter1_hold vss npn13G2 Nx=1
xqquarter1hn quarter1p quarter1n quarter1_hold vss npn13G2 Nx=1
xqquarter1c1 quarter1_data ck2p quarter1_tail vss npn13G2 Nx=1
xqquarter1c0 quarter1_hold ck2n quarter1_tail vss npn13G2 Nx=1
xqquarter1t quarter1_tail ibias quarter1_degen vss npn13G2 Nx=1
xrquarter1t quarter1_degen vss vss rppd w=2u l=3.66u
xcquarter1p quarter1p vss cparasitic c=2f
xcquarter1n quarter1n vss cparasitic c=2f

xrquarter2p vcc quarter2p vss rppd w=1u l=4.09u
xrquarter2n vcc quarter2n vss rppd w=1u l=4.09u
xqquarter2dp quarter2n quarter1p quarter2_data vss npn13G2 Nx=1
xqquarter2dn quarter2p quarter1n quarter2_data vss npn13G2 Nx=1
xqquarter2hp quarter2n quarter2p quarter2_hold vss npn13G2 Nx=1
xqquarter2hn quarter2p quarter2n quarter2_hold vss npn13G2 Nx=1
xqquarter2c1 quarter2_data ck2n quarter2_tail vss npn13G2 Nx=1
xqquarter2c0 quarter2_hold ck2p quarter2_tail vss npn13G2 Nx=1
xqquarter2t quarter2_tail ibias quarter2_degen vss npn13G2 Nx=1
xrquarter2t quarter2_degen vss vss rppd w=2u l=3.66u
xcquarter2p quarter2p vss cparasitic c=2f
xcquarter2n quarter2n vss cparasitic c=2f

* ck1 followers, 0.5 mA each, with the same 280 ohm under each
xqfol1p vcc quarter2p ck1p vss npn13G2 Nx=1
xqfol1n vcc quarter2n ck1n vss npn13G2 Nx=1
xrdrop1p ck1p drop1p vss rppd w=2u l=1.91u
xrdrop1n ck1n drop1n vss rppd w=2u l=1.91u
xqsink1p drop1p ibias sink1p vss npn13G2 Nx=2
xqsink1n drop1n ibias sink1n vss npn13G2 Nx=2
xrsink1p sink1p vss vss rppd w=2u l=1.69u
xrsink1n sink1n vss vss rppd w=2u l=1.69u
xcck1p ck1p vss cparasitic c=10f
xcck1n ck1n vss cparasitic c=10f

* Reference for the converter, sourced from vcc
xqmirror pmos_gate ibias mirror_degen vss npn13G2 Nx=1
xrmirror mirror_degen vss vss rppd w=1u l=5.56u
xmpdiode pmos_gate pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpout convert_bias pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* 8/0.5 um PMOS, so xqmirror keeps 0.9 V of Vce at ss_hot

* 1 GHz to CMOS
* Fed inverted, so ck1_cmos rises as ck1p falls, in the middle of the second demultiplexers' output bits.
xconvert quarter2n quarter2p ck1_local convert_bias vcc vdd vss level_conv
xbufck1 ck1_cmos ck1_local vdd vss sg13g2_buf_4
xinvck1 ck1_inverted ck1_local vdd vss sg13g2_inv_1
* Edge rates are kept down on purpose. A gate whose input edge is much faster than its own
* output can follow couples that edge through its gate-drain overlap and overshoots the rail,
* and at ff_cold vdd is only 60 mV below the 1.32 V terminal limit. So the clock buffers are
* sized to their loads (buf_4 and inv_1, not buf_8 and inv_2), and the counter's NOR inputs
* carry a 2 by 0.5 um MOS capacitor to each rail.
xcck1_cmos ck1_cmos vss cparasitic c=10f

* Divide by 4, Johnson counter with synchronous reset
* Its two flip-flops are flip_flop's circuit and sizes but for the master keepers, clocked
* on the falling edge of ck1_local from the two phases already here, so they need no clock
* inverter of their own. That inverter was the worst lv pair at ff_cold (1.31998 V), because it took the
* fast edge of xinvck1 into a light load. ck250 rises halfway between two shifts in
* the branches.
* counter flip-flop a, master open while ck1_local is high, slave while it is low
* The master keepers are 2 um long, half as strong as flip_flop's, because at ss and -40 C
* on a 1.14 V supply next_a arrives 0.39 ns before the master closes and could not
* overwrite a 1 um keeper in that time.
xmainputn next_a ck1_local a_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmainputp next_a ck1_inverted a_master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmamasterp a_master_inverted a_master vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmamastern a_master_inverted a_master vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmakeepp a_master a_master_inverted vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmakeepn a_master a_master_inverted vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmapassn a_master_inverted ck1_inverted a_slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmapassp a_master_inverted ck1_local a_slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmaoutp count_a a_slave vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmaoutn count_a a_slave vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmalatchp a_slave count_a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmalatchn a_slave count_a vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* counter flip-flop b, master open while ck1_local is high, slave while it is low
xmbinputn next_b ck1_local b_master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmbinputp next_b ck1_inverted b_master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmbmasterp b_master_inverted b_master vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmbmastern b_master_inverted b_master vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmbkeepp b_master b_master_inverted vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmbkeepn b_master b_master_inverted vss vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmbpassn b_master_inverted ck1_inverted b_slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmbpassp b_master_inverted ck1_local b_slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmboutp count_b b_slave vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmboutn count_b b_slave vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmblatchp b_slave count_b vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmblatchn b_slave count_b vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

xinva count_a_inverted count_a vdd vss sg13g2_inv_1
xnora next_a rst count_b vdd vss sg13g2_nor2_1
xnorb next_b rst count_a_inverted vdd vss sg13g2_nor2_1
* rst drives the NOR's upper PMOS, which stays on while the counter runs, so the node
* between the two PMOS never floats.
* next_a and next_b drive only a flip-flop's input transmission gate and overshot the rail by
* 127 mV at ff_cold. The capacitors slow the NOR inputs instead of their outputs, because a slow
* NOR output cannot write the flip-flop's master past its keeper at ss_hot.
xmslowan vss count_b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmslowap vdd count_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmslowbn vss count_a_inverted vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmslowbp vdd count_a_inverted vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Counter wires
* About 0.2 fF/um over each net's estimated run: 0.5 fF inside a flip-flop, 1 to 2 fF
* between the counter's gates, 3 fF for ck1_local and rst, which cross the converter
* and the counter.
xcck1_local ck1_local vss cparasitic c=3f
xcck1_inverted ck1_inverted vss cparasitic c=2f
xcrst rst vss cparasitic c=3f
xca_master a_master vss cparasitic c=0.5f
xca_master_inverted a_master_inverted vss cparasitic c=0.5f
xca_slave a_slave vss cparasitic c=0.5f
xcb_master b_master vss cparasitic c=0.5f
xcb_master_inverted b_master_inverted vss cparasitic c=0.5f
xcb_slave b_slave vss cparasitic c=0.5f
xccount_a count_a vss cparasitic c=2f
xccount_b count_b vss cparasitic c=2f
xccount_a_inverted count_a_inverted vss cparasitic c=1f
xcnext_a next_a vss cparasitic c=1f
xcnext_b next_b vss cparasitic c=1f

xbufck250 ck250 count_b vdd vss sg13g2_buf_4
xcck250 ck250 vss cparasitic c=10f

.ends div_chain

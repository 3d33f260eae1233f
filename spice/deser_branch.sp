* One deserialiser branch, 4 GBd HL stream to 16 bits at 250 MHz
.subckt deser_branch dp dn ck2p ck2n ck1p ck1n ck1_cmos ck250 q0 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15 ibias vcc vdd vss

* Bias reference and splitter
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA
xqmirror pmos_gate ibias mirror_degen vss npn13G2 Nx=1
xrmirror mirror_degen vss vss rppd w=1u l=5.56u
xmpdiode pmos_gate pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpfirst bias_first pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpsecond0 bias_second0 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpsecond1 bias_second1 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpconvert0 bias_convert0 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpconvert1 bias_convert1 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpconvert2 bias_convert2 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmpconvert3 bias_convert3 pmos_gate vcc vcc sg13_hv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* Each demultiplexer and converter takes its own 100 uA reference.
* The PMOS are 8/0.5 um so that the diode drops 1.3 V at 100 uA and xqmirror keeps 0.9 V of Vce
* at ss_hot. At 4/1 um it dropped 2.2 V and saturated xqmirror there.

* 4 to 2 GBd
xfirst dp dn ck2p ck2n evenp evenn oddp oddn bias_first vcc vss demux_1to2 rate=4

* 2 to 1 GBd
xsecond0 evenp evenn ck1p ck1n stream0p stream0n stream2p stream2n bias_second0 vcc vss demux_1to2 rate=2
xsecond1 oddp oddn ck1p ck1n stream1p stream1n stream3p stream3n bias_second1 vcc vss demux_1to2 rate=2
* stream k carries bits k, k+4, k+8 and k+12 of each word

* To CMOS
xconvert0 stream0p stream0n stream0 bias_convert0 vcc vdd vss level_conv
xconvert1 stream1p stream1n stream1 bias_convert1 vcc vdd vss level_conv
xconvert2 stream2p stream2n stream2 bias_convert2 vcc vdd vss level_conv
xconvert3 stream3p stream3n stream3 bias_convert3 vcc vdd vss level_conv

* Wires between the stages
* 3 fF where the first demultiplexer's outputs run to both second ones, 2 fF from each
* second demultiplexer to its converter and from each converter to its shift register.
xceven_p evenp vss cparasitic c=3f
xceven_n evenn vss cparasitic c=3f
xcodd_p oddp vss cparasitic c=3f
xcodd_n oddn vss cparasitic c=3f
xcstream0p stream0p vss cparasitic c=2f
xcstream0n stream0n vss cparasitic c=2f
xcstream1p stream1p vss cparasitic c=2f
xcstream1n stream1n vss cparasitic c=2f
xcstream2p stream2p vss cparasitic c=2f
xcstream2n stream2n vss cparasitic c=2f
xcstream3p stream3p vss cparasitic c=2f
xcstream3n stream3n vss cparasitic c=2f
xcstream0 stream0 vss cparasitic c=2f
xcstream1 stream1 vss cparasitic c=2f
xcstream2 stream2 vss cparasitic c=2f
xcstream3 stream3 vss cparasitic c=2f

* Local clock buffers
xbufshift shift_clock ck1_cmos vdd vss sg13g2_buf_4
xbufword word_clock ck250 vdd vss sg13g2_buf_4
xcshift shift_clock vss cparasitic c=10f
xcword word_clock vss cparasitic c=10f

* Shift registers at 1 GHz, stage 3 holds the oldest bit
xshift00 stream0 shift_clock shift00 vdd vss flip_flop
xshift01 shift00 shift_clock shift01 vdd vss flip_flop
xshift02 shift01 shift_clock shift02 vdd vss flip_flop
xshift03 shift02 shift_clock shift03 vdd vss flip_flop

xshift10 stream1 shift_clock shift10 vdd vss flip_flop
xshift11 shift10 shift_clock shift11 vdd vss flip_flop
xshift12 shift11 shift_clock shift12 vdd vss flip_flop
xshift13 shift12 shift_clock shift13 vdd vss flip_flop

xshift20 stream2 shift_clock shift20 vdd vss flip_flop
xshift21 shift20 shift_clock shift21 vdd vss flip_flop
xshift22 shift21 shift_clock shift22 vdd vss flip_flop
xshift23 shift22 shift_clock shift23 vdd vss flip_flop

xshift30 stream3 shift_clock shift30 vdd vss flip_flop
xshift31 shift30 shift_clock shift31 vdd vss flip_flop
xshift32 shift31 shift_clock shift32 vdd vss flip_flop
xshift33 shift32 shift_clock shift33 vdd vss flip_flop

* Word register at 250 MHz, q0 is the earliest bit
xword0 shift03 word_clock q0 vdd vss flip_flop
xword1 shift13 word_clock q1 vdd vss flip_flop
xword2 shift23 word_clock q2 vdd vss flip_flop
xword3 shift33 word_clock q3 vdd vss flip_flop
xword4 shift02 word_clock q4 vdd vss flip_flop
xword5 shift12 word_clock q5 vdd vss flip_flop
xword6 shift22 word_clock q6 vdd vss flip_flop
xword7 shift32 word_clock q7 vdd vss flip_flop
xword8 shift01 word_clock q8 vdd vss flip_flop
xword9 shift11 word_clock q9 vdd vss flip_flop
xword10 shift21 word_clock q10 vdd vss flip_flop
xword11 shift31 word_clock q11 vdd vss flip_flop
xword12 shift00 word_clock q12 vdd vss flip_flop
xword13 shift10 word_clock q13 vdd vss flip_flop
xword14 shift20 word_clock q14 vdd vss flip_flop
xword15 shift30 word_clock q15 vdd vss flip_flop

.ends deser_branch

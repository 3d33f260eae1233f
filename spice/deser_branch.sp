* One deserialiser branch, 4 GBd HL stream to 16 bits at 250 MHz
.subckt deser_branch dp dn ck2p ck2n ck1p ck1n ck1_cmos ck250 q0 q1 q2 q3 q4 q5 q6 q7
+ q8 q9 q10 q11 q12 q13 q14 q15 ibias vcc vdd vss

* Bias reference and splitter
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA
xqmirror pmos_gate ibias mirror_degen vss npn13G2 Nx=1
xrmirror mirror_degen vss vss rppd w=1u l=5.56u
xmpdiode pmos_gate pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpfirst bias_first pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpsecond0 bias_second0 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpsecond1 bias_second1 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpconvert0 bias_convert0 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpconvert1 bias_convert1 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpconvert2 bias_convert2 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpconvert3 bias_convert3 pmos_gate vcc vcc sg13_hv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Each demultiplexer and converter takes its own 100 uA reference.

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

* Local clock buffers
xbufshift shift_clock ck1_cmos vdd vss sg13g2_buf_4
xbufword word_clock ck250 vdd vss sg13g2_buf_4
xcshift shift_clock vss cparasitic c=10f
xcword word_clock vss cparasitic c=10f

* Shift registers at 1 GHz, stage 3 holds the oldest bit
xshift00 shift00 shift00_inverted shift_clock stream0 vdd vdd vss sg13g2_dfrbp_1
xshift01 shift01 shift01_inverted shift_clock shift00 vdd vdd vss sg13g2_dfrbp_1
xshift02 shift02 shift02_inverted shift_clock shift01 vdd vdd vss sg13g2_dfrbp_1
xshift03 shift03 shift03_inverted shift_clock shift02 vdd vdd vss sg13g2_dfrbp_1

xshift10 shift10 shift10_inverted shift_clock stream1 vdd vdd vss sg13g2_dfrbp_1
xshift11 shift11 shift11_inverted shift_clock shift10 vdd vdd vss sg13g2_dfrbp_1
xshift12 shift12 shift12_inverted shift_clock shift11 vdd vdd vss sg13g2_dfrbp_1
xshift13 shift13 shift13_inverted shift_clock shift12 vdd vdd vss sg13g2_dfrbp_1

xshift20 shift20 shift20_inverted shift_clock stream2 vdd vdd vss sg13g2_dfrbp_1
xshift21 shift21 shift21_inverted shift_clock shift20 vdd vdd vss sg13g2_dfrbp_1
xshift22 shift22 shift22_inverted shift_clock shift21 vdd vdd vss sg13g2_dfrbp_1
xshift23 shift23 shift23_inverted shift_clock shift22 vdd vdd vss sg13g2_dfrbp_1

xshift30 shift30 shift30_inverted shift_clock stream3 vdd vdd vss sg13g2_dfrbp_1
xshift31 shift31 shift31_inverted shift_clock shift30 vdd vdd vss sg13g2_dfrbp_1
xshift32 shift32 shift32_inverted shift_clock shift31 vdd vdd vss sg13g2_dfrbp_1
xshift33 shift33 shift33_inverted shift_clock shift32 vdd vdd vss sg13g2_dfrbp_1

* Word register at 250 MHz, q0 is the earliest bit
xword0 q0 q0_inverted word_clock shift03 vdd vdd vss sg13g2_dfrbp_1
xword1 q1 q1_inverted word_clock shift13 vdd vdd vss sg13g2_dfrbp_1
xword2 q2 q2_inverted word_clock shift23 vdd vdd vss sg13g2_dfrbp_1
xword3 q3 q3_inverted word_clock shift33 vdd vdd vss sg13g2_dfrbp_1
xword4 q4 q4_inverted word_clock shift02 vdd vdd vss sg13g2_dfrbp_1
xword5 q5 q5_inverted word_clock shift12 vdd vdd vss sg13g2_dfrbp_1
xword6 q6 q6_inverted word_clock shift22 vdd vdd vss sg13g2_dfrbp_1
xword7 q7 q7_inverted word_clock shift32 vdd vdd vss sg13g2_dfrbp_1
xword8 q8 q8_inverted word_clock shift01 vdd vdd vss sg13g2_dfrbp_1
xword9 q9 q9_inverted word_clock shift11 vdd vdd vss sg13g2_dfrbp_1
xword10 q10 q10_inverted word_clock shift21 vdd vdd vss sg13g2_dfrbp_1
xword11 q11 q11_inverted word_clock shift31 vdd vdd vss sg13g2_dfrbp_1
xword12 q12 q12_inverted word_clock shift00 vdd vdd vss sg13g2_dfrbp_1
xword13 q13 q13_inverted word_clock shift10 vdd vdd vss sg13g2_dfrbp_1
xword14 q14 q14_inverted word_clock shift20 vdd vdd vss sg13g2_dfrbp_1
xword15 q15 q15_inverted word_clock shift30 vdd vdd vss sg13g2_dfrbp_1

.ends deser_branch

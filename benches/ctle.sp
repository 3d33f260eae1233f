ctle bench: pad to second CTLE stage output over the 16 codes
.param b0=0 b1=0 b2=0 b3=0

* supplies, one ammeter a block
vcc vcc 0 dc {vcc}
vdd vdd 0 dc {vdd}
vmterm vcc vccterm dc 0
vmone vcc vccone dc 0
vmtwo vcc vcctwo dc 0
vref vcm 0 dc 1.4
ibone vcc ibone dc 100u
ibtwo vcc ibtwo dc 100u

* codes
vc0 c0 0 dc {b0*vdd}
vc1 c1 0 dc {b1*vdd}
vc2 c2 0 dc {b2*vdd}
vc3 c3 0 dc {b3*vdd}

* transmitter, 50 ohm a side, CM at 1.4 V
vtxcm txcm 0 dc 1.4
vtxp txp txcm dc 0 ac 0.5
vtxn txcm txn dc 0 ac 0.5
rtxp txp padp 50
rtxn txn padn 50

* receive path
xpadp padp linp vcc 0 rx_pad
xpadn padn linn vcc 0 rx_pad
xterm linp linn vcm vccterm 0 rx_term
xone linp linn midp midn c0 c1 c2 c3 ibone vccone 0 ctle_stage
xtwo midp midn outp outn c0 c1 c2 c3 ibtwo vcctwo 0 ctle_stage_cascode

* buffer core as load, with the inductors and routes of spice/buffer.sp
ibb1 vcc ibb1 dc 100u
ibb2 vcc ibb2 dc 100u
xbuf outp outn bmp bmn bop bon b1cp b1cn b1lp b1ln b2cp b2cn b2lp b2ln ibb1 ibb2 0 buffer_core
xlb1p b1cp bmp ind_q6 l=0.75n
xlb1n b1cn bmn ind_q6 l=0.75n
xls1p b1lp vcc ind_q6 l=1.1n
xls1n b1ln vcc ind_q6 l=1.1n
xlb2p b2cp bop ind_q6 l=1.1n
xlb2n b2cn bon ind_q6 l=1.1n
xls2p b2lp vcc ind_q6 l=1.3n
xls2n b2ln vcc ind_q6 l=1.3n
xcwop bop 0 cparasitic c=20f
xcwon bon 0 cparasitic c=20f

* cap switch replicas at gate vdd, 10 mV across
vrd rd 0 dc 0.01
xrs0 rd vdd 0 0 sg13_lv_nmos w=5.2u l=0.13u ng=2 ad=0.88p as=1.77p pd=5.9u ps=11.8u
vrd1 rd1 0 dc 0.01
xrs1 rd1 vdd 0 0 sg13_lv_nmos w=10.4u l=0.13u ng=4 ad=1.77p as=2.65p pd=11.8u ps=17.6u
vrd2 rd2 0 dc 0.01
xrs2 rd2 vdd 0 0 sg13_lv_nmos w=20.8u l=0.13u ng=8 ad=3.54p as=4.42p pd=23.6u ps=29.4u
vrd3 rd3 0 dc 0.01
xrs3 rd3 vdd 0 0 sg13_lv_nmos w=41.6u l=0.13u ng=16 ad=7.07p as=7.96p pd=47u ps=53u
* threshold replica at 100 nA W/L, diode-connected
irth 0 rth dc 4u
xrth rth rth 0 0 sg13_lv_nmos w=5.2u l=0.13u ng=2 ad=0.88p as=1.77p pd=5.9u ps=11.8u

* resistor switch replicas at the in-circuit gate and source, 10 mV across
esa1 sa1 0 xone.ma2 0 1
ega1 ga1 0 xone.ga 0 1
eda1 da1 sa1 vrda1 0 1
vrda1 vrda1 0 dc 0.01
xhsa1 da1 ga1 sa1 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=14u ps=14u
esb1 sb1 0 xone.mb2 0 1
egb1 gb1 0 xone.gb 0 1
edb1 db1 sb1 vrdb1 0 1
vrdb1 vrdb1 0 dc 0.01
xhsb1 db1 gb1 sb1 0 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=14u ps=21u
esa2 sa2 0 xtwo.ma2 0 1
ega2 ga2 0 xtwo.ga 0 1
eda2 da2 sa2 vrda2 0 1
vrda2 vrda2 0 dc 0.01
xhsa2 da2 ga2 sa2 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=14u ps=14u
esb2 sb2 0 xtwo.mb2 0 1
egb2 gb2 0 xtwo.gb 0 1
edb2 db2 sb2 vrdb2 0 1
vrdb2 vrdb2 0 dc 0.01
xhsb2 db2 gb2 sb2 0 sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=14u ps=21u
* hv threshold replica at 100 nA W/L, source at the in-circuit source
ihth sth hth dc 2.22u
esth sth 0 xone.ma2 0 1
xhth hth hth sth 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=14u ps=14u
ihth2 sth2 hth2 dc 2.22u
esth2 sth2 0 xtwo.ma2 0 1
xhth2 hth2 hth2 sth2 0 sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=14u ps=14u

.control
set num_threads=1

* operating point at code 0, where every resistor switch is on
op
let icc_term = i(vmterm)*1e3
let icc_one = i(vmone)*1e3
let icc_two = i(vmtwo)*1e3
echo "icc_term_ma = $&icc_term"
echo "icc_ctle_one_ma = $&icc_one"
echo "icc_ctle_two_ma = $&icc_two"
let ron_a1 = 0.01/(-i(eda1))
let ron_b1 = 0.01/(-i(edb1))
let ron_a2 = 0.01/(-i(eda2))
let ron_b2 = 0.01/(-i(edb2))
let vov_a1 = v(ga1) - v(sa1) - (v(hth) - v(sth))
let vov_b1 = v(gb1) - v(sb1) - (v(hth) - v(sth))
let vov_a2 = v(ga2) - v(sa2) - (v(hth2) - v(sth2))
let vov_b2 = v(gb2) - v(sb2) - (v(hth2) - v(sth2))
let vov_cap = v(vdd) - v(rth)
let ron_c0 = 0.01/(-i(vrd))
let ron_c1 = 0.01/(-i(vrd1))
let ron_c2 = 0.01/(-i(vrd2))
let ron_c3 = 0.01/(-i(vrd3))
echo "ron_res_c2_one_ohm = $&ron_a1"
echo "ron_res_c3_one_ohm = $&ron_b1"
echo "ron_res_c2_two_ohm = $&ron_a2"
echo "ron_res_c3_two_ohm = $&ron_b2"
echo "vov_res_c2_one_v = $&vov_a1"
echo "vov_res_c3_one_v = $&vov_b1"
echo "vov_res_c2_two_v = $&vov_a2"
echo "vov_res_c3_two_v = $&vov_b2"
echo "ron_cap_c0_ohm = $&ron_c0"
echo "ron_cap_c1_ohm = $&ron_c1"
echo "ron_cap_c2_ohm = $&ron_c2"
echo "ron_cap_c3_ohm = $&ron_c3"
echo "vov_cap_v = $&vov_cap"
let cm_one = (v(midp)+v(midn))/2
let cm_two = (v(outp)+v(outn))/2
let cm_term = v(xterm.cm)
echo "cm_term_v = $&cm_term"
echo "cm_one_v = $&cm_one"
echo "cm_two_v = $&cm_two"
let tail_one = v(xone.ep)
let tail_two = v(xtwo.ep)
echo "tail_one_v = $&tail_one"
echo "tail_two_v = $&tail_two"

* termination per side, from a 100 mV step on one side of the transmitter
alter vtxp dc = 0.1
op
let rterm = 50*(v(linp) - v(xterm.cm))/(v(txp) - v(padp))
echo "term_ohm = $&rterm"
alter vtxp dc = 0

* first-stage compression at code 0, 400 mV of DC differential at the pads against 10 mV
alter vtxp dc = 0.005
alter vtxn dc = 0.005
op
let padsmall = v(padp) - v(padn)
let gainsmall = (v(midp) - v(midn))/padsmall
set gainsmall = "$&gainsmall"
let drive = 0.005*0.4/padsmall
alter vtxp dc = $&drive
alter vtxn dc = $&drive
op
let padlarge = v(padp) - v(padn)
let gainlarge = (v(midp) - v(midn))/padlarge
let compression = db($gainsmall/gainlarge)
echo "pad_diff_large_v = $&padlarge"
echo "compression_one_db = $&compression"
alter vtxp dc = 0
alter vtxn dc = 0

* codes 0 to 15, boost at 8 GHz over the gain at 1 MHz
set boosts = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k0 = $code - 2*floor($code/2)
  let k1 = floor($code/2) - 2*floor($code/4)
  let k2 = floor($code/4) - 2*floor($code/8)
  let k3 = floor($code/8)
  alterparam b0 = $&k0
  alterparam b1 = $&k1
  alterparam b2 = $&k2
  alterparam b3 = $&k3
  reset
  ac lin 3 1e6 8e9
  let gain = db((v(outp)-v(outn))/(v(padp)-v(padn)))
  let boost = gain[2] - gain[0]
  let gdc = gain[0]
  echo "boost_db_code$code = $&boost"
  echo "gain_dc_db_code$code = $&gdc"
  set boosts = ( $boosts $&boost )
end
compose boostvec values $boosts
let bmin = vecmin(boostvec)
let bmax = vecmax(boostvec)
echo "boost_min_db = $&bmin"
echo "boost_max_db = $&bmax"

* ngspice keeps no CPU-time vector, so we read our own from /proc
shell python3 -c "import os; f = open('/proc/' + str(os.getppid()) + '/stat').read().split(); f = f if f[1] == '(ngspice)' else open('/proc/' + f[3] + '/stat').read().split(); print('cpu_s', chr(61), (int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end

* bias_gen testbench: operating point, output compliance, start-up from a slow and a fast supply ramp

* Supplies
* The DC values serve the operating point and the ramp serves the transient from 0 V.
vvcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
vvdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vvcc_term vcc_term 0 dc {vcc} pwl(0 0 1u {vcc})

xdut ibias0 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 ibias10 ibias11
+ ibias12 ibias13 ibias14 ibias15 ibias16 ibias17 ibias18 ibias19 ibias20 ibias21 ibias22 ibias23
+ vcm vcc vdd 0 bias_gen

* Output into a diode-connected npn over 2.5 kohm
* The resistor is the same 1 um rppd as R1, so its drop is the swing that a CML load of that value would see.
vsense0 ibias0 load0 0
xqload0 load0 load0 emit0 0 npn13G2 Nx=1
xrload0 emit0 0 0 rppd w=1u l=9.4u

* Outputs held at the ends of the port range
vlo ibias1 0 0.5
vhi ibias2 0 1.6

* Remaining outputs into npn and lv NMOS bias diodes
xqload3 ibias3 ibias3 emit3 0 npn13G2 Nx=1
xrload3 emit3 0 0 rppd w=1u l=4u
xqload4 ibias4 ibias4 emit4 0 npn13G2 Nx=1
xrload4 emit4 0 0 rppd w=1u l=4u
xqload5 ibias5 ibias5 emit5 0 npn13G2 Nx=1
xrload5 emit5 0 0 rppd w=1u l=4u
xqload6 ibias6 ibias6 emit6 0 npn13G2 Nx=1
xrload6 emit6 0 0 rppd w=1u l=4u
xqload7 ibias7 ibias7 emit7 0 npn13G2 Nx=1
xrload7 emit7 0 0 rppd w=1u l=4u
xqload8 ibias8 ibias8 emit8 0 npn13G2 Nx=1
xrload8 emit8 0 0 rppd w=1u l=4u
xqload9 ibias9 ibias9 emit9 0 npn13G2 Nx=1
xrload9 emit9 0 0 rppd w=1u l=4u
xqload10 ibias10 ibias10 emit10 0 npn13G2 Nx=1
xrload10 emit10 0 0 rppd w=1u l=4u
xqload11 ibias11 ibias11 emit11 0 npn13G2 Nx=1
xrload11 emit11 0 0 rppd w=1u l=4u
xqload12 ibias12 ibias12 emit12 0 npn13G2 Nx=1
xrload12 emit12 0 0 rppd w=1u l=4u
xmload13 ibias13 ibias13 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload14 ibias14 ibias14 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload15 ibias15 ibias15 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload16 ibias16 ibias16 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload17 ibias17 ibias17 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload18 ibias18 ibias18 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload19 ibias19 ibias19 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload20 ibias20 ibias20 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload21 ibias21 ibias21 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload22 ibias22 ibias22 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmload23 ibias23 ibias23 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* Termination, the load of vcm, on its own supply so that icc_ma is bias_gen alone
xterm termp termn vcm vcc_term 0 rx_term
xcpvcm vcm 0 cparasitic c=20f

* Second copy powered up in 1 ns and loaded as in the lane
vvccf vccf 0 dc {vcc} pwl(0 0 1n {vcc})
vvddf vddf 0 dc {vdd} pwl(0 0 1n {vdd})
vtx txcm 0 dc 1.4 pwl(0 0 1n 1.4)
xfast fib0 fib1 fib2 fib3 fib4 fib5 fib6 fib7 fib8 fib9 fib10 fib11
+ fib12 fib13 fib14 fib15 fib16 fib17 fib18 fib19 fib20 fib21 fib22 fib23
+ fvcm vccf vddf 0 bias_gen

vf0 fib0 fld0 0
xqf0 fld0 fld0 femit0 0 npn13G2 Nx=1
xrf0 femit0 0 0 rppd w=1u l=5.6u
vf1 fib1 fld1 0
xqf1 fld1 fld1 femit1 0 npn13G2 Nx=1
xrf1 femit1 0 0 rppd w=1u l=5.6u
vf2 fib2 fld2 0
xqf2 fld2 fld2 femit2 0 npn13G2 Nx=1
xrf2 femit2 0 0 rppd w=1u l=5.6u
vf3 fib3 fld3 0
xqf3 fld3 fld3 femit3 0 npn13G2 Nx=1
xrf3 femit3 0 0 rppd w=1u l=5.6u
vf4 fib4 fld4 0
xqf4 fld4 fld4 femit4 0 npn13G2 Nx=1
xrf4 femit4 0 0 rppd w=1u l=5.6u
vf5 fib5 fld5 0
xqf5 fld5 fld5 femit5 0 npn13G2 Nx=1
xrf5 femit5 0 0 rppd w=1u l=5.6u
vf6 fib6 fld6 0
xqf6 fld6 fld6 femit6 0 npn13G2 Nx=1
xrf6 femit6 0 0 rppd w=1u l=5.6u
vf7 fib7 fld7 0
xqf7 fld7 fld7 femit7 0 npn13G2 Nx=1
xrf7 femit7 0 0 rppd w=1u l=5.6u
vf8 fib8 fld8 0
xqf8 fld8 fld8 femit8 0 npn13G2 Nx=1
xrf8 femit8 0 0 rppd w=1u l=5.6u
vf9 fib9 fld9 0
xqf9 fld9 fld9 femit9 0 npn13G2 Nx=1
xrf9 femit9 0 0 rppd w=1u l=5.6u

vf10 fib10 fld10 0
xmf10 fld10 fld10 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf11 fib11 fld11 0
xmf11 fld11 fld11 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf12 fib12 fld12 0
xmf12 fld12 fld12 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf13 fib13 fld13 0
xmf13 fld13 fld13 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf14 fib14 fld14 0
xmf14 fld14 fld14 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf15 fib15 fld15 0
xmf15 fld15 fld15 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf16 fib16 fld16 0
xmf16 fld16 fld16 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf17 fib17 fld17 0
xmf17 fld17 fld17 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf18 fib18 fld18 0
xmf18 fld18 fld18 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
vf19 fib19 fld19 0
xmf19 fld19 fld19 0 0 sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Unused outputs
vfu20 fib20 vccf 0
vfu21 fib21 vccf 0
vfu22 fib22 vccf 0
vfu23 fib23 vccf 0

rtxp ftermp txcm 50
rtxn ftermn txcm 50
xfterm ftermp ftermn fvcm vccf 0 rx_term
xcpfvcm fvcm 0 cparasitic c=20f

.control
set num_threads=1

* Operating point
op
set vbg_op = "$&v(xdut.vbg)"
set iout_op = "$&i(vsense0)"
let vbg_v = v(xdut.vbg)
let iout_ua = i(vsense0) * 1e6
let iout_lo_ua = i(vlo) * 1e6
let iout_hi_ua = i(vhi) * 1e6
let vcm_v = v(vcm)
let swing_ref_mv = v(emit0) * 1e3
let icc_ma = -i(vvcc) * 1e3
print vbg_v iout_ua iout_lo_ua iout_hi_ua vcm_v swing_ref_mv icc_ma

* Both transients take Gear integration. The fast copy's 1 ns ramp runs inside the slow
* transient too, and under the trapezoidal rule it stopped at ss with bcs passives and 105 C.
option method=gear maxord=2 itl4=100

* Start-up from the supply ramp
tran 10n 10u
meas tran vbg_ramp_v find v(xdut.vbg) at=9.9u
meas tran iout_ramp_a find i(vsense0) at=9.9u
let startup_ok = 0
if abs(vbg_ramp_v - $vbg_op) < 0.01 * $vbg_op & abs(iout_ramp_a - $iout_op) < 0.01 * abs($iout_op)
  let startup_ok = 1
end
print startup_ok
let vbg_settled = 0.99 * $vbg_op
meas tran startup_time_s when v(xdut.vbg)=$&vbg_settled rise=1

* Start-up from a 1 ns ramp
* The lane has no DC operating point, so it starts from 0 V on every node.
tran 10p 30n 0 20p uic
meas tran fast_final_a find i(vf0) at=30n
let fast_outside = abs(i(vf0) / fast_final_a - 1) gt 0.02
let fast_start_ns = vecmax(time * fast_outside) * 1e9
let fast_start_ok = 0
if fast_start_ns < 8
  let fast_start_ok = 1
end
print fast_start_ns fast_start_ok

* Every loaded output and vcm at 8 ns against 30 ns
let fast_worst_pct = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  meas tran fast_early_a find i(vf$n) at=8n
  meas tran fast_late_a find i(vf$n) at=30n
  let fast_error_pct = abs(fast_early_a / fast_late_a - 1) * 100
  if fast_error_pct > fast_worst_pct
    let fast_worst_pct = fast_error_pct
  end
end
meas tran fast_vcm_early find v(fvcm) at=8n
meas tran fast_vcm_late find v(fvcm) at=30n
let fast_vcm_mv = abs(fast_vcm_early - fast_vcm_late) * 1e3
print fast_worst_pct fast_vcm_mv

* CPU time
* ngspice keeps no CPU-time vector, so the deck reads its own from /proc.
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if s[1] == '(ngspice)' else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end

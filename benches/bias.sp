* bias_gen testbench: operating point, output compliance and start-up from a supply ramp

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

* CPU time
* ngspice keeps no CPU-time vector, so the deck reads its own from /proc.
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if s[1] == '(ngspice)' else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end

I/Q phase of the loaded ring at the 8 GHz codes

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* ring, DACs and proportional path
xdac iband ifine b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 ibdac vcc vdd 0 osc_dac
xring ip in qp qn iband ifine upp upn iprop rng ibring vcc 0 ring_osc
xprop ep en lp ln upp upn iprop vcc 0 prop_path
ibd vcc ibdac dc 100u
ibr vcc ibring dc 100u

* early and late from a high-level CML source
vep epx 0 {vcc-0.3}
ven enx 0 {vcc}
vlp lpx 0 {vcc-0.3}
vln lnx 0 {vcc}
xre1 epx ep 0 rppd w=4u l=0.7u
xre2 enx en 0 rppd w=4u l=0.7u
xre3 lpx lp 0 rppd w=4u l=0.7u
xre4 lnx ln 0 rppd w=4u l=0.7u

* clock buffers
xbi ip in ckip ckin ibi vcc 0 clk_buf
xbq qp qn ckqp ckqn ibq vcc 0 clk_buf
ibi vcc ibi dc 100u
ibq vcc ibq dc 100u

* data and edge samplers and the divider, on their own bias
vdh dh 0 {vcc-0.05}
vdl dl 0 {vcc-0.3}
xdata0 dh dl ckip ckin d0p d0n d0offp d0offn ibd0 vcc 0 sampler
xdata1 dl dh ckin ckip d1p d1n d1offp d1offn ibd1 vcc 0 sampler
xedge0 dh dl ckqp ckqn e0p e0n e0offp e0offn ibe0 vcc 0 sampler
xedge1 dl dh ckqn ckqp e1p e1n e1offp e1offn ibe1 vcc 0 sampler
xdiv ckip ckin d4p d4n ibdiv vcc 0 div2
ibd0 vcc ibd0 dc 100u
ibd1 vcc ibd1 dc 100u
ibe0 vcc ibe0 dc 100u
ibe1 vcc ibe1 dc 100u
ibdiv vcc ibdiv dc 100u

* clock wires
xw1 ckip 0 cparasitic c=20f
xw2 ckin 0 cparasitic c=20f
xw3 ckqp 0 cparasitic c=20f
xw4 ckqn 0 cparasitic c=20f

* 8 GHz codes at tt from the osc bench
.param slow=0 band=1 fine=40
vrng rng 0 {vdd*slow}
vb0 b0 0 {vdd*floor(band/1)-2*vdd*floor(band/2)}
vb1 b1 0 {vdd*floor(band/2)-2*vdd*floor(band/4)}
vb2 b2 0 {vdd*floor(band/4)-2*vdd*floor(band/8)}
vb3 b3 0 {vdd*floor(band/8)-2*vdd*floor(band/16)}
vb4 b4 0 {vdd*floor(band/16)-2*vdd*floor(band/32)}
vf0 f0 0 {vdd*floor(fine/1)-2*vdd*floor(fine/2)}
vf1 f1 0 {vdd*floor(fine/2)-2*vdd*floor(fine/4)}
vf2 f2 0 {vdd*floor(fine/4)-2*vdd*floor(fine/8)}
vf3 f3 0 {vdd*floor(fine/8)-2*vdd*floor(fine/16)}
vf4 f4 0 {vdd*floor(fine/16)-2*vdd*floor(fine/32)}
vf5 f5 0 {vdd*floor(fine/32)-2*vdd*floor(fine/64)}

* start on the quadrature orbit, I balanced and Q at full swing
.ic v(ip)={vcc-0.15} v(in)={vcc-0.15} v(qp)={vcc} v(qn)={vcc-0.3}

.control
set num_threads=1
tran 1p 3n 1n
meas tran ia when v(ip)=v(in) rise=2
meas tran ib when v(ip)=v(in) rise=10
meas tran ca when v(ckip)=v(ckin) rise=2
meas tran cb when v(ckip)=v(ckin) rise=10
let ring_start = ia
let clock_start = ca
meas tran qa when v(qp)=v(qn) rise=1 td=$&ring_start
meas tran qb when v(qp)=v(qn) rise=9 td=$&ring_start
meas tran da when v(ckqp)=v(ckqn) rise=1 td=$&clock_start
meas tran db when v(ckqp)=v(ckqn) rise=9 td=$&clock_start
let period = (ib-ia)/8
let ring_phase = ((qa+qb)/2-(ia+ib)/2)/period*360
let clock_phase = ((da+db)/2-(ca+cb)/2)/period*360
let freq_ghz = 1/period/1e9
let error_deg = ring_phase-90
let clock_error_deg = clock_phase-90
echo "freq_ghz = $&freq_ghz"
echo "error_deg = $&error_deg"
echo "clock_error_deg = $&clock_error_deg"
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if s[1] == '(ngspice)' else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end

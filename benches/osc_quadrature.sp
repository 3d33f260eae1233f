I/Q phase of the ring at the 8 GHz codes, with the lane's clock loads and bias

* supplies from zero, as the lane powers up
vgnd vss 0 0
vcc vcc 0 pwl(0 0 1n {vcc})
vdd vdd 0 pwl(0 0 1n {vdd})

* bias and the clock chain, as in the lane, outputs for the data path parked on vcc
xbias vcc vcc vcc vcc ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 vcc ib16 vcc vcc vcc
+ ib20 ib21 vcc vcc vcm vcc vdd vss bias_gen
xring ringip ringin ringqp ringqn iin ilat upp upn iprop range vcc vss ring_osc
xoscdac iin ilat band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ib11 ib10 vdd vss osc_dac
xclki ringip ringin ckip ckin ib12 vcc vss clk_buf
xclkq ringqp ringqn ckqp ckqn ib13 vcc vss clk_buf

* each buffer's copy of the other one's load, as in the lane
* detector clock pairs on Q, Nx=1 with m=6 lv tails as in alexander_pd
* The reference copies the detector's own npn and lv stack on ib14, so the tails carry the
* same current as the detector's. Its collector is on the dummy's follower to keep Vce under 1.6 V.
xqdummy_ref qdummy_top ib14 qdummy_ref vss npn13G2 Nx=1
xmqdummy_ref qdummy_ref qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* about 1.75 mA, Nx=4 for about the VBE of the detector latches above their clock pairs
xqdummy_top vcc vcc qdummy_top vss npn13G2 Nx=4
xqdummy0p qdummy_top ckqp qdummy_tail0 vss npn13G2 Nx=1
xqdummy0n qdummy_top ckqn qdummy_tail0 vss npn13G2 Nx=1
xmqdummy0 qdummy_tail0 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy1p qdummy_top ckqp qdummy_tail1 vss npn13G2 Nx=1
xqdummy1n qdummy_top ckqn qdummy_tail1 vss npn13G2 Nx=1
xmqdummy1 qdummy_tail1 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy2p qdummy_top ckqp qdummy_tail2 vss npn13G2 Nx=1
xqdummy2n qdummy_top ckqn qdummy_tail2 vss npn13G2 Nx=1
xmqdummy2 qdummy_tail2 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy3p qdummy_top ckqp qdummy_tail3 vss npn13G2 Nx=1
xqdummy3n qdummy_top ckqn qdummy_tail3 vss npn13G2 Nx=1
xmqdummy3 qdummy_tail3 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy4p qdummy_top ckqp qdummy_tail4 vss npn13G2 Nx=1
xqdummy4n qdummy_top ckqn qdummy_tail4 vss npn13G2 Nx=1
xmqdummy4 qdummy_tail4 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy5p qdummy_top ckqp qdummy_tail5 vss npn13G2 Nx=1
xqdummy5n qdummy_top ckqn qdummy_tail5 vss npn13G2 Nx=1
xmqdummy5 qdummy_tail5 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy6p qdummy_top ckqp qdummy_tail6 vss npn13G2 Nx=1
xqdummy6n qdummy_top ckqn qdummy_tail6 vss npn13G2 Nx=1
xmqdummy6 qdummy_tail6 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy7p qdummy_top ckqp qdummy_tail7 vss npn13G2 Nx=1
xqdummy7n qdummy_top ckqn qdummy_tail7 vss npn13G2 Nx=1
xmqdummy7 qdummy_tail7 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy8p qdummy_top ckqp qdummy_tail8 vss npn13G2 Nx=1
xqdummy8n qdummy_top ckqn qdummy_tail8 vss npn13G2 Nx=1
xmqdummy8 qdummy_tail8 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xqdummy9p qdummy_top ckqp qdummy_tail9 vss npn13G2 Nx=1
xqdummy9n qdummy_top ckqn qdummy_tail9 vss npn13G2 Nx=1
xmqdummy9 qdummy_tail9 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=6 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* div2's clock pairs on I, 1 mA each, 100 ohm and an lv tail of 40 units as in div2
* Their gates share the detector dummy's reference, whose units match div2's ref_lv.
* 2 mA, Nx=4 as above
xidummy_top vcc vcc idummy_top vss npn13G2 Nx=4
xidummy0p idummy_top ckip idummy_tail0 vss npn13G2 Nx=1
xidummy0n idummy_top ckin idummy_tail0 vss npn13G2 Nx=1
xridummy0t idummy_tail0 idummy_drain0 vss rppd w=4u l=1.3u
xmidummy0t idummy_drain0 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=40 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xidummy1p idummy_top ckip idummy_tail1 vss npn13G2 Nx=1
xidummy1n idummy_top ckin idummy_tail1 vss npn13G2 Nx=1
xridummy1t idummy_tail1 idummy_drain1 vss rppd w=4u l=1.3u
xmidummy1t idummy_drain1 qdummy_ref vss vss sg13_lv_nmos w=2u l=0.5u m=40 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* samplers, every one with an offset DAC at code zero, the phase detector and the divider
xsd0 samplep samplen ckip ckin d0p d0n offip offin ib4 vcc vss sampler
xsd1 samplep samplen ckin ckip d1p d1n offbp offbn ib5 vcc vss sampler
xse0 samplep samplen ckqp ckqn e0p e0n offqp offqn ib6 vcc vss sampler
xse1 samplep samplen ckqn ckqp e1p e1n offqbp offqbn ib7 vcc vss sampler
xdaci offip offin 0 0 0 0 0 0 ib8 vcc vdd vss offset_dac
xdacb offbp offbn 0 0 0 0 0 0 ib9 vcc vdd vss offset_dac
xdacq offqp offqn 0 0 0 0 0 0 ib20 vcc vdd vss offset_dac
xdacqb offqbp offqbn 0 0 0 0 0 0 ib21 vcc vdd vss offset_dac
xpd d0p d0n e0p e0n d1p d1n e1p e1n ckip ckin earlyp earlyn latep laten ib14 vcc vss alexander_pd
xdiv2 ckqp ckqn ck4p ck4n ib16 vcc vss div2

* proportional path held neutral by a high-level CML source
xprop epb enb lpb lnb upp upn iprop vcc vss prop_path
vepx epx 0 pwl(0 0 1n {vcc-0.3})
venx enx 0 pwl(0 0 1n {vcc})
vlpx lpx 0 pwl(0 0 1n {vcc-0.3})
vlnx lnx 0 pwl(0 0 1n {vcc})
xrep epx epb vss rppd w=4u l=0.7u
xren enx enb vss rppd w=4u l=0.7u
xrlp lpx lpb vss rppd w=4u l=0.7u
xrln lnx lnb vss rppd w=4u l=0.7u

* buffer output held at one level, so the phase detector stays neutral
vdatap datap 0 pwl(0 0 1n {vcc-0.02})
vdatan datan 0 pwl(0 0 1n {vcc-0.28})
xrdp datap samplep vss rppd w=2u l=1.8u
xrdn datan samplen vss rppd w=2u l=1.8u

* 8 GHz code at tt from the osc bench on the schematic
.param slow=0 band=21 fine=35
vrange range 0 {vdd*slow}
vb0 band0 0 {vdd*floor(band/1)-2*vdd*floor(band/2)}
vb1 band1 0 {vdd*floor(band/2)-2*vdd*floor(band/4)}
vb2 band2 0 {vdd*floor(band/4)-2*vdd*floor(band/8)}
vb3 band3 0 {vdd*floor(band/8)-2*vdd*floor(band/16)}
vb4 band4 0 {vdd*floor(band/16)-2*vdd*floor(band/32)}
vf0 fine0 0 {vdd*floor(fine/1)-2*vdd*floor(fine/2)}
vf1 fine1 0 {vdd*floor(fine/2)-2*vdd*floor(fine/4)}
vf2 fine2 0 {vdd*floor(fine/4)-2*vdd*floor(fine/8)}
vf3 fine3 0 {vdd*floor(fine/8)-2*vdd*floor(fine/16)}
vf4 fine4 0 {vdd*floor(fine/16)-2*vdd*floor(fine/32)}
vf5 fine5 0 {vdd*floor(fine/32)-2*vdd*floor(fine/64)}

* a small imbalance starts the ring, which a noiseless simulation would leave balanced
.ic v(ringqp)=0.05 v(ringqn)=0
.option klu itl4=100
.save v(ringip) v(ringin) v(ringqp) v(ringqn) v(ckip) v(ckin) v(ckqp) v(ckqn)

.control
set num_threads=1

* The ring swings once bias_gen has settled, about 5 ns after the supplies
* start. The run pauses every half nanosecond until then, and goes on only
* to the end of the eight periods measured. They start 1 ns after the first
* swing, where every mismatch sample's I/Q error was within 0.05 degrees of
* its value at 8 ns.
let opening = 0
let now = 4.5e-9
let limit = 9e-9
stop when time > $&now
tran 4p 12n 0 4p uic
let ring = v(ringip) - v(ringin)
while vecmax(ring) lt 0.1
  if now ge limit
    echo "Error: the ring does not swing by $&limit s"
    quit 1
  end
  let now = now + 0.5e-9
  delete all
  stop when time > $&now
  resume
  let ring = v(ringip) - v(ringin)
end
meas tran first when ring=0.1 rise=1
let opening = first + 1e-9
* nine periods and a quarter, and the clock buffer's delay, at the slowest
* ring of the mismatch samples (6.8 GHz)
let now = opening + 1.5e-9
delete all
stop when time > $&now
resume

* Each window opens 30 ps before its first rising crossing, because ngspice
* interpolates a crossing in the time step after td from td's own point, which
* moved one sample's error by 0.13 degrees.
meas tran ring_first when v(ringip)=v(ringin) rise=1 td=$&opening
meas tran clock_first when v(ckip)=v(ckin) rise=1 td=$&opening
let ring_window = ring_first - 30e-12
let clock_window = clock_first - 30e-12
meas tran ia when v(ringip)=v(ringin) rise=1 td=$&ring_window
meas tran ib when v(ringip)=v(ringin) rise=9 td=$&ring_window
meas tran ca when v(ckip)=v(ckin) rise=1 td=$&clock_window
meas tran cb when v(ckip)=v(ckin) rise=9 td=$&clock_window
let ring_start = ia
let clock_start = ca
meas tran qa when v(ringqp)=v(ringqn) rise=1 td=$&ring_start
meas tran qb when v(ringqp)=v(ringqn) rise=9 td=$&ring_start
meas tran da when v(ckqp)=v(ckqn) rise=1 td=$&clock_start
meas tran db when v(ckqp)=v(ckqn) rise=9 td=$&clock_start
let period = (ib-ia)/8
let freq_ghz = 1/period/1e9
let error_deg = ((qa+qb)/2-(ia+ib)/2)/period*360-90
let clock_error_deg = ((da+db)/2-(ca+cb)/2)/period*360-90
let swing_ns = first*1e9
echo "freq_ghz = $&freq_ghz"
echo "error_deg = $&error_deg"
echo "clock_error_deg = $&clock_error_deg"
echo "swing_ns = $&swing_ns"
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read().split(); p = p if s[1] == '(ngspice)' else int(s[3]); s = open('/proc/%d/stat' % p).read().split(); print('cpu_s', chr(61), (int(s[13]) + int(s[14])) / os.sysconf('SC_CLK_TCK'))"
.endc
.end

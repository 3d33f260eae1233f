* cavpeak-rx lane, pad to four 4 GBd streams
.include buffer.sp

.subckt lane padp padn
+ ctle0 ctle1 ctle2 ctle3
+ offi0 offi1 offi2 offi3 offi4 offisign
+ offb0 offb1 offb2 offb3 offb4 offbsign
+ band0 band1 band2 band3 band4
+ fine0 fine1 fine2 fine3 fine4 fine5 range rst
+ d4g0p d4g0n d4g1p d4g1n d4g2p d4g2n d4g3p d4g3n
+ ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 qearlyp qearlyn qlatep qlaten
+ ibdeser0 ibdeser1 vcc vdd vss

* bias, the last two outputs for deserialiser branches outside the lane
xbias ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15 ib16 ib17 ib18 ib19
+ ib20 ib21 ibdeser0 ibdeser1 vcm vcc vdd vss bias_gen

* pads and termination
xpadp padp inp vcc vss rx_pad
xpadn padn inn vcc vss rx_pad
xterm inp inn vcm vcc vss rx_term

* equaliser
xctle1 inp inn c1p c1n ctle0 ctle1 ctle2 ctle3 ib0 vcc vss ctle_stage
xctle2 c1p c1n c2p c2n ctle0 ctle1 ctle2 ctle3 ib1 vcc vss ctle_stage_cascode

* buffer, with its network values and wires in its own subckt, which the
* buffer bench measures as it stands
xbuf c2p c2n samplep samplen ib2 ib3 vcc vss buffer

* samplers, data on I and IB, edges on Q and QB
* Each edge sampler carries an offset_dac held at code zero, so all four see
* the same bleeds and emitter load and the phase detector compares like with
* like. Their references are bias_gen's outputs 20 and 21.
xsd0 samplep samplen ckip ckin d0p d0n offip offin ib4 vcc vss sampler
xsd1 samplep samplen ckin ckip d1p d1n offbp offbn ib5 vcc vss sampler
xse0 samplep samplen ckqp ckqn e0p e0n offqp offqn ib6 vcc vss sampler
xse1 samplep samplen ckqn ckqp e1p e1n offqbp offqbn ib7 vcc vss sampler
xdaci offip offin offi0 offi1 offi2 offi3 offi4 offisign ib8 vcc vdd vss offset_dac
xdacb offbp offbn offb0 offb1 offb2 offb3 offb4 offbsign ib9 vcc vdd vss offset_dac
xdacq offqp offqn vss vss vss vss vss vss ib20 vcc vdd vss offset_dac
xdacqb offqbp offqbn vss vss vss vss vss vss ib21 vcc vdd vss offset_dac

* clock
xring ringip ringin ringqp ringqn iin ilat upp upn iprop range vcc vss ring_osc
xoscdac iin ilat band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 ib11 ib10 vdd vss osc_dac
xclki ringip ringin ckip ckin ib12 vcc vss clk_buf
xclkq ringqp ringqn ckqp ckqn ib13 vcc vss clk_buf

* clock loads balanced between I and Q
* The detector's ten latch clock pairs load ckip and div2's two load ckqp, which put the
* samplers' I and Q 4 degrees apart at tt. Each buffer therefore also carries a copy of
* the other one's load: the detector's clock pairs on Q and div2's on I. Their collectors
* go to a follower with its base at vcc, which holds them at 1.67 V at tt, where the real
* ones average 1.68 to 1.75 V.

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

* clock recovery
xpd d0p d0n e0p e0n d1p d1n e1p e1n ckip ckin earlyp earlyn latep laten ib14 vcc vss alexander_pd
* prop_path takes its reference from the ring, so the step follows the band
xprop earlyp earlyn latep laten upp upn iprop vcc vss prop_path
xel earlyp earlyn latep laten ck1p ck1n qearlyp qearlyn qlatep qlaten ib15 vcc vss el_latch

* demultiplexers and clock chain
* div2 runs from Q, so the demultiplexers sample midway between the I and IB streams' edges.
xdiv2 ckqp ckqn ck4p ck4n ib16 vcc vss div2
xdm0 d0p d0n ck4p ck4n d4g0p d4g0n d4g2p d4g2n ib17 vcc vss demux_1to2 rate=8
xdm1 d1p d1n ck4p ck4n d4g1p d4g1n d4g3p d4g3n ib18 vcc vss demux_1to2 rate=8
xchain ck4p ck4n ck2p ck2n ck1p ck1n ck1_cmos ck250 rst ib19 vcc vdd vss div_chain
.ends lane

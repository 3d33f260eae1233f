* ring clock buffer, high-level in, low-level out
.subckt clk_buf inp inn outp outn ibias vcc vss

* limiting pair, 125 ohm loads for 0.3 V
* The shared 42 ohm drops the collectors 0.1 V so that the followers land the
* clock near 1.45 V even at ff_cold. Each side is four Nx=1 instances because
* the kit's HBT mismatch is drawn per instance, whatever its Nx. More would load
* the ring: eight a side took it from 8.0 to 6.9 GHz at tt.
xrs vcc top vss rppd w=8u l=1.17u
xr1 top cn vss rppd w=4u l=1.8u
xr2 top cp vss rppd w=4u l=1.8u
xq1a cn inp tail vss npn13G2 Nx=1
xq1b cn inp tail vss npn13G2 Nx=1
xq1c cn inp tail vss npn13G2 Nx=1
xq1d cn inp tail vss npn13G2 Nx=1
xq2a cp inn tail vss npn13G2 Nx=1
xq2b cp inn tail vss npn13G2 Nx=1
xq2c cp inn tail vss npn13G2 Nx=1
xq2d cp inn tail vss npn13G2 Nx=1

* output followers, 1.5 mA a side for the sampler and divider clock loads
* Six Nx=1 followers and three sinks a side, because their per-instance spread
* skews the clock's duty cycle. With two and one, the samplers' I to Q spread
* by 2.3 degrees rms over mismatch at tt, against 0.46 at the ring.
xq3a vcc cp outp vss npn13G2 Nx=1
xq3b vcc cp outp vss npn13G2 Nx=1
xq3c vcc cp outp vss npn13G2 Nx=1
xq3d vcc cp outp vss npn13G2 Nx=1
xq3e vcc cp outp vss npn13G2 Nx=1
xq3f vcc cp outp vss npn13G2 Nx=1
xq4a vcc cn outn vss npn13G2 Nx=1
xq4b vcc cn outn vss npn13G2 Nx=1
xq4c vcc cn outn vss npn13G2 Nx=1
xq4d vcc cn outn vss npn13G2 Nx=1
xq4e vcc cn outn vss npn13G2 Nx=1
xq4f vcc cn outn vss npn13G2 Nx=1

* wires
xw1 cp vss cparasitic c=3f
xw2 cn vss cparasitic c=3f
xw3 tail vss cparasitic c=2f

* tails from the 100 uA reference, 2.4 mA for the pair and 1.5 mA a follower
xqb ibias ibias eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=1u l=7.6u
xqt tail ibias et vss npn13G2 Nx=8
xrt et vss vss rppd w=20u l=5.4u
xqf1a outp ibias ef1a vss npn13G2 Nx=2
xrf1a ef1a vss vss rppd w=4u l=5.2u
xqf1b outp ibias ef1b vss npn13G2 Nx=2
xrf1b ef1b vss vss rppd w=4u l=5.2u
xqf1c outp ibias ef1c vss npn13G2 Nx=2
xrf1c ef1c vss vss rppd w=4u l=5.2u
xqf2a outn ibias ef2a vss npn13G2 Nx=2
xrf2a ef2a vss vss rppd w=4u l=5.2u
xqf2b outn ibias ef2b vss npn13G2 Nx=2
xrf2b ef2b vss vss rppd w=4u l=5.2u
xqf2c outn ibias ef2c vss npn13G2 Nx=2
xrf2c ef2c vss vss rppd w=4u l=5.2u
.ends clk_buf

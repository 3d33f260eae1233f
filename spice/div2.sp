* CML divide-by-two with a 4 GHz buffer, LL clock in, LL clock out
.subckt div2 ckp ckn outp outn ibias vcc vss

* Bias reference
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA

* lv reference for the latch tails, turned round by an hv mirror
* An npn tail under the low-level clock had its base one VBE and 0.15 V up and
* its collector one VBE below the clock, 0.37 to 0.49 V of forward
* base-collector bias, so the latch tails are lv mirrors.
xqcopy turn ibias copy_degen vss npn13G2 Nx=1
xrcopy copy_degen vss vss rppd w=1u l=5.56u
xpturn turn turn vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.02u ps=16.02u
xpref ref_lv turn vcc vcc sg13_hv_pmos w=10u l=0.5u ng=2 ad=2.55p as=2.55p pd=16.02u ps=16.02u
xmref ref_lv ref_lv vss vss sg13_lv_nmos w=2u l=0.5u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcref ref_lv vss cparasitic c=10f
xcturn turn vss cparasitic c=2f

* Divider loop, 1 mA a latch, 180 mV on 180 ohm
* At 280 and 200 mV the hold pairs reached 0.30 and 0.29 V of forward
* base-collector bias at ff_cold, because the nodes dip about 90 mV past the
* static swing after each clock crossing.
xrfirstp vcc firstp vss rppd w=1u l=0.43u
xrfirstn vcc firstn vss rppd w=1u l=0.43u
xqfirstdp firstn secondn first_data vss npn13G2 Nx=1
xqfirstdn firstp secondp first_data vss npn13G2 Nx=1
xqfirsthp firstn firstp first_hold vss npn13G2 Nx=1
xqfirsthn firstp firstn first_hold vss npn13G2 Nx=1
xqfirstc1 first_data ckp first_tail vss npn13G2 Nx=1
xqfirstc0 first_hold ckn first_tail vss npn13G2 Nx=1
xcfirstp firstp vss cparasitic c=2f
xcfirstn firstn vss cparasitic c=2f

xrsecondp vcc secondp vss rppd w=1u l=0.43u
xrsecondn vcc secondn vss rppd w=1u l=0.43u
xqseconddp secondn firstp second_data vss npn13G2 Nx=1
xqseconddn secondp firstn second_data vss npn13G2 Nx=1
xqsecondhp secondn secondp second_hold vss npn13G2 Nx=1
xqsecondhn secondp secondn second_hold vss npn13G2 Nx=1
xqsecondc1 second_data ckn second_tail vss npn13G2 Nx=1
xqsecondc0 second_hold ckp second_tail vss npn13G2 Nx=1
xcsecondp secondp vss cparasitic c=2f
xcsecondn secondn vss cparasitic c=2f

* Latch tails, 100 ohm between each clock pair and its mirror drain
* The resistor keeps the drain capacitance off the clock-pair emitters, as in
* the sampler, and leaves the drain at least 0.52 V.
xrfirstt first_tail first_drain vss rppd w=4u l=1.3u
xmfirstt first_drain ref_lv vss vss sg13_lv_nmos w=2u l=0.5u m=40 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrsecondt second_tail second_drain vss rppd w=4u l=1.3u
xmsecondt second_drain ref_lv vss vss sg13_lv_nmos w=2u l=0.5u m=40 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcfirstt first_drain vss cparasitic c=1f
xcsecondt second_drain vss cparasitic c=1f

* Buffer, 2 mA, 220 mV on 110 ohm
xrbufp vcc bufp vss rppd w=2u l=0.58u
xrbufn vcc bufn vss rppd w=2u l=0.58u
xqbufp bufn firstp buf_tail vss npn13G2 Nx=2
xqbufn bufp firstn buf_tail vss npn13G2 Nx=2
* The pair's emitters sit one VBE below a high level, so the tail takes 100 ohm
* (0.2 V) in its collector to stay under 1.6 V at ff_cold.
xrbufc buf_tail buf_collector vss rppd w=4u l=1.28u
xqbuft buf_collector ibias buf_degen vss npn13G2 Nx=8
xrbuft buf_degen vss vss rppd w=4u l=0.71u
xcbufp bufp vss cparasitic c=3f
xcbufn bufn vss cparasitic c=3f

* Emitter followers to LL, 1 mA each
* A high buffer output sits at vcc, so a sink straight under its follower would see vcc less
* one VBE (1.62 V at ff_cold). 150 ohm in each sink's collector takes off 150 mV.
xqfolp vcc bufp outp vss npn13G2 Nx=2
xqfoln vcc bufn outn vss npn13G2 Nx=2
xrdropp outp dropp vss rppd w=4u l=2.05u
xrdropn outn dropn vss rppd w=4u l=2.05u
xqsinkp dropp ibias sinkp_degen vss npn13G2 Nx=4
xrsinkp sinkp_degen vss vss rppd w=2u l=0.71u
xqsinkn dropn ibias sinkn_degen vss npn13G2 Nx=4
xrsinkn sinkn_degen vss vss rppd w=2u l=0.71u
xcoutp outp vss cparasitic c=5f
xcoutn outn vss cparasitic c=5f
* outp/outn run to two demultiplexers and the divider chain

.ends div2

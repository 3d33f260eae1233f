* CML divide-by-two with a 4 GHz buffer, LL clock in, LL clock out
.subckt div2 ckp ckn outp outn ibias vcc vss

* Bias reference
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA

* Divider loop, 1 mA a latch, 280 mV on 280 ohm
xrfirstp vcc firstp vss rppd w=1u l=0.82u
xrfirstn vcc firstn vss rppd w=1u l=0.82u
xqfirstdp firstn secondn first_data vss npn13G2 Nx=1
xqfirstdn firstp secondp first_data vss npn13G2 Nx=1
xqfirsthp firstn firstp first_hold vss npn13G2 Nx=1
xqfirsthn firstp firstn first_hold vss npn13G2 Nx=1
xqfirstc1 first_data ckp first_tail vss npn13G2 Nx=1
xqfirstc0 first_hold ckn first_tail vss npn13G2 Nx=1
xqfirstt first_tail ibias first_degen vss npn13G2 Nx=4
xrfirstt first_degen vss vss rppd w=2u l=0.71u
xcfirstp firstp vss cparasitic c=2f
xcfirstn firstn vss cparasitic c=2f

xrsecondp vcc secondp vss rppd w=1u l=0.82u
xrsecondn vcc secondn vss rppd w=1u l=0.82u
xqseconddp secondn firstp second_data vss npn13G2 Nx=1
xqseconddn secondp firstn second_data vss npn13G2 Nx=1
xqsecondhp secondn secondp second_hold vss npn13G2 Nx=1
xqsecondhn secondp secondn second_hold vss npn13G2 Nx=1
xqsecondc1 second_data ckn second_tail vss npn13G2 Nx=1
xqsecondc0 second_hold ckp second_tail vss npn13G2 Nx=1
xqsecondt second_tail ibias second_degen vss npn13G2 Nx=4
xrsecondt second_degen vss vss rppd w=2u l=0.71u
xcsecondp secondp vss cparasitic c=2f
xcsecondn secondn vss cparasitic c=2f

* Buffer, 2 mA, 280 mV on 140 ohm
xrbufp vcc bufp vss rppd w=2u l=0.82u
xrbufn vcc bufn vss rppd w=2u l=0.82u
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

* HL CML at up to 1 GBd to 1.2 V CMOS
.subckt level_conv inp inn out ibias vcc vdd vss

* Bias reference
xqref ibias ibias ref_degen vss npn13G2 Nx=2
xrref ref_degen vss vss rppd w=1u l=3.62u
* 1 kohm, 100 mV at 100 uA, so the 50 uA sinks keep Vce above 0.35 V at ff_cold

* Collector node for the second followers
xqclamp vcc vcc clamp vss npn13G2 Nx=1
* One VBE below vcc, so the second followers stay under 1.6 V Vce with their emitters near 0.6 V

* Two emitter followers a side, 50 uA each
* A CML high input sits at vcc, so a first sink straight under its follower would see vcc
* less one VBE (1.64 V at tt). A diode in each first sink's collector takes off another VBE.
xqfirstp vcc inp firstp vss npn13G2 Nx=1
xqfirstn vcc inn firstn vss npn13G2 Nx=1
xqdropp firstp firstp dropp vss npn13G2 Nx=1
xqdropn firstn firstn dropn vss npn13G2 Nx=1
xqsink1p dropp ibias sink1p vss npn13G2 Nx=1
xqsink1n dropn ibias sink1n vss npn13G2 Nx=1
xrsink1p sink1p vss vss rppd w=1u l=7.51u
xrsink1n sink1n vss vss rppd w=1u l=7.51u
xqsecondp clamp firstp secondp vss npn13G2 Nx=1
xqsecondn clamp firstn secondn vss npn13G2 Nx=1
xqsink2p secondp ibias sink2p vss npn13G2 Nx=1
xqsink2n secondn ibias sink2n vss npn13G2 Nx=1
xrsink2p sink2p vss vss rppd w=1u l=7.51u
xrsink2n sink2n vss vss rppd w=1u l=7.51u
xcfirstp firstp vss cparasitic c=2f
xcfirstn firstn vss cparasitic c=2f
xcsecondp secondp vss cparasitic c=2f
xcsecondn secondn vss cparasitic c=2f

* Comparator, NMOS pair on a PMOS mirror
xmn1 mirror secondn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 compare secondp vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp1 mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 compare mirror vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xccompare compare vss cparasitic c=1f

* Output
xinv out compare vdd vss sg13g2_inv_1

.ends level_conv

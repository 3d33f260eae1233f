* Load-limited HBT CML stage whose loads form a two-port bandwidth-enhancing network
.subckt bw_stage inp inn outp outn colp coln loadp loadn ibias vcc vss rlength=1.5u cside=1.5u

* input pair, 0.55 mA a side, Nx=1 keeps Co near 7 fF
xq1 coln inp tail vss npn13G2 Nx=1
xq2 colp inn tail vss npn13G2 Nx=1

* band-pass section, the bridge inductor from col to out is outside
* 1.5u square is about 3.5 fF
xcb1 colp outp cap_cmim w={cside} l={cside}
xcb2 coln outn cap_cmim w={cside} l={cside}

* low-pass section, the shunt inductor from load to vcc is outside
* 1.5u long is 230 ohm, about 270 mV swing with the inductors' series resistance
xrl1 outp loadp vss rppd w=2u l={rlength}
xrl2 outn loadn vss rppd w=2u l={rlength}

* tail mirror, 100 uA in and 1.1 mA out
* 4 k and 300 ohm emitter resistors, both near 0.35 V
xqr ibias ibias refe vss npn13G2 Nx=1
xrr refe vss vss rppd w=1u l=15u
xqt tail ibias taile vss npn13G2 Nx=2
xrt taile vss vss rppd w=2u l=2.05u

* wires
xw1 inp vss cparasitic c=2f
xw2 inn vss cparasitic c=2f
xw3 colp vss cparasitic c=2f
xw4 coln vss cparasitic c=2f
xw5 outp vss cparasitic c=3f
xw6 outn vss cparasitic c=3f
xw7 loadp vss cparasitic c=2f
xw8 loadn vss cparasitic c=2f
xw9 tail vss cparasitic c=2f
.ends bw_stage

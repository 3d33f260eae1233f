* CML 1:2 demultiplexer, HL data over LL clock, output rate = rate/2
.subckt demux_1to2 dp dn ckp ckn q0p q0n q1p q1n ibias vcc vss rate=8
* rate is the input rate in GBd, each latch tail is rate * 125 uA
.param lload = {(1920/rate-70)/257*1u}
* load rate * 125 uA * 1920 / rate = 240 mV swing
* At 280 mV the data and hold pairs reached 0.32 V of forward base-collector
* bias at ff_cold, from the swing and the 35 mV dip after each clock edge.
.param ltail = {(2020/rate-70)/257*1u}
* 125 mV on the tail resistor, emitter area rate/2 against the reference's 1

* Bias reference
xqref ibias ibias ref_degen vss npn13G2 Nx=1
xrref ref_degen vss vss rppd w=1u l=5.56u
* 1.5 kohm, 150 mV at 100 uA

* Earlier bit, sampled as ckp falls
xrearly1p vcc early1p vss rppd w=1u l={lload}
xrearly1n vcc early1n vss rppd w=1u l={lload}
xqearly1dp early1n dp early1_data vss npn13G2 Nx=1
xqearly1dn early1p dn early1_data vss npn13G2 Nx=1
xqearly1hp early1n early1p early1_hold vss npn13G2 Nx=1
xqearly1hn early1p early1n early1_hold vss npn13G2 Nx=1
xqearly1c1 early1_data ckp early1_tail vss npn13G2 Nx=1
xqearly1c0 early1_hold ckn early1_tail vss npn13G2 Nx=1
xqearly1t early1_tail ibias early1_degen vss npn13G2 Nx={rate/2}
xrearly1t early1_degen vss vss rppd w=2u l={ltail}
xcearly1p early1p vss cparasitic c=2f
xcearly1n early1n vss cparasitic c=2f

xrearly2p vcc early2p vss rppd w=1u l={lload}
xrearly2n vcc early2n vss rppd w=1u l={lload}
xqearly2dp early2n early1p early2_data vss npn13G2 Nx=1
xqearly2dn early2p early1n early2_data vss npn13G2 Nx=1
xqearly2hp early2n early2p early2_hold vss npn13G2 Nx=1
xqearly2hn early2p early2n early2_hold vss npn13G2 Nx=1
xqearly2c1 early2_data ckn early2_tail vss npn13G2 Nx=1
xqearly2c0 early2_hold ckp early2_tail vss npn13G2 Nx=1
xqearly2t early2_tail ibias early2_degen vss npn13G2 Nx={rate/2}
xrearly2t early2_degen vss vss rppd w=2u l={ltail}
xcearly2p early2p vss cparasitic c=2f
xcearly2n early2n vss cparasitic c=2f

xrearly3p vcc q0p vss rppd w=1u l={lload}
xrearly3n vcc q0n vss rppd w=1u l={lload}
xqearly3dp q0n early2p early3_data vss npn13G2 Nx=1
xqearly3dn q0p early2n early3_data vss npn13G2 Nx=1
xqearly3hp q0n q0p early3_hold vss npn13G2 Nx=1
xqearly3hn q0p q0n early3_hold vss npn13G2 Nx=1
xqearly3c1 early3_data ckp early3_tail vss npn13G2 Nx=1
xqearly3c0 early3_hold ckn early3_tail vss npn13G2 Nx=1
xqearly3t early3_tail ibias early3_degen vss npn13G2 Nx={rate/2}
xrearly3t early3_degen vss vss rppd w=2u l={ltail}
xcearly3p q0p vss cparasitic c=2f
xcearly3n q0n vss cparasitic c=2f

* Later bit, sampled as ckp rises
xrlate1p vcc late1p vss rppd w=1u l={lload}
xrlate1n vcc late1n vss rppd w=1u l={lload}
xqlate1dp late1n dp late1_data vss npn13G2 Nx=1
xqlate1dn late1p dn late1_data vss npn13G2 Nx=1
xqlate1hp late1n late1p late1_hold vss npn13G2 Nx=1
xqlate1hn late1p late1n late1_hold vss npn13G2 Nx=1
xqlate1c1 late1_data ckn late1_tail vss npn13G2 Nx=1
xqlate1c0 late1_hold ckp late1_tail vss npn13G2 Nx=1
xqlate1t late1_tail ibias late1_degen vss npn13G2 Nx={rate/2}
xrlate1t late1_degen vss vss rppd w=2u l={ltail}
xclate1p late1p vss cparasitic c=2f
xclate1n late1n vss cparasitic c=2f

xrlate2p vcc q1p vss rppd w=1u l={lload}
xrlate2n vcc q1n vss rppd w=1u l={lload}
xqlate2dp q1n late1p late2_data vss npn13G2 Nx=1
xqlate2dn q1p late1n late2_data vss npn13G2 Nx=1
xqlate2hp q1n q1p late2_hold vss npn13G2 Nx=1
xqlate2hn q1p q1n late2_hold vss npn13G2 Nx=1
xqlate2c1 late2_data ckp late2_tail vss npn13G2 Nx=1
xqlate2c0 late2_hold ckn late2_tail vss npn13G2 Nx=1
xqlate2t late2_tail ibias late2_degen vss npn13G2 Nx={rate/2}
xrlate2t late2_degen vss vss rppd w=2u l={ltail}
xclate2p q1p vss cparasitic c=2f
xclate2n q1n vss cparasitic c=2f

.ends demux_1to2

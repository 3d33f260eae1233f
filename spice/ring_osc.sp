* two-stage latch-type CML ring oscillator, quadrature outputs
.subckt ring_osc ip in qp qn iband ifine upp upn iprop range ibias vcc vss

* loads, 215 ohm and 13 fF, about 0.3 V swing against the 1.1 mA latch
xr1 vcc in vss rppd w=5u l=4u
xr2 vcc ip vss rppd w=5u l=4u
xr3 vcc qn vss rppd w=5u l=4u
xr4 vcc qp vss rppd w=5u l=4u
xc1 in vss cap_cmim w=3u l=3u
xc2 ip vss cap_cmim w=3u l=3u
xc3 qn vss cap_cmim w=3u l=3u
xc4 qp vss cap_cmim w=3u l=3u

* Every ring transistor is four Nx=1 devices in parallel. The kit's HBT mismatch
* varies the area of each instance by 10 % whatever its Nx, so only parallel
* instances average it down, and I/Q error is set mostly by these offsets.

* stage I, driven by Q crossed
xq1a in qn tin1 vss npn13G2 Nx=1
xq1b in qn tin1 vss npn13G2 Nx=1
xq1c in qn tin1 vss npn13G2 Nx=1
xq1d in qn tin1 vss npn13G2 Nx=1
xq2a ip qp tin1 vss npn13G2 Nx=1
xq2b ip qp tin1 vss npn13G2 Nx=1
xq2c ip qp tin1 vss npn13G2 Nx=1
xq2d ip qp tin1 vss npn13G2 Nx=1
xq3a in ip tlat1 vss npn13G2 Nx=1
xq3b in ip tlat1 vss npn13G2 Nx=1
xq3c in ip tlat1 vss npn13G2 Nx=1
xq3d in ip tlat1 vss npn13G2 Nx=1
xq4a ip in tlat1 vss npn13G2 Nx=1
xq4b ip in tlat1 vss npn13G2 Nx=1
xq4c ip in tlat1 vss npn13G2 Nx=1
xq4d ip in tlat1 vss npn13G2 Nx=1

* stage Q, driven by I
xq5a qn ip tin2 vss npn13G2 Nx=1
xq5b qn ip tin2 vss npn13G2 Nx=1
xq5c qn ip tin2 vss npn13G2 Nx=1
xq5d qn ip tin2 vss npn13G2 Nx=1
xq6a qp in tin2 vss npn13G2 Nx=1
xq6b qp in tin2 vss npn13G2 Nx=1
xq6c qp in tin2 vss npn13G2 Nx=1
xq6d qp in tin2 vss npn13G2 Nx=1
xq7a qn qp tlat2 vss npn13G2 Nx=1
xq7b qn qp tlat2 vss npn13G2 Nx=1
xq7c qn qp tlat2 vss npn13G2 Nx=1
xq7d qn qp tlat2 vss npn13G2 Nx=1
xq8a qp qn tlat2 vss npn13G2 Nx=1
xq8b qp qn tlat2 vss npn13G2 Nx=1
xq8c qp qn tlat2 vss npn13G2 Nx=1
xq8d qp qn tlat2 vss npn13G2 Nx=1

* slow range, 74 fF per output, pulls the bands down by about a third for ff_cold
xcr1 in sr1 cap_cmim w=7u l=7u
xcr2 ip sr2 cap_cmim w=7u l=7u
xcr3 qn sr3 cap_cmim w=7u l=7u
xcr4 qp sr4 cap_cmim w=7u l=7u
xsr1 sr1 range vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.6p as=3.6p pd=26.4u ps=26.4u
xsr2 sr2 range vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.6p as=3.6p pd=26.4u ps=26.4u
xsr3 sr3 range vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.6p as=3.6p pd=26.4u ps=26.4u
xsr4 sr4 range vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=3.6p as=3.6p pd=26.4u ps=26.4u

* The switch nodes float when the range is off and the operating point then
* often fails to converge, so each gets a 50 kohm keeper to ground.
xrk1 sr1 vss vss rhigh w=0.5u l=20u
xrk2 sr2 vss vss rhigh w=0.5u l=20u
xrk3 sr3 vss vss rhigh w=0.5u l=20u
xrk4 sr4 vss vss rhigh w=0.5u l=20u

* wires
xw1 ip vss cparasitic c=5f
xw2 in vss cparasitic c=5f
xw3 qp vss cparasitic c=5f
xw4 qn vss cparasitic c=5f
xw5 tin1 vss cparasitic c=3f
xw6 tin2 vss cparasitic c=3f
xw7 tlat1 vss cparasitic c=3f
xw8 tlat2 vss cparasitic c=3f

* band and fine current turned around to the input tails, hv because the gates sit 1 V below vcc
xmpd iband iband vcc vcc sg13_hv_pmos w=120u l=1u ng=24 ad=36p as=36p pd=254u ps=254u
xrf ifine iband vss rppd w=2u l=1u
xmpm nin iband vcc vcc sg13_hv_pmos w=120u l=1u ng=24 ad=36p as=36p pd=254u ps=254u
xmpp iprop iband vcc vcc sg13_hv_pmos w=60u l=1u ng=12 ad=18p as=18p pd=127u ps=127u

* proportional path enters at a tenth of its weight
xmpu upp upp vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u
xmpn upn upn vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u
xmpum nin upp vcc vcc sg13_hv_pmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* input tails, four times the injected current, 0.3 V on the emitter resistors
xqd nin nin ed vss npn13G2 Nx=1
xrd ed vss vss rppd w=1u l=2.95u
xqt1 tin1 nin et1 vss npn13G2 Nx=4
xrt1 et1 vss vss rppd w=4u l=2.95u
xqt2 tin2 nin et2 vss npn13G2 Nx=4
xrt2 et2 vss vss rppd w=4u l=2.95u

* latch tails, 1.1 mA each from the 100 uA reference
xqb ibias ibias eb vss npn13G2 Nx=1
xrb eb vss vss rppd w=1u l=7.6u
xql1 tlat1 ibias el1 vss npn13G2 Nx=4
xrl1 el1 vss vss rppd w=6u l=3.2u
xql2 tlat2 ibias el2 vss npn13G2 Nx=4
xrl2 el2 vss vss rppd w=6u l=3.2u
.ends ring_osc

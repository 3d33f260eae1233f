* Both load-limited HBT CML stages of the buffer, as drawn
* Inductors and routes outside the core stay in buffer.sp.
.subckt buffer_core inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n load2p load2n ib1 ib2 vss

* stage 1 input pair, 0.55 mA a side, Nx=1 keeps Co near 7 fF
xq11 col1n inp tail1 vss npn13G2 Nx=1
xq12 col1p inn tail1 vss npn13G2 Nx=1

* stage 1 bridge cmim, 1.5u square is about 3.5 fF
xcb11 col1p midp cap_cmim w=1.5u l=1.5u
xcb12 col1n midn cap_cmim w=1.5u l=1.5u

* stage 1 loads, 230 ohm for about 270 mV swing
xrl11 midp load1p vss rppd w=2u l=1.5u
xrl12 midn load1n vss rppd w=2u l=1.5u

* stage 1 tail mirror, 100 uA in and 1.1 mA out
xqr1 ib1 ib1 refe1 vss npn13G2 Nx=1
xrr1 refe1 vss vss rppd w=1u l=15u
xqt1 tail1 ib1 taile1 vss npn13G2 Nx=2
xrt1 taile1 vss vss rppd w=2u l=2.05u

* stage 2 input pair
xq21 col2n midp tail2 vss npn13G2 Nx=1
xq22 col2p midn tail2 vss npn13G2 Nx=1

* stage 2 bridge cmim, 1.8u square tunes the flat passband into the samplers
xcb21 col2p outp cap_cmim w=1.8u l=1.8u
xcb22 col2n outn cap_cmim w=1.8u l=1.8u

* stage 2 loads
xrl21 outp load2p vss rppd w=2u l=1.5u
xrl22 outn load2n vss rppd w=2u l=1.5u

* stage 2 tail mirror
xqr2 ib2 ib2 refe2 vss npn13G2 Nx=1
xrr2 refe2 vss vss rppd w=1u l=15u
xqt2 tail2 ib2 taile2 vss npn13G2 Nx=2
xrt2 taile2 vss vss rppd w=2u l=2.05u
.ends buffer_core

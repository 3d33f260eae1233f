* Estimated routes around the buffer core
* They lie outside the drawn core, so they stay estimates after extraction.
.subckt buffer_wires midp midn outp outn vss

* stage 1 to stage 2, estimate
xwmp midp vss cparasitic c=4f
xwmn midn vss cparasitic c=4f

* stage 2 to the four samplers' inputs, estimate
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends buffer_wires

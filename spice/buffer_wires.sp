* Estimated routes around the buffer core
* They lie outside the drawn core, so they stay estimates after extraction.
.subckt buffer_wires midp midn outp outn vss

* stage 2 to the four samplers' inputs, estimate
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
.ends buffer_wires

* Two-stage CML buffer with its bandwidth-enhancing loads and wires
* The lane and the buffer bench both take the network values and the wire
* estimates from here, so the bench measures exactly the lane's buffer.
.include buffer_wires.sp

.subckt buffer inp inn outp outn ib1 ib2 vcc vss

* drawn core, both stages
xcore inp inn midp midn outp outn col1p col1n load1p load1n col2p col2n load2p load2n ib1 ib2 vss buffer_core

* stage 1 inductors, flattest at ss_hot with stage 2 as its load
xlb1p col1p midp ind_q6 l=0.75n
xlb1n col1n midn ind_q6 l=0.75n
xls1p load1p vcc ind_q6 l=1.1n
xls1n load1n vcc ind_q6 l=1.1n

* stage 2 inductors
xlb2p col2p outp ind_q6 l=1.1n
xlb2n col2n outn ind_q6 l=1.1n
xls2p load2p vcc ind_q6 l=1.3n
xls2n load2n vcc ind_q6 l=1.3n

* routes outside the core, estimates
xwires midp midn outp outn vss buffer_wires
.ends buffer

* Two-stage CML buffer with its bandwidth-enhancing loads and wires
* The lane and the buffer bench both take the network values and the wire
* estimates from here, so the bench measures exactly the lane's buffer.
.include buffer_wires.sp

.subckt buffer inp inn outp outn ib1 ib2 vcc vss

* stage 1, flattest at ss_hot with stage 2 as its load
xbw1 inp inn midp midn col1p col1n load1p load1n ib1 vcc vss bw_stage rlength=1.5u cside=1.5u
xlb1p col1p midp ind_q6 l=0.8n
xlb1n col1n midn ind_q6 l=0.8n
xls1p load1p vcc ind_q6 l=0.9n
xls1n load1n vcc ind_q6 l=0.9n

* stage 2, loaded by four samplers and their offset DACs
xbw2 midp midn outp outn col2p col2n load2p load2n ib2 vcc vss bw_stage rlength=1.5u cside=1.8u
xlb2p col2p outp ind_q6 l=1.14n
xlb2n col2n outn ind_q6 l=1.14n
xls2p load2p vcc ind_q6 l=1n
xls2n load2n vcc ind_q6 l=1n

xwires midp midn outp outn vss buffer_wires
.ends buffer

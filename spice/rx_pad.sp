* rx_pad: pad metal and ESD for one line
.subckt rx_pad pad core vcc vss
* ESD to vcc, because the line sits at 1.4 V, above vdd
xesdp vcc pad vss diodevdd_2kv
xesdn vcc pad vss diodevss_2kv

* pad metal, makes up 200 fF with the diodes at 1.4 V
xcpad pad vss cparasitic c=151f

* A wide rsil stands in for the short strap to the core (about 0.6 ohm), because the netlister takes no Rparasitic.
xstrap pad core vss rsil w=20u l=0.5u
.ends rx_pad

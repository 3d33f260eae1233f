* rx_term: 2 x 50 ohm to a buffered 1.4 V common mode
.subckt rx_term inp inn vcm vcc vss
* termination, 7 ohm/sq rsil
xrtp inp cm vss rsil w=4u l=27.5u
xrtn inn cm vss rsil w=4u l=27.5u
xccm1 cm vss cap_cmim w=35u l=35u
xccm2 cm vss cap_cmim w=35u l=35u

* Follower drives cm with 1 mA into 1.4 k, so that it stays on while the transmitter's CM
* sinks the loop's 20 mV of static error through 50 ohm.
xqf vcc fb cm vss npn13G2 Nx=2
xrf cm vss vss rppd w=2u l=10.6u
xcpcm cm vss cparasitic c=5f

* error pair, 100 uA from a 5.5 k tail
xqa ca vcm tail vss npn13G2 Nx=1
xqb cb cm tail vss npn13G2 Nx=1
xrtail tail vss vss rppd w=1u l=21u

* Cascodes keep the pair's Vce near 0.7 V, because the follower base sits 2.3 V above the tail.
xqca vcc vbc ca vss npn13G2 Nx=1
xqcb fb vbc cb vss npn13G2 Nx=1
xrl vcc fb vss rppd w=1u l=20.5u
xcc fb vcc cap_cmim w=26u l=26u

* cascode base at vcc - 0.5 V
xrb1 vcc vbc vss rppd w=1u l=95u
xrb2 vbc vss vss rppd w=1u l=380u
.ends rx_term

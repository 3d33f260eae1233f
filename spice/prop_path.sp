* proportional path, steers the ring between upp and upn
.subckt prop_path earlyp earlyn latep laten upp upn ibias vcc vss

* input followers, about 115 uA each into 13 kohm
* The pair's bases take a tap at 0.85 of each follower load, so the tail drains
* sit 0.25 V lower, under the 1.0 V allowed for an lv drain below an HBT. From the
* follower emitters they reached 1.04 V at ss_hot. The pair still sees 0.17 V of
* the detector's 0.2 V swing, which steers 99 % of its tail at ss_hot.
xqf1 vcc earlyp ep vss npn13G2 Nx=1
xqf2 vcc earlyn en vss npn13G2 Nx=1
xqf3 vcc latep lp vss npn13G2 Nx=1
xqf4 vcc laten ln vss npn13G2 Nx=1
xrf1 ep ept vss rppd w=1u l=7.5u
xrf2 en ent vss rppd w=1u l=7.5u
xrf3 lp lpt vss rppd w=1u l=7.5u
xrf4 ln lnt vss rppd w=1u l=7.5u
xrt1 ept vss vss rppd w=1u l=42.5u
xrt2 ent vss vss rppd w=1u l=42.5u
xrt3 lpt vss vss rppd w=1u l=42.5u
xrt4 lnt vss vss rppd w=1u l=42.5u

* early sends its current to upn (slower), late to upp (faster)
xq1 upn ept te vss npn13G2 Nx=1
xq2 upp ent te vss npn13G2 Nx=1
xq3 upp lpt tl vss npn13G2 Nx=1
xq4 upn lnt tl vss npn13G2 Nx=1

* wires
xw1 ep vss cparasitic c=2f
xw2 en vss cparasitic c=2f
xw3 lp vss cparasitic c=2f
xw4 ln vss cparasitic c=2f
xw5 upp vss cparasitic c=3f
xw6 upn vss cparasitic c=3f
xw7 ept vss cparasitic c=1f
xw8 ent vss cparasitic c=1f
xw9 lpt vss cparasitic c=1f
xw10 lnt vss cparasitic c=1f

* tails, a tenth of the reference each, so the step tracks the band current
* Half-micron devices, because the neutral share that upp feeds into the ring's
* reference settled over 2 ns at power-up with 2 um ones.
xmd ibias ibias vss vss sg13_lv_nmos w=7u l=0.5u ng=2 ad=2.1p as=2.1p pd=11.6u ps=11.6u
xmte te ibias vss vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.1u ps=2.1u
xmtl tl ibias vss vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.24p as=0.24p pd=2.1u ps=2.1u
.ends prop_path

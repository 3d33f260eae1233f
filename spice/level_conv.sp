* HL CML at up to 1 GBd to 1.2 V CMOS
.subckt level_conv inp inn out ibias vcc vdd vss

* Followers and dividers
* A divider sets the comparator's input level as a ratio of the follower output, which is vcc
* less one VBE and stays within 1.67 to 1.70 V over the corners. A current sink under a level
* shift resistor would move that level with the sheet resistance (10 %), and would saturate at
* ss_hot or at ff_cold. The followers carry close to 60 uA each and sit at one VBE or more of Vce.
xqfollowp vcc inp followp vss npn13G2 Nx=1
xqfollown vcc inn follown vss npn13G2 Nx=1
xrtopp followp shiftp vss rppd w=0.5u l=26u
xrtopn follown shiftn vss rppd w=0.5u l=26u
xrbottomp shiftp vss vss rppd w=0.5u l=30u
xrbottomn shiftn vss vss rppd w=0.5u l=30u
* 13.6 over 15.7 kohm, ratio 0.53: 0.92 V high and 145 mV of swing at tt

* Tail reference, 100 uA from ibias mirrored 1:1
xmreference ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=8.68u
xmtail tail ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=8.68u
* L = 0.5 um for matching, wide enough to leave the tail 0.12 V of Vds at ss_hot

* Comparator, NMOS pair on a PMOS mirror
xmpairn mirror shiftn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpairp compare shiftp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmloadn mirror mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmloadp compare mirror vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* compare swings from below 0.25 V to within 0.2 V of vdd at every corner

* Output
xmoutp out compare vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoutn out compare vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* NMOS at 0.8 um puts the threshold low on the mirror's slow rising edge, so rise and fall
* delays agree within 20 ps

.ends level_conv

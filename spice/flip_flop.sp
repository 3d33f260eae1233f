* Static D flip-flop, rising edge, no reset
.subckt flip_flop d clk q vdd vss

* Local inverted clock, 60 ps or less behind clk at ss_hot
xmclockp clock_inverted clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmclockn clock_inverted clk vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u

* Master, open while clk is low
xminputn d clock_inverted master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xminputp d clk master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmmasterp master_inverted master vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmmastern master_inverted master vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmkeepp master master_inverted vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmkeepn master master_inverted vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Slave, open while clk is high
xmpassn master_inverted clk slave vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpassp master_inverted clock_inverted slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmoutp q slave vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u
xmoutn q slave vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmlatchp slave q vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmlatchn slave q vss vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* Wires
* Inside the cell about 2.5 um of Metal1 a net (0.5 fF), clock_inverted 1 fF because
* it reaches all four transmission gates, and q 1 fF for the run to the next cell.
xcclock_inverted clock_inverted vss cparasitic c=1f
xcmaster master vss cparasitic c=0.5f
xcmaster_inverted master_inverted vss cparasitic c=0.5f
xcslave slave vss cparasitic c=0.5f
xcq q vss cparasitic c=1f

* Sizes are set by the 1.32 V terminal limit at ff_cold, where vdd is 1.26 V.
* The transmission gates are narrow because each leaves its channel charge on master or slave
* as it opens, and the weak keepers let that kick stay. At 0.15 and 0.3 um it stays under 56 mV at ff_cold.
* Their PMOS is twice as wide so that rising and falling writes take about as long at ss_hot.
* The wide inverters put about 5 fF on master and slave, so the gates write them in 60 ps or more
* at ff_cold and the inverters' outputs do not couple past the rails.
* The keepers (L = 1 um) are weak enough for a NOR gate behind the input to write over them
* within 150 ps at ss_hot.

.ends flip_flop

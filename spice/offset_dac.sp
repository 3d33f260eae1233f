* Sign-magnitude threshold DAC for the data samplers
.subckt offset_dac outp outn s0 s1 s2 s3 s4 sign ibias vcc vdd vss

* reference, 4 units of 25 uA
xmref ibias ibias vss vss sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* The sign turns on the sources of one side only. Both switch networks stay
* attached and switch alike, so cp and cn carry the same capacitance for
* either sign. Steering one network with a sign switch left a 5 mV jump at
* code 0.
xmgp1 ibias signb gp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgp2 gp sign vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgn1 ibias sign gn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmgn2 gn signb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* positive side, one unit moves the threshold about 5 mV
xmpc0 pc0 gp vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpc1 pc1 gp vss vss sg13_lv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpc2 pc2 gp vss vss sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpc3 pc3 gp vss vss sg13_lv_nmos w=4u l=1u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpc4 pc4 gp vss vss sg13_lv_nmos w=4u l=1u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmps0a pc0 s0 px0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmps0b px0 overb cp vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmps1a pc1 s1 px1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmps1b px1 overb cp vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmps3a pc3 s3 px3 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmps3b px3 overb cp vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmps2a pc2 s2 px2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmps2b pc2 over px2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmps2c px2 vdd cp vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmps4a pc4 s4 px4 vss sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xmps4b px4 vdd cp vss sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* negative side, one unit moves the threshold about 5 mV
xmnc0 nc0 gn vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnc1 nc1 gn vss vss sg13_lv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnc2 nc2 gn vss vss sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnc3 nc3 gn vss vss sg13_lv_nmos w=4u l=1u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnc4 nc4 gn vss vss sg13_lv_nmos w=4u l=1u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmns0a nc0 s0 nx0 vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmns0b nx0 overb cn vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmns1a nc1 s1 nx1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmns1b nx1 overb cn vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmns3a nc3 s3 nx3 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmns3b nx3 overb cn vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xmns2a nc2 s2 nx2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmns2b nc2 over nx2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmns2c nx2 vdd cn vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmns4a nc4 s4 nx4 vss sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xmns4b nx4 vdd cn vss sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.7u ps=32.7u

* Every bit has two series switches of 1 um per unit, so that drop and
* capacitance scale with the current. With one switch on bits 2 and 4 the
* 15 to 16 step came out 50% large.
* Magnitudes above 20 are clamped to 20 (16 + 4), so bits 0, 1 and 3 pass
* only with overb and bit 2 is forced on by over.
* overb = not(s4 and (s3 or (s2 and (s1 or s0))))
xmn1 overb s4 n1 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 n1 s3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn3 n1 s2 n2 vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn4 n2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn5 n2 s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp1 overb s4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp2 p1 s3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp3 overb s2 p1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp4 p2 s1 p1 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmp5 overb s0 p2 vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* inverters
xmn6 over overb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp6 over overb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn7 signb sign vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmp7 signb sign vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* 100 uA bleeds keep both cascodes and both sampler emitters biased in the
* hold phase. With little current there, the first unit moved the threshold
* about 1 mV more than the others.
xmbp cp ibias vss vss sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmbn cn ibias vss vss sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* cascodes to the sampler emitters, keeping cp and cn near 0.6 V
xqcp outp vbc cp vss npn13G2 Nx=1
xqcn outn vbc cn vss npn13G2 Nx=1

* cascode base, one VBE above 50 uA in 12.5 kohm
xrb1 vcc vbc vss rhigh w=0.5u l=8.5u
xqb vbc vbc vr vss npn13G2 Nx=1
xrb2 vr vss vss rhigh w=0.5u l=4.6u

* wiring to the sampler
xcp1 outp vss cparasitic c=3f
xcp2 outn vss cparasitic c=3f
.ends offset_dac

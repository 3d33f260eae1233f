Alexander phase detector with its samplers, proportional path and early/late latch

* supplies, one for each block under test so its current is read alone
vcc vcc 0 pwl(0 0 300p {vcc})
vccpd vccpd 0 pwl(0 0 300p {vcc})
vccpp vccpp 0 pwl(0 0 300p {vcc})
vccel vccel 0 pwl(0 0 300p {vcc})

* References
* Each 100 uA reference is the bandgap voltage over an rppd like bias_gen's R1,
* so every swing follows its own rppd over the corners as it does in the lane.
* bias_gen itself would more than double the CPU time of this bench.
vbg bg 0 1.09
xrbg bg bgsense 0 rppd w=1u l=41.4u
vbgsense bgsense 0 0
fs0 vcc ibs0 vbgsense 1
fs1 vcc ibs1 vbgsense 1
fs2 vcc ibs2 vbgsense 1
fs3 vcc ibs3 vbgsense 1
fci vcc ibci vbgsense 1
fcq vcc ibcq vbgsense 1
fpd vccpd ibpd vbgsense 1
fel vccel ibel vbgsense 1
* the ring's iprop near its 8 GHz band, drawn from the ring's supply
ipp vcc iprop dc 600u

* The supplies start from zero, which is cheaper and surer than an operating
* point here. Each lv mirror gate line gets a short extra current during the
* ramp, because 100 uA alone takes nanoseconds to charge it.
iks0 vcc ibs0 pulse(0 1m 0 10p 10p 220p 1)
iks1 vcc ibs1 pulse(0 1m 0 10p 10p 220p 1)
iks2 vcc ibs2 pulse(0 1m 0 10p 10p 220p 1)
iks3 vcc ibs3 pulse(0 1m 0 10p 10p 220p 1)
ikpd vccpd ibpd pulse(0 1m 0 10p 10p 220p 1)
ikel vccel ibel pulse(0 0.15m 0 10p 10p 200p 1)

* ring outputs at high level, 8 GHz, Q a quarter period behind I
vip rip vcc pulse(-0.3 0 87.5p 25p 25p 37.5p 125p)
vin rin vcc pulse(0 -0.3 87.5p 25p 25p 37.5p 125p)
vqp rqp vcc pulse(-0.3 0 118.75p 25p 25p 37.5p 125p)
vqn rqn vcc pulse(0 -0.3 118.75p 25p 25p 37.5p 125p)
rip rip ringip 200
rin rin ringin 200
rqp rqp ringqp 200
rqn rqn ringqn 200
xclki ringip ringin ckip ckin ibci vcc 0 clk_buf
xclkq ringqp ringqn ckqp ckqn ibcq vcc 0 clk_buf

* PRBS7 at 16 Gb/s at the buffer's output level
* A slow phase ramp at tt (development run, schematic) balanced early and late
* where a bit's centre arrives 5 ps after the source's I or IB crossing.
* Bits 0 to 45 arrive 15 ps later than that and the rest 15 ps earlier.
vdcm vcc dcm 0.15
vdp dp0 dcm pwl(
+ 0.00p -0.14 453.75p -0.14 473.75p 0.14 516.25p 0.14 536.25p -0.14 828.75p -0.14 848.75p 0.14
+ 953.75p 0.14 973.75p -0.14 1203.75p -0.14 1223.75p 0.14 1266.25p 0.14 1286.25p -0.14 1328.75p
+ -0.14 1348.75p 0.14 1391.25p 0.14 1411.25p -0.14 1578.75p -0.14 1598.75p 0.14 1828.75p 0.14
+ 1848.75p -0.14 1953.75p -0.14 1973.75p 0.14 2016.25p 0.14 2036.25p -0.14 2203.75p -0.14 2223.75p
+ 0.14 2266.25p 0.14 2286.25p -0.14 2328.75p -0.14 2348.75p 0.14 2453.75p 0.14 2473.75p -0.14
+ 2578.75p -0.14 2598.75p 0.14 2766.25p 0.14 2786.25p -0.14 2828.75p -0.14 2848.75p 0.14 2891.25p
+ 0.14 2911.25p -0.14 2923.75p -0.14 2943.75p 0.14 2986.25p 0.14 3006.25p -0.14 3111.25p -0.14
+ 3131.25p 0.14 3423.75p 0.14 3443.75p -0.14 3486.25p -0.14 3506.25p 0.14 3548.75p 0.14 3568.75p
+ -0.14 3798.75p -0.14 3818.75p 0.14 3986.25p 0.14 4006.25p -0.14 4173.75p -0.14 4193.75p 0.14
+ 4236.25p 0.14 4256.25p -0.14 4361.25p -0.14 4381.25p 0.14 4423.75p 0.14 4443.75p -0.14 4548.75p
+ -0.14 4568.75p 0.14 4673.75p 0.14 4693.75p -0.14 4736.25p -0.14 4756.25p 0.14 4861.25p 0.14
+ 4881.25p -0.14 4923.75p -0.14 4943.75p 0.14 4986.25p 0.14 5006.25p -0.14 5048.75p -0.14 5068.75p
+ 0.14 5173.75p 0.14 5193.75p -0.14 5236.25p -0.14 5256.25p 0.14 5486.25p 0.14 5506.25p -0.14
+ 5516.25p -0.14
+ )
vdn dcm dn0 pwl(
+ 0.00p -0.14 453.75p -0.14 473.75p 0.14 516.25p 0.14 536.25p -0.14 828.75p -0.14 848.75p 0.14
+ 953.75p 0.14 973.75p -0.14 1203.75p -0.14 1223.75p 0.14 1266.25p 0.14 1286.25p -0.14 1328.75p
+ -0.14 1348.75p 0.14 1391.25p 0.14 1411.25p -0.14 1578.75p -0.14 1598.75p 0.14 1828.75p 0.14
+ 1848.75p -0.14 1953.75p -0.14 1973.75p 0.14 2016.25p 0.14 2036.25p -0.14 2203.75p -0.14 2223.75p
+ 0.14 2266.25p 0.14 2286.25p -0.14 2328.75p -0.14 2348.75p 0.14 2453.75p 0.14 2473.75p -0.14
+ 2578.75p -0.14 2598.75p 0.14 2766.25p 0.14 2786.25p -0.14 2828.75p -0.14 2848.75p 0.14 2891.25p
+ 0.14 2911.25p -0.14 2923.75p -0.14 2943.75p 0.14 2986.25p 0.14 3006.25p -0.14 3111.25p -0.14
+ 3131.25p 0.14 3423.75p 0.14 3443.75p -0.14 3486.25p -0.14 3506.25p 0.14 3548.75p 0.14 3568.75p
+ -0.14 3798.75p -0.14 3818.75p 0.14 3986.25p 0.14 4006.25p -0.14 4173.75p -0.14 4193.75p 0.14
+ 4236.25p 0.14 4256.25p -0.14 4361.25p -0.14 4381.25p 0.14 4423.75p 0.14 4443.75p -0.14 4548.75p
+ -0.14 4568.75p 0.14 4673.75p 0.14 4693.75p -0.14 4736.25p -0.14 4756.25p 0.14 4861.25p 0.14
+ 4881.25p -0.14 4923.75p -0.14 4943.75p 0.14 4986.25p 0.14 5006.25p -0.14 5048.75p -0.14 5068.75p
+ 0.14 5173.75p 0.14 5193.75p -0.14 5236.25p -0.14 5256.25p 0.14 5486.25p 0.14 5506.25p -0.14
+ 5516.25p -0.14
+ )
rdp dp0 samplep 50
rdn dn0 samplen 50

* samplers as in the lane, offset ports open
xsd0 samplep samplen ckip ckin d0p d0n offd0p offd0n ibs0 vcc 0 sampler
xsd1 samplep samplen ckin ckip d1p d1n offd1p offd1n ibs1 vcc 0 sampler
xse0 samplep samplen ckqp ckqn e0p e0n offe0p offe0n ibs2 vcc 0 sampler
xse1 samplep samplen ckqn ckqp e1p e1n offe1p offe1n ibs3 vcc 0 sampler

* detector and its loads
xpd d0p d0n e0p e0n d1p d1n e1p e1n ckip ckin earlyp earlyn latep laten ibpd vccpd 0 alexander_pd
xprop earlyp earlyn latep laten upp upn iprop vccpp 0 prop_path
xel earlyp earlyn latep laten ck1p ck1n qearlyp qearlyn qlatep qlaten ibel vccel 0 el_latch

* the ring's proportional inputs
xmpu upp upp vcc vcc sg13_hv_pmos w=18u l=0.5u ng=4 ad=5.4p as=5.4p pd=38.2u ps=38.2u
xmpn upn upn vcc vcc sg13_hv_pmos w=18u l=0.5u ng=4 ad=5.4p as=5.4p pd=38.2u ps=38.2u

* 1 GHz clock at the divider's low level
vk1p rk1p vcc pulse(-1.15 -0.85 300p 30p 30p 470p 1n)
vk1n rk1n vcc pulse(-0.85 -1.15 300p 30p 30p 470p 1n)
rk1p rk1p ck1p 100
rk1n rk1n ck1n 100

.control
set num_threads=1
tran 1p 5.225n 0 2p uic

* Everything is read on a 1 ps grid from one period before the first counted
* one, after the supplies have ramped and every latch holds a real decision.
set lvdev = ( xpd.xmref xpd.xmfe01 xpd.xmfe02 xpd.xmfe11 xpd.xmfe12 xpd.xmfa11 xpd.xmfa12 xpd.xmfk11 )
set lvdev = ( $lvdev xpd.xmfk12 xpd.xmxl0 xpd.xmxe0 xpd.xmxl1 xpd.xmxe1 xpd.xmal0m xpd.xmal0s xpd.xmae0m )
set lvdev = ( $lvdev xpd.xmae0s xpd.xmal1m xpd.xmal1s xpd.xmae1m xpd.xmae1s xpd.xmbl0 xpd.xmbe0 xpd.xmol )
set lvdev = ( $lvdev xpd.xmoe xel.xmb xel.xm1 xel.xm2 xel.xm3 xel.xm4 )
set lvdrain = ( xpd.nref xpd.se01 xpd.se02 xpd.se11 xpd.se12 xpd.sa11 xpd.sa12 xpd.sk11 xpd.sk12 xpd.cxl0 )
set lvdrain = ( $lvdrain xpd.cxe0 xpd.cxl1 xpd.cxe1 xpd.cal0m xpd.cal0s xpd.cae0m xpd.cae0s xpd.cal1m xpd.cal1s )
set lvdrain = ( $lvdrain xpd.cae1m xpd.cae1s xpd.cbl0 xpd.cbe0 xpd.col xpd.coe ibel xel.cme xel.cse xel.cml xel.csl )
set lvgate = ( xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref )
set lvgate = ( $lvgate xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref )
set lvgate = ( $lvgate xpd.nref xpd.nref xpd.nref xpd.nref xpd.nref ibel ibel ibel ibel ibel )
linearize v(earlyp) v(earlyn) v(latep) v(laten) i(vccpd) i(vccpp) i(vccel) v(vcc) v(ibel) v(xel.cme) v(xel.cml) v(xel.cse) v(xel.csl) v(xpd.cae0m) v(xpd.cae0s) v(xpd.cae1m) v(xpd.cae1s) v(xpd.cal0m) v(xpd.cal0s) v(xpd.cal1m) v(xpd.cal1s) v(xpd.cbe0) v(xpd.cbl0) v(xpd.coe) v(xpd.col) v(xpd.cxe0) v(xpd.cxe1) v(xpd.cxl0) v(xpd.cxl1) v(xpd.nref) v(xpd.sa11) v(xpd.sa12) v(xpd.se01) v(xpd.se02) v(xpd.se11) v(xpd.se12) v(xpd.sk11) v(xpd.sk12)
let step = time[1] - time[0]
let first = floor(0.5 + (652p - time[0])/step)
let last = length(time) - 1

* supply currents, the blocks' own references included
let pd_icc_ma = -1e3*mean(i(vccpd)[first,last])
let prop_icc_ma = -1e3*mean(i(vccpp)[first,last])
let el_icc_ma = -1e3*mean(i(vccel)[first,last])
let pd_power_mw = (pd_icc_ma + prop_icc_ma + el_icc_ma)*v(vcc)[last]
print pd_icc_ma prop_icc_ma el_icc_ma pd_power_mw

* largest lv terminal voltage
* The lists hold every lv device of alexander_pd and el_latch. Each has its
* source and bulk on vss, so its largest terminal voltage is the largest of
* |Vd|, |Vg| and |Vd - Vg|.
let pd_lv_max_v = 0
set lvworst = none
let count = 0
foreach device $lvdev
  let count = count + 1
  set drain = $lvdrain[$&count]
  set gate = $lvgate[$&count]
  let worst = vecmax(abs(v($drain)[first,last]))
  let worst = max(worst, vecmax(abs(v($gate)[first,last])))
  let worst = max(worst, vecmax(abs(v($drain)[first,last] - v($gate)[first,last])))
  if worst gt pd_lv_max_v
    let pd_lv_max_v = worst
    set lvworst = $device
  end
end
print pd_lv_max_v
echo worst lv device $lvworst

* Decisions
* The outputs are read once a period, 52.5 ps after each rising I
* edge of the source, where they have settled at every corner.
let early_data_late = 0
let late_data_late = 0
let early_data_early = 0
let late_data_early = 0
let undecided_periods = 0
let period = 5
while period le 40
  let index = floor(0.5 + (100.0p + period*125p + 52.5p - time[0])/step)
  let early = v(earlyp)[index] - v(earlyn)[index]
  let late = v(latep)[index] - v(laten)[index]
  if abs(early) lt 0.05 | abs(late) lt 0.05
    let undecided_periods = undecided_periods + 1
  end
  if period le 20
    if early gt 0
      let early_data_late = early_data_late + 1
    end
    if late gt 0
      let late_data_late = late_data_late + 1
    end
  end
  if period ge 25
    if early gt 0
      let early_data_early = early_data_early + 1
    end
    if late gt 0
      let late_data_early = late_data_early + 1
    end
  end
  let period = period + 1
  if period gt 20 & period lt 25
    let period = 25
  end
end
print early_data_late late_data_late early_data_early late_data_early undecided_periods
.endc
.end

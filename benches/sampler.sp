sampler threshold against offset_dac code

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibs vcc ibs 100u
ibd vcc ibd 100u

* code bits, set by the sweep
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vsign sign 0 0

* data at the buffer's output level, held at the differential value under test
vdcm dcm 0 {vcc-0.15}
vdp dp0 dcm pwl(0 0 40p 0 50p 0 203p 0 209p 0 328p 0 334p 0 453p 0 459p 0 700p 0)
vdn dn0 dcm pwl(0 0 40p 0 50p 0 203p 0 209p 0 328p 0 334p 0 453p 0 459p 0 700p 0)
rdp dp0 dp 50
rdn dn0 dn 50

* 8 GHz clock, low level, 18 ps edges
vckp ckp0 0 pulse(1.275 1.525 10p 18p 18p 44.5p 125p)
vckn ckn0 0 pulse(1.525 1.275 10p 18p 18p 44.5p 125p)
rckp ckp0 ckp 50
rckn ckn0 ckn 50

xs dp dn ckp ckn qp qn offp offn ibs vcc 0 sampler
xd offp offn s0 s1 s2 s3 s4 sign ibd vcc vdd 0 offset_dac

* demux_1to2 input pair
xqm1 dmx1 qp dmt 0 npn13G2 Nx=1
xqm2 dmx2 qn dmt 0 npn13G2 Nx=1
xrdm1 vcc dmx1 0 rppd w=10u l=1.85u
xrdm2 vcc dmx2 0 rppd w=10u l=1.85u
* Every tail here is an rppd sized for the lane's current (5 mA, 200 uA).
* Ideal current-source tails drove the first operating-point iterations to
* NaN in the HBT self-heating nodes, and some mismatch samples then found no
* operating point.
xrdm dmt 0 0 rppd w=10u l=10.4u

* alexander_pd inputs, two XOR top levels
xqa1 pdx1 qp pdt1 0 npn13G2 Nx=1
xqa2 pdx2 qn pdt1 0 npn13G2 Nx=1
xqa3 pdx2 qp pdt2 0 npn13G2 Nx=1
xqa4 pdx1 qn pdt2 0 npn13G2 Nx=1
xqa5 pdx3 qp pdt3 0 npn13G2 Nx=1
xqa6 pdx4 qn pdt3 0 npn13G2 Nx=1
xqa7 pdx4 qp pdt4 0 npn13G2 Nx=1
xqa8 pdx3 qn pdt4 0 npn13G2 Nx=1
xrpd1l vcc pdx1 0 rppd w=1u l=2.38u
xrpd2l vcc pdx2 0 rppd w=1u l=2.38u
xrpd3l vcc pdx3 0 rppd w=1u l=2.38u
xrpd4l vcc pdx4 0 rppd w=1u l=2.38u
xrpd1 pdt1 0 0 rppd w=1u l=27u
xrpd2 pdt2 0 0 rppd w=1u l=27u
xrpd3 pdt3 0 0 rppd w=1u l=27u
xrpd4 pdt4 0 0 rppd w=1u l=27u
xcq1 qp 0 cparasitic c=5f
xcq2 qn 0 cparasitic c=5f

* At the default reltol the paralleled master devices stop some transients
* at a clock edge (timestep too small).
.option reltol=1e-4

.control
set num_threads=1
option noinit

let vhigh = @vdd[dc]

* codes -20 to +20, then the unused magnitude 31 both ways
let ncode = 43
let codes = vector(43) - 20
let codes[41] = 31
let codes[42] = -31
let thresholds = vector(43)*0
let after0 = vector(43)*0
let after1 = vector(43)*0

let index = 0
while index < ncode
  let code = codes[index]

* sign-magnitude bits as the logic sends them
  let magnitude = abs(code)
  let negative = code lt 0
  let bit0 = magnitude - 2*floor(magnitude/2)
  let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
  let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
  let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
  let bit4 = floor(magnitude/16) - 2*floor(magnitude/32)

* Bisect the thresholds after a 0 and after a 1 each in its own window,
* extrapolated from the last two codes. With one shared window, many codes at
* ss_hot landed on its edge and took a second, full bisection. An answer on
* its window's edge is bisected again over the full range.
  if index eq 0
    let low0 = -0.2
    let high0 = 0
    let low1 = -0.2
    let high1 = 0
    let steps = 11
  end
  if index eq 1
    let low0 = after0[0] + 0.001
    let high0 = after0[0] + 0.011
    let low1 = after1[0] + 0.001
    let high1 = after1[0] + 0.011
    let steps = 7
  end
  if index gt 1
    let guess0 = 2*after0[index - 1] - after0[index - 2]
    let guess1 = 2*after1[index - 1] - after1[index - 2]
    let low0 = guess0 - 0.002
    let high0 = guess0 + 0.002
    let low1 = guess1 - 0.002
    let high1 = guess1 + 0.002
    let steps = 6
  end
  if index eq 41
    let low0 = after0[40] - 0.003
    let high0 = after0[40] + 0.003
    let low1 = after1[40] - 0.003
    let high1 = after1[40] + 0.003
    let steps = 7
  end
  if index eq 42
    let low0 = after0[0] - 0.003
    let high0 = after0[0] + 0.003
    let low1 = after1[0] - 0.003
    let high1 = after1[0] + 0.003
    let steps = 7
  end
  let pass = 0
  while pass < 2
    let low_after0 = low0
    let high_after0 = high0
    let low_after1 = low1
    let high_after1 = high1
    let step = 0
    while step < steps
* Every run starts from a reset circuit at zero input, so that one code
* always has the same operating point. With the test values already applied
* at time zero, the operating point failed now and then.
* The sampler remembers its last decision by about 2 mV, so each run tests
* two values, one after a 0 and one after a 1, and the threshold is the mean
* of the two bisections. Data changes halfway between rising edges.
      let test0 = (low_after0 + high_after0)/2
      let test1 = (low_after1 + high_after1)/2
      let before0 = test0 - 0.04
      let before1 = test1 + 0.04
      let nbefore0 = -before0/2
      let ntest0 = -test0/2
      let nbefore1 = -before1/2
      let ntest1 = -test1/2
      let hbefore0 = before0/2
      let htest0 = test0/2
      let hbefore1 = before1/2
      let htest1 = test1/2
      set pa = "$&hbefore0"
      set pb = "$&htest0"
      set pc = "$&hbefore1"
      set pd = "$&htest1"
      set na = "$&nbefore0"
      set nb = "$&ntest0"
      set nc = "$&nbefore1"
      set nd = "$&ntest1"
      reset
      alter vs0 dc = bit0*vhigh
      alter vs1 dc = bit1*vhigh
      alter vs2 dc = bit2*vhigh
      alter vs3 dc = bit3*vhigh
      alter vs4 dc = bit4*vhigh
      alter vsign dc = negative*vhigh
      alter @vdp[pwl] = [ 0 0 40p 0 50p $pa 203p $pa 209p $pb 328p $pb 334p $pc 453p $pc 459p $pd 700p $pd ]
      alter @vdn[pwl] = [ 0 0 40p 0 50p $na 203p $na 209p $nb 328p $nb 334p $nc 453p $nc 459p $nd 700p $nd ]
      tran 1p 630p 0 4p
      let difference = v(qp) - v(qn)
      meas tran decision0 find difference at=375p
      meas tran decision1 find difference at=625p
      set decided0 = "$&decision0"
      set decided1 = "$&decision1"
      destroy all
      if $decided0 gt 0
        let high_after0 = test0
      else
        let low_after0 = test0
      end
      if $decided1 gt 0
        let high_after1 = test1
      else
        let low_after1 = test1
      end
      let step = step + 1
    end
    let pass = pass + 1
    let edge = 0.00015
    let outside = (low_after0 lt low0 + edge) or (high_after0 gt high0 - edge)
    let outside = outside or (low_after1 lt low1 + edge) or (high_after1 gt high1 - edge)
    if outside and (pass lt 2)
      let low0 = -0.3
      let high0 = 0.3
      let low1 = -0.3
      let high1 = 0.3
      let steps = 13
    else
      let pass = 2
    end
  end
  let after0[index] = (low_after0 + high_after0)/2
  let after1[index] = (low_after1 + high_after1)/2
  let thresholds[index] = (after0[index] + after1[index])/2
  let index = index + 1
end

* figures in mV
let mv = thresholds*1000
let steps = vector(40)
let index = 0
while index < 40
  let steps[index] = mv[index + 1] - mv[index]
  let index = index + 1
end
let threshold_m20_mv = mv[0]
let threshold_m1_mv = mv[19]
let threshold_0_mv = mv[20]
let threshold_p1_mv = mv[21]
let threshold_p20_mv = mv[40]
let threshold_p31_mv = mv[41]
let threshold_m31_mv = mv[42]
let dac_span_pos_mv = mv[40] - mv[20]
let dac_span_neg_mv = mv[20] - mv[0]
let dac_lsb_max_mv = vecmax(steps)
let dac_lsb_min_mv = vecmin(steps)
print mv
print threshold_m20_mv threshold_m1_mv threshold_0_mv threshold_p1_mv threshold_p20_mv
print threshold_m31_mv threshold_p31_mv
print dac_span_pos_mv dac_span_neg_mv dac_lsb_max_mv dac_lsb_min_mv
shell python3 -c "import os;r=lambda p,n:open('/proc/%d/%s'%(p,n)).read();ps=[os.getppid()];[ps.append(int(r(ps[-1],'stat').split()[3])) for k in range(3)];p=[q for q in ps if r(q,'comm').startswith('ngspice')][0];s=r(p,'stat').split();print('cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end

sampler input offset at DAC code 0, one mismatch sample

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ibs vcc ibs 100u
ibd vcc ibd 100u

* code 0
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vsign sign 0 0

* data at the buffer's output level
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

* The mirror inputs start near their operating point. From 0 V the 100 uA
* sources sent the first iteration to NaN, and one mismatch sample found no
* operating point at all.
.nodeset v(ibs)=0.48 v(ibd)=0.43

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

* search state, after a 0 at [0] and after a 1 at [1], depths at [8*j + k]
let linear = 0.02
let steer = 0.06
let longest = 20e-3
let strong = 200
let slope = vector(16)*0
let age = vector(16)*0 + 99
* Slopes of the typical sampler steer the first tests. Only slopes that this
* sample's own tests give can end the search.
let k = 0
while k < 2
  let slope[8*k] = 0.5
  let slope[8*k + 1] = 0.6
  let slope[8*k + 2] = 3
  let slope[8*k + 3] = 15
  let slope[8*k + 4] = 60
  let slope[8*k + 5] = 270
  let slope[8*k + 6] = 1150
  let k = k + 1
end
let mlast = vector(16)*0
let mlo = vector(16)*0
let mhi = vector(16)*0
let m = vector(8)*0
let xnow = vector(2)*0
let xlast = vector(2)*0
let lo = vector(2)*0
let hi = vector(2)*0
let loset = vector(2)*0
let hiset = vector(2)*0
let expand = vector(2)*0
let xall = vector(32)*0
let dall = vector(32)*0
let count = vector(2)*0
let done = vector(2)*0
let result = vector(2)*0
let edge = 0
let tread = 0
let tstop = 0
let reached = 0
let k = 0
let kbest = 0
let kfalse = 0
let width = 0
let z = 0
let correction = 0
let accept = 0
let step = 0
let probe = 0
let decided = 0
let failed = 0
let position = 0
let h0 = 0
let h1 = 0
let f0 = 0
let f1 = 0

let count = count*0
let done = done*0
let loset = loset*0
let hiset = hiset*0
let expand = expand*0 + 2.5e-4

while (done[0] eq 0) or (done[1] eq 0)
* Every test starts from the operating point at zero input, which always
* converges, as it did not with the test values at time zero, and which is
* the lane's, whose mean input is zero. The sampler remembers its last
* decision, so each threshold is the mean of one after a 0, decided at the
* third clock edge, and one after a 1, decided at the fifth, each behind a
* value 40 mV beyond it. Data changes halfway between rising edges. Once the
* threshold after a 1 is found, the run stops after the third edge.
  let h0 = xnow[0]/2
  let f0 = (xnow[0] - 0.04)/2
  let h1 = xnow[1]/2
  let f1 = (xnow[1] + 0.04)/2
  set pa = "$&f0"
  set pb = "$&h0"
  set pc = "$&f1"
  set pd = "$&h1"
  let f0 = -f0
  let h0 = -h0
  let f1 = -f1
  let h1 = -h1
  set na = "$&f0"
  set nb = "$&h0"
  set nc = "$&f1"
  set nd = "$&h1"
  alter @vdp[pwl] = [ 0 0 40p 0 50p $pa 203p $pa 209p $pb 328p $pb 334p $pc 453p $pc 459p $pd 700p $pd ]
  alter @vdn[pwl] = [ 0 0 40p 0 50p $na 203p $na 209p $nb 328p $nb 334p $nc 453p $nc 459p $nd 700p $nd ]
  let tstop = 570e-12
  if done[1]
    let tstop = 320e-12
  end
  let reached = 0
  tran 1p $&tstop 0 4p
  let reached = vecmax(time)
  if reached lt 0.999*tstop
    echo "Error: the transient stopped at $&reached s"
    quit 1
  end
  let dm = v(xs.mp) - v(xs.mn)

  let j = 0
  while j < 2
    if done[j] eq 0
* The master's differential at eight depths after the deciding edge. While
* the latch regenerates it grows in proportion to the input's distance from
* the threshold, so each depth gives a Newton step until it saturates. Its
* sign 49 ps after the edge is the decision.
      let edge = 269e-12 + 250e-12*j
      let k = 0
      while k < 8
        let tread = edge + 7e-12*k
        meas tran level find dm at=$&tread
        let m[k] = level
        let k = k + 1
      end
      let decided = m[7]
      let position = 16*j + count[j]
      let xall[position] = xnow[j]
      let dall[position] = decided
      let count[j] = count[j] + 1

* the decisions bracket the threshold
      if decided gt 0
        if (hiset[j] eq 0) or (xnow[j] lt hi[j])
          let hi[j] = xnow[j]
          let hiset[j] = 1
          let k = 0
          while k < 8
            let mhi[8*j + k] = m[k]
            let k = k + 1
          end
        end
      else
        if (loset[j] eq 0) or (xnow[j] gt lo[j])
          let lo[j] = xnow[j]
          let loset[j] = 1
          let k = 0
          while k < 8
            let mlo[8*j + k] = m[k]
            let k = k + 1
          end
        end
      end

* Secant slopes where this test and the last are both linear. A secant
* where they are only within 60 mV replaces a typical slope but only steers,
* because a sample's slope can be half the typical one and the Newton steps
* would then creep up on the threshold.
      if count[j] gt 1
        let step = xnow[j] - xlast[j]
        if abs(step) gt 1e-6
          let k = 0
          while k < 8
            if (m[k] - mlast[8*j + k])/step gt 0
              if (abs(m[k]) lt linear) and (abs(mlast[8*j + k]) lt linear)
                let slope[8*j + k] = (m[k] - mlast[8*j + k])/step
                let age[8*j + k] = 0
              else
                if (abs(m[k]) lt steer) and (abs(mlast[8*j + k]) lt steer) and (age[8*j + k] gt 0)
                  let slope[8*j + k] = (m[k] - mlast[8*j + k])/step
                end
              end
            end
            let k = k + 1
          end
        end
      end
      let xlast[j] = xnow[j]
      let k = 0
      while k < 8
        let mlast[8*j + k] = m[k]
        let k = k + 1
      end

* and between the bracket's ends, the closest tests on either side
      if loset[j] and hiset[j]
        if hi[j] - lo[j] gt 1e-6
          let k = 0
          while k < 8
            if (abs(mlo[8*j + k]) lt linear) and (abs(mhi[8*j + k]) lt linear) and (mhi[8*j + k] gt mlo[8*j + k])
              let slope[8*j + k] = (mhi[8*j + k] - mlo[8*j + k])/(hi[j] - lo[j])
              let age[8*j + k] = 0
            end
            let k = k + 1
          end
        end
      end

* Newton step from the deepest depth with a known slope, first among those
* within 20 mV, where the latch is linear, then within 60 mV, where it has
* compressed by a few percent and only steers. With the latch's own
* mismatch, a slope of 200 or more puts that depth's zero within 0.01 mV of
* the decision's. A slope from this sample's own tests is taken as 2 % off,
* and the step is accepted when that leaves less than 0.01 mV.
      let kbest = -1
      let k = 7
      while k ge 0
        if (kbest lt 0) and (abs(m[k]) lt linear) and (slope[8*j + k] ge strong)
          let kbest = k
        end
        let k = k - 1
      end
      let k = 7
      while k ge 0
        if (kbest lt 0) and (abs(m[k]) lt steer) and (slope[8*j + k] ge strong)
          let kbest = k
        end
        let k = k - 1
      end
      let k = 7
      while k ge 0
        if (kbest lt 0) and (abs(m[k]) lt steer) and (slope[8*j + k] gt 0)
          let kbest = k
        end
        let k = k - 1
      end
      let accept = 0
      if kbest ge 0
        let z = xnow[j] - m[kbest]/slope[8*j + kbest]
        let correction = z - xnow[j]
        if (abs(m[kbest]) lt linear) and (slope[8*j + kbest] ge strong) and (abs(correction) lt 2.5e-4)
          if abs(correction)*(0.02 + 0.01*age[8*j + kbest]) lt 1e-5
            let accept = 1
          end
        end
        if accept eq 0
          let step = correction
          if abs(step) gt longest
            let step = longest*(2*(step gt 0) - 1)
          end
* A probe beside a weak estimate, small enough that the next secant also
* reaches the next depth, where the slope is four to five times larger.
          let probe = linear/(16*slope[8*j + kbest])
          if probe gt longest
            let probe = longest
          end
          if abs(step) lt probe
            let step = -probe*(2*(m[kbest] gt 0) - 1)
          end
          let z = xnow[j] + step
        end
      else
        let z = xnow[j] - longest*(2*(decided gt 0) - 1)
      end

* An estimate outside the bracket is not taken. Once both ends are known, a
* next test comes from false position on the deepest depth still unsaturated
* at both ends, where that depth lies deeper than the Newton step's or the
* step would land near an end. Beyond the only end known so far, the next
* test moves out twice as far each time. A depth counts as unsaturated while
* it spans less than 0.7 of what the decision spans between the ends, so the
* test follows the master's own swing.
      if accept
        if loset[j] and (z lt lo[j] - 2e-5)
          let accept = 0
        end
        if hiset[j] and (z gt hi[j] + 2e-5)
          let accept = 0
        end
      end
      if accept eq 0
        if loset[j] and hiset[j]
          let width = hi[j] - lo[j]
          let k = 7
          let kfalse = -1
          while k ge 0
            if (kfalse lt 0) and (mlo[8*j + k] lt 0) and (mhi[8*j + k] gt 0) and (mhi[8*j + k] - mlo[8*j + k] lt 0.7*(mhi[8*j + 7] - mlo[8*j + 7]))
              let kfalse = k
            end
            let k = k - 1
          end
          if (kfalse gt kbest) or (z lt lo[j] + 0.1*width) or (z gt hi[j] - 0.1*width)
            let z = (lo[j] + hi[j])/2
            if kfalse ge 0
              let z = lo[j] + width*mlo[8*j + kfalse]/(mlo[8*j + kfalse] - mhi[8*j + kfalse])
            end
* kept off the ends, so that a depth with an offset still shrinks the bracket
            if z lt lo[j] + 0.2*width
              let z = lo[j] + 0.2*width
            end
            if z gt hi[j] - 0.2*width
              let z = hi[j] - 0.2*width
            end
          end
        else
          if loset[j] and (z le lo[j])
            let z = lo[j] + expand[j]
            let expand[j] = 2*expand[j]
          end
          if hiset[j] and (z ge hi[j])
            let z = hi[j] - expand[j]
            let expand[j] = 2*expand[j]
          end
        end
      end

* A bracket narrower than 0.02 mV ends the search at the next test's point.
* The zeros of the depths short of a slope of 200 lie up to 0.1 mV from the
* decision's, so without this end their Newton steps could keep stepping
* over it.
      if (accept eq 0) and loset[j] and hiset[j]
        if hi[j] - lo[j] lt 2e-5
          let accept = 1
        end
      end

      if accept
        let result[j] = z
        let done[j] = 1
* every test farther than 0.05 mV must have decided on its own side
        let k = 0
        while k < count[j]
          if abs(xall[16*j + k] - z) gt 5e-5
            if (dall[16*j + k] gt 0) ne (xall[16*j + k] gt z)
              let failed = 1
            end
          end
          let k = k + 1
        end
      else
        if count[j] ge 16
          let failed = 2
        end
        let xnow[j] = z
      end
      if failed eq 1
        echo "Error: threshold search after a $&j: a decision contradicts the estimate"
      end
      if failed eq 2
        echo "Error: threshold search after a $&j found no estimate in 16 tests"
      end
      if failed gt 0
        quit 1
      end
    end
    let j = j + 1
  end
  destroy all
end

let offset_mv = 500*(result[0] + result[1])
let memory_mv = 1000*(result[0] - result[1])
let threshold_tests = count[0] + count[1]
print offset_mv memory_mv threshold_tests
shell python3 -c "import os;r=lambda p,n:open('/proc/%d/%s'%(p,n)).read();ps=[os.getppid()];[ps.append(int(r(ps[-1],'stat').split()[3])) for k in range(3)];p=[q for q in ps if r(q,'comm').startswith('ngspice')][0];s=r(p,'stat').split();print('cpu_s',chr(61),round((int(s[13])+int(s[14]))/os.sysconf('SC_CLK_TCK'),1))"
.endc

.end

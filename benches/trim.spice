* Trim search of the ac, thd and noise benches
* Each trial starts from the operating point at the previous code, changes the
* code at the start of the reset as the SAR does, resets for 2 us, integrates for
* 4 us, chops, integrates 4 us more and strobes the comparator. In the 80 kHz range
* the reset is 4 us and each half of the integration 1 us. Trial timing follows
* the SAR's clock edges.
* The trials run at a 20 ns step limit. The comparator's decision is stretched over
* tens of ns, and its bench finds the trip point within about 1% of Vth of the 2 ns
* one. The same search at 2 ns made the same six decisions at tt and took five times
* as long.

.param p0=0 p1=0 p2=0 p3=0 p4=0 p5=1
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=1
.param hf=0

* TRIAL TIMING
.param trial_release={2.1u + 2u*fast}
.param trial_chop={6.1u - 1u*fast}
.param trial_strobe={10.1u - 4u*fast}
.csparam trial_end={11u - 4u*fast}
.csparam trial_read={10.09u - 4u*fast}

* LOGIC INPUTS
* 1 kOhm source impedance and 2 ns edges, as from the SAR's output cells
vc0 c0s vss pwl(0 {vddd*p0} 100n {vddd*p0} 102n {vddd*n0})
vc1 c1s vss pwl(0 {vddd*p1} 100n {vddd*p1} 102n {vddd*n1})
vc2 c2s vss pwl(0 {vddd*p2} 100n {vddd*p2} 102n {vddd*n2})
vc3 c3s vss pwl(0 {vddd*p3} 100n {vddd*p3} 102n {vddd*n3})
vc4 c4s vss pwl(0 {vddd*p4} 100n {vddd*p4} 102n {vddd*n4})
vc5 c5s vss pwl(0 {vddd*p5} 100n {vddd*p5} 102n {vddd*n5})
vhf hfs vss dc {vddd*hf}
vrs rss vss pwl(0 {vddd} {trial_release} {vddd} {trial_release + 2n} 0)
vst sts vss pwl(0 0 {trial_strobe} 0 {trial_strobe + 2n} {vddd})
vch chs vss pwl(0 0 {trial_chop} 0 {trial_chop + 2n} {vddd})
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rhf hfs half 1k
rrs rss rst_int 1k
rst sts strobe 1k
rch chs chop 1k

.control
let code = 0
let prev = 32
let weight = 32
while weight ge 1
  let trial = code + weight
  let rest = prev
  let pbit0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let pbit1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let pbit2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let pbit3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let pbit4 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let pbit5 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let rest = trial
  let nbit0 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let nbit1 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let nbit2 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let nbit3 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let nbit4 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  let nbit5 = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alterparam p0 = $&pbit0
  alterparam p1 = $&pbit1
  alterparam p2 = $&pbit2
  alterparam p3 = $&pbit3
  alterparam p4 = $&pbit4
  alterparam p5 = $&pbit5
  alterparam n0 = $&nbit0
  alterparam n1 = $&nbit1
  alterparam n2 = $&nbit2
  alterparam n3 = $&nbit3
  alterparam n4 = $&nbit4
  alterparam n5 = $&nbit5
  reset
  tran 20n $&trial_end 0 20n
  let last = length(time) - 1
  let passed = v(cmp)[last] gt 0.5*v(vddd)[last]
  let rampv = v(xdut.rp) - v(xdut.rn)
  meas tran ramp find rampv at=$&trial_read
  set passedvalue = "$&passed"
  set rampvalue = "$&ramp"
  setplot const
  let passed = $passedvalue
  echo "trial $&trial ramp $rampvalue passed $&passed"
  if passed eq 0
    let code = trial
  end
  let prev = trial
  let weight = weight / 2
  destroy all
end

* FINAL CODE WITH THE HALF STEP
let rest = code
let nbit0 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let nbit1 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let nbit2 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let nbit3 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let nbit4 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
let nbit5 = rest - 2*floor(rest/2)
let rest = floor(rest/2)
alterparam p0 = $&nbit0
alterparam p1 = $&nbit1
alterparam p2 = $&nbit2
alterparam p3 = $&nbit3
alterparam p4 = $&nbit4
alterparam p5 = $&nbit5
alterparam n0 = $&nbit0
alterparam n1 = $&nbit1
alterparam n2 = $&nbit2
alterparam n3 = $&nbit3
alterparam n4 = $&nbit4
alterparam n5 = $&nbit5
alterparam hf = 1
reset
echo "code = $&code"
.endc

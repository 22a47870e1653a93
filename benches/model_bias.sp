fultune model: string taps and vtune of the bias generator at every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* The bias generator alone with its tuning loop closed, an operating point for each of
* the 64 codes with the half step off and on. The code and half pins are driven through
* 1 kOhm as from the channel's buffers. vtune carries only the gates of the cells, so
* its DC level needs no load here.

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=0

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
ven ens vss {vddd}
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs fast 1k

* CODE INPUTS
vc0 c0s vss dc 0
vc1 c1s vss dc 0
vc2 c2s vss dc 0
vc3 c3s vss dc 0
vc4 c4s vss dc 0
vc5 c5s vss dc 0
vhf hfs vss dc 0
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rhf hfs half 1k

.csparam logic_level={vddd}

* BIAS GENERATOR
xbias code0 code1 code2 code3 code4 code5 half en fast vtune vtune vbn vbp vbc vcm
+ refp refn thp thn vdda vss biasgen

.control
let level = logic_level
let step_on = 0
while step_on lt 2
  let code = 0
  while code lt 64
    let rest = code
    let bit0 = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let bit1 = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let bit2 = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let bit3 = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let bit4 = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let bit5 = rest - 2*floor(rest/2)
    let d0 = bit0*level
    let d1 = bit1*level
    let d2 = bit2*level
    let d3 = bit3*level
    let d4 = bit4*level
    let d5 = bit5*level
    let dh = step_on*level
    alter vc0 dc = $&d0
    alter vc1 dc = $&d1
    alter vc2 dc = $&d2
    alter vc3 dc = $&d3
    alter vc4 dc = $&d4
    alter vc5 dc = $&d5
    alter vhf dc = $&dh
    op
    let tune = v(vtune)
    let vref = v(refp) - v(refn)
    let vth = v(thp) - v(thn)
    let common = v(vcm)
    let bias = v(vbn)
    echo "row $&code $&step_on $&tune $&vref $&vth $&common $&bias"
    destroy all
    let code = code + 1
  end
  let step_on = step_on + 1
end
.endc
.end

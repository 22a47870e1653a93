fultune model: one transconductor's Gd, Ct and gain against vtune, and its pin capacitances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* vbn and vcm come from the real bias generator at code 28, and vtune is swept by a
* source across the span that the tuning loop reaches (tune_low to tune_high). The
* sources on the cells' inputs and outputs are moved to the measured vcm before the
* sweep, because Gd moves by about 1% per 1.8 mV of common mode.

.param tune_low=0.8 tune_high=1.6 tune_points=65
.csparam sweep_low={tune_low}
.csparam sweep_high={tune_high}
.csparam sweep_points={tune_points}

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
vlo lo vss 0
vhi his vss {vddd}
rhi his hi 1k

* BIAS GENERATOR
* Code 011100, half off
xbias lo lo hi hi hi lo lo en fast vtloop vtloop vbn vbp vbc vcm refp refn thp thn vdda vss biasgen

vtune vtune vss dc 1.25

* SHORT-CIRCUIT COPY
vshort_inp short_inp vss dc 1.05 ac 0
vshort_inn short_inn vss dc 1.05 ac 0
vshort_outp short_outp vss 1.05
vshort_outn short_outn vss 1.05
xshort short_inp short_inn short_outp short_outn short_outp short_outn vtune vbn vcm en fast vdda vss ota

* CELL IN THE LADDER
vinp inp vss dc 1.05 ac 0.5
vinn inn vss dc 1.05 ac -0.5
xdut inp inn outp outn outp outn vtune vbn vcm en fast vdda vss ota
xnode outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_outp outp vss 150f  $ bottom plate and wire load estimate
cw_outn outn vss 150f  $ bottom plate and wire load estimate
xnext outp outn nextp nextn nextp nextn vtune vbn vcm en fast vdda vss ota
xnext_node nextp nextn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_nextp nextp vss 150f  $ bottom plate and wire load estimate
cw_nextn nextn vss 150f  $ bottom plate and wire load estimate

* OUTPUT PIN COPY
vpin_in pin_in vss 1.05
* AC-coupled drive: a DC source here opens the common-mode loop
vpin_outp pin_drivep vss dc 0 ac 0.5
vpin_outn pin_driven vss dc 0 ac -0.5
cpin_outp pin_drivep pin_outp 1
cpin_outn pin_driven pin_outn 1
xpin pin_in pin_in pin_outp pin_outn pin_outp pin_outn vtune vbn vcm en fast vdda vss ota

.control
* COMMON MODE OF THE STRING
op
let common = v(vcm)
set common_value = "$&common"
destroy all
let common = $common_value
let plus = common + 0.005
let minus = common - 0.005
alter vshort_outp dc = $&common
alter vshort_outn dc = $&common
alter vinp dc = $&common
alter vinn dc = $&common
alter vpin_in dc = $&common
echo "common $&common"

* SWEEP
* Two DC sweeps of vtune, inputs in both polarities: Gd from the short-circuit
* copy (+-5 mV), A from the loaded copy (+-0.5 mV, output +-40 mV)
let step = (sweep_high - sweep_low)/(sweep_points - 1)
let stop = sweep_high + step/2
let in_plus = common + 0.0005
let in_minus = common - 0.0005
alter vshort_inp dc = $&plus
alter vshort_inn dc = $&minus
alter vinp dc = $&in_plus
alter vinn dc = $&in_minus
dc vtune $&sweep_low $&stop $&step
set first = $curplot
let current_plus = (i(vshort_outp) - i(vshort_outn))/2
let out_plus = v(outp) - v(outn)
alter vshort_inp dc = $&minus
alter vshort_inn dc = $&plus
alter vinp dc = $&in_minus
alter vinn dc = $&in_plus
dc vtune $&sweep_low $&stop $&step
let gd = ({$first}.current_plus - (i(vshort_outp) - i(vshort_outn))/2)/0.02
let gain = ({$first}.out_plus - (v(outp) - v(outn)))/0.002
let tune = v(vtune)
let index = 0
while index lt length(tune)
  let point = tune[index]
  let point_gd = gd[index]
  let point_gain = gain[index]
  echo "cell $&point $&point_gd $&point_gain"
  let index = index + 1
end
destroy all

* PIN CAPACITANCES
* At the middle of the span, with the inputs back on vcm
let tune = (sweep_low + sweep_high)/2
alter vtune dc = $&tune
alter vshort_inp dc = $&common
alter vshort_inn dc = $&common
ac lin 1 20k 20k
let cin = imag(-i(vinp)/v(inp))/(2*pi*20e3)
let cout = imag(-i(vpin_outp)/v(pin_outp))/(2*pi*20e3)
echo "pins $&cin $&cout"

* TRANSCAPACITANCE
* Ct = Im(Y)/w of the short-circuit copy at 20 kHz, at each point of the sweep. The
* other copies' drives are zeroed first, because every copy shares vbn. The loop's
* vectors are made in the const plot so that each new ac plot still sees them.
alter vinp acmag = 0
alter vinn acmag = 0
alter vpin_outp acmag = 0
alter vpin_outn acmag = 0
alter vshort_inp acmag = 0.5
alter vshort_inn acmag = -0.5
setplot const
let ct_index = 0
let ct_point = 0
let ct_value = 0
while ct_index lt sweep_points
  let ct_point = sweep_low + ct_index*(sweep_high - sweep_low)/(sweep_points - 1)
  alter vtune dc = $&ct_point
  ac lin 1 20k 20k
  let ct_value = imag((i(vshort_outp) - i(vshort_outn))/2)/(2*pi*20e3)
  echo "ct $&ct_point $&ct_value"
  let ct_index = ct_index + 1
end
.endc
.end

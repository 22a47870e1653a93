fultune model: one transconductor's Gd and gain against vtune, and its pin capacitances
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* vbn and vcm come from the real bias generator at code 28, and vtune is swept by a
* source across the span that the tuning loop reaches (tune_low to tune_high). The
* sources on the cells' inputs and outputs are moved to the measured vcm before the
* sweep, because Gd moves by about 1% per 1.8 mV of common mode.

.param tune_low=0.8 tune_high=1.6 tune_points=65
.csparam sweep_low={tune_low}
.csparam sweep_high={tune_high}
.csparam sweep_points={tune_points}

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
ven ens vss {vddd}
ren ens en 1k
vlo lo vss 0
vhi his vss {vddd}
rhi his hi 1k

* BIAS GENERATOR
* Code 011100, half off
xbias lo lo hi hi hi lo lo en vtloop vtloop vbn vbp vbc vcm refp refn thp thn vdda vss biasgen

vtune vtune vss dc 1.25

* SHORT-CIRCUIT COPY
vshort_inp short_inp vss 1.05
vshort_inn short_inn vss 1.05
vshort_outp short_outp vss 1.05
vshort_outn short_outn vss 1.05
xshort short_inp short_inn short_outp short_outn short_outp short_outn vtune vbn vcm en vdda vss ota

* CELL IN THE LADDER
vinp inp vss dc 1.05 ac 0.5
vinn inn vss dc 1.05 ac -0.5
xdut inp inn outp outn outp outn vtune vbn vcm en vdda vss ota
xnode outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_outp outp vss 150f  $ bottom plate and wire load estimate
cw_outn outn vss 150f  $ bottom plate and wire load estimate
xnext outp outn nextp nextn nextp nextn vtune vbn vcm en vdda vss ota
xnext_node nextp nextn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_nextp nextp vss 150f  $ bottom plate and wire load estimate
cw_nextn nextn vss 150f  $ bottom plate and wire load estimate

* OUTPUT PIN COPY
vpin_in pin_in vss 1.05
vpin_outp pin_outp vss dc 1.05 ac 0.5
vpin_outn pin_outn vss dc 1.05 ac -0.5
xpin pin_in pin_in pin_outp pin_outn pin_outp pin_outn vtune vbn vcm en vdda vss ota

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
alter vpin_outp dc = $&common
alter vpin_outn dc = $&common
echo "common $&common"

* SWEEP
* Gd from the short-circuit copy with +-5 mV on the inputs in both polarities, the
* gain from the loaded copy at 0.1 Hz.
let index = 0
let span = sweep_high - sweep_low
while index lt sweep_points
  let tune = sweep_low + span*index/(sweep_points - 1)
  alter vtune dc = $&tune
  alter vshort_inp dc = $&plus
  alter vshort_inn dc = $&minus
  op
  let current_plus = (i(vshort_outp) - i(vshort_outn))/2
  set current_value = "$&current_plus"
  alter vshort_inp dc = $&minus
  alter vshort_inn dc = $&plus
  op
  let gd = ($current_value - (i(vshort_outp) - i(vshort_outn))/2)/0.02
  set gd_value = "$&gd"
  ac lin 1 0.1 0.1
  let gain = mag(v(outp) - v(outn))
  echo "cell $&tune $gd_value $&gain"
  destroy all
  let index = index + 1
end

* PIN CAPACITANCES
* At the middle of the span, with the inputs back on vcm
let tune = sweep_low + span/2
alter vtune dc = $&tune
alter vshort_inp dc = $&common
alter vshort_inn dc = $&common
ac lin 1 20k 20k
let cin = imag(-i(vinp)/v(inp))/(2*pi*20e3)
let cout = imag(-i(vpin_outp)/v(pin_outp))/(2*pi*20e3)
echo "pins $&cin $&cout"
.endc
.end

.options num_threads=1
.csparam vsupply={vdd}

* Gd target and measuring frequency follow the range
.csparam gd_target={225n*(1+3*fast)}
.csparam f_measure={20k*(1+3*fast)}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vdda_dut vdda_dut 0 {vdd}
ven en 0 {vdd}
vrg rgs 0 {vdd*fast}
rrg rgs fast 1k
vcm vcm 0 1.05
vtune vtune 0 1.25

* Diode-connected unit in place of the bias generator's vbn leg
ibias vdda vbn 250n
xbias vbn vbn bias1 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r1 bias1 vdda bias2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_r2 bias2 vdda bias3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_r3 bias3 vdda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CELL IN THE LADDER
vinp inp 0 dc 1.05 ac 0.5
vinn inn 0 dc 1.05 ac -0.5
xdut inp inn outp outn outp outn vtune vbn vcm en fast vdda_dut 0 ota
xnode outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_outp outp 0 150f  ; bottom plate and wire load estimate
cw_outn outn 0 150f  ; bottom plate and wire load estimate

xnext outp outn nextp nextn nextp nextn vtune vbn vcm en fast vdda 0 ota
xnext_node nextp nextn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_nextp nextp 0 150f  ; bottom plate and wire load estimate
cw_nextn nextn 0 150f  ; bottom plate and wire load estimate

* SHORT-CIRCUIT COPY
vshort_inp short_inp 0 dc 1.05 ac 0
vshort_inn short_inn 0 dc 1.05 ac 0
vshort_outp short_outp 0 1.05
vshort_outn short_outn 0 1.05
xshort short_inp short_inn short_outp short_outn short_outp short_outn vtune vbn vcm en fast vdda 0 ota

* OUTPUT PIN COPY
vpin_in pin_in 0 1.05
vpin_outp pin_outp 0 dc 1.05 ac 0.5
vpin_outn pin_outn 0 dc 1.05 ac -0.5
xpin pin_in pin_in pin_outp pin_outn pin_outp pin_outn vtune vbn vcm en fast vdda 0 ota

.control
let gd = 0
let idd = 0
let gain = 0
let cin = 0
let cout = 0
let ct = 0
let gd_ac = 0
let current_plus = 0
let tune = 0
let low = 0.6
let high = vsupply - 0.05
let step = 0

* VTUNE SEARCH
* Gd is taken from the short-circuit copy with +-5 mV on the inputs in both polarities.
while step < 16
  let tune = (low + high)/2
  alter vtune dc = tune
  alter vshort_inp dc = 1.055
  alter vshort_inn dc = 1.045
  op
  let current_plus = (i(vshort_outp) - i(vshort_outn))/2
  alter vshort_inp dc = 1.045
  alter vshort_inn dc = 1.055
  op
  let gd = (current_plus - (i(vshort_outp) - i(vshort_outn))/2)/0.02
  if gd > gd_target
    let high = tune
  else
    let low = tune
  end
  let step = step + 1
end

* OPERATING POINT
alter vshort_inp dc = 1.05
alter vshort_inn dc = 1.05
op
let idd = -i(vdda_dut)

* GAIN
ac lin 1 0.1 0.1
let gain = mag(v(outp) - v(outn))

* PIN CAPACITANCES
ac lin 1 $&f_measure $&f_measure
let cin = imag(-i(vinp)/v(inp))/(2*pi*f_measure)
let cout = imag(-i(vpin_outp)/v(pin_outp))/(2*pi*f_measure)

* TRANSCAPACITANCE
* Ct = Im(Y)/w of the short-circuit copy at the range's cutoff. The other copies' drives are
* zeroed first, because every copy shares vbn. Ct is positive when the output
* current leads, as through a capacitor from each input to its own output.
alter vinp acmag = 0
alter vinn acmag = 0
alter vpin_outp acmag = 0
alter vpin_outn acmag = 0
alter vshort_inp acmag = 0.5
alter vshort_inn acmag = -0.5
ac lin 1 $&f_measure $&f_measure
let short_current = (i(vshort_outp) - i(vshort_outn))/2
let ct = imag(short_current)/(2*pi*f_measure)
let gd_ac = real(short_current)

let gd_ns = gd*1e9
let vtune_nom_v = tune
let idd_ua = idd*1e6
let cin_ff = cin*1e15
let cout_ff = cout*1e15
let ct_ff = ct*1e15
let gd_ac_ns = gd_ac*1e9

echo "gd_ns = $&gd_ns"
echo "gain = $&gain"
echo "cin_ff = $&cin_ff"
echo "cout_ff = $&cout_ff"
echo "ct_ff = $&ct_ff"
echo "gd_ac_ns = $&gd_ac_ns"
echo "idd_ua = $&idd_ua"
echo "vtune_nom_v = $&vtune_nom_v"
.endc
.end

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss {vddd}
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

* PHOTODIODE AT HALF SCALE
.param lev=25 amp=0

* TONE
* 1 kHz, or 4 kHz in the 80 kHz range, over the same number of periods
.param tone={1k + 3k*fast}
.csparam tone_hz={1k + 3k*fast}
.csparam record_step={2u/(1 + 3*fast)}
.csparam record_end={5m/(1 + 3*fast)}
.csparam record_start={2.9m/(1 + 3*fast)}

vlevel level vss dc {lev} ac 1 sin({lev} {amp} {tone})
xpd ipd pdk level photodiode

* CHANNEL AND ITS LOAD
xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.include $ROOT/benches/trim.spice

.control
set wr_singlescale
set wr_vecnames

* INPUT FOR 200 MV PEAK
ac lin 1 $&tone_hz $&tone_hz
let gain = abs(v(outp) - v(outn))
let level_peak = 0.2 / gain
set peakvalue = "$&level_peak"
setplot const
let level_peak = $peakvalue
alterparam amp = $&level_peak
reset
echo "input_peak_ua = $&level_peak"

tran $&record_step $&record_end $&record_start
let vod = v(outp) - v(outn)
wrdata thd.dat vod
.endc
.end

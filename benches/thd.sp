fultune thd: distortion at 1 kHz and 200 mV peak differential output after the trim search
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=0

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
vlevel level vss dc {lev} ac 1 sin({lev} {amp} 1k)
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
ac lin 1 1k 1k
let gain = abs(v(outp) - v(outn))
let level_peak = 0.2 / gain
set peakvalue = "$&level_peak"
setplot const
let level_peak = $peakvalue
alterparam amp = $&level_peak
reset
echo "input_peak_ua = $&level_peak"

tran 2u 5m 2.9m
let vod = v(outp) - v(outn)
wrdata thd.dat vod
.endc
.end

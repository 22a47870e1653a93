fultune model: the channel on transistors after its trim search, for the model to meet
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice

* The ac bench's circuit and trim search, then its .ac and the noise bench's .noise
* at half and full scale, in one run.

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
.param lev=25
vlevel level vss dc {lev} ac 1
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
ac dec 40 100 200k
let vod = db(v(outp) - v(outn))
wrdata model_ac.dat vod
noise v(outp,outn) vlevel dec 20 100 100k
setplot noise1
wrdata model_noise_half.dat onoise_spectrum
alterparam lev=50
reset
noise v(outp,outn) vlevel dec 20 100 100k
setplot noise3
wrdata model_noise_full.dat onoise_spectrum
.endc
.end

fultune clamp: ipd clamp released with en and the bias up, photodiode at full scale
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/static_logic.spice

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

* PHOTODIODE AT FULL SCALE
vlevel level vss 50
xpd ipd pdk level photodiode

xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.control
* The detector and the clamp hold no state, so an operating point shows whether the
* clamp lets go. The clamp's drain current is the photocurrent that the mirror misses.
op
let clamp_na = @m.xdut.xmir.xmcl.msky130_fd_pr__nfet_01v8[id]*1e9
let ipd_v = v(ipd)
let ready_v = v(xdut.xmir.ready)
let out_mv = (v(outp) - v(outn))*1e3
echo "ipd_v = $&ipd_v"
echo "ready_v = $&ready_v"
echo "out_mv = $&out_mv"
echo "clamp_na = $&clamp_na"
.endc
.end

.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/static_logic.spice

.param ramp=0

* SUPPLIES
* With ramp=1 both supplies rise from 0 in 10 us and en is already high.
vdda vdda vss pwl(0 {vdd*(1-ramp)} 2u {vdd*(1-ramp)} 12u {vdd})
vddd vddd vss pwl(0 {vddd*(1-ramp)} 2u {vddd*(1-ramp)} 12u {vddd})
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss pwl(0 {vddd*ramp} 2u {vddd*ramp} 2.002u {vddd})
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

vlevel level vss 25
xpd ipd pdk level photodiode

xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.control
set wr_singlescale
set wr_vecnames
tran 20n 60u
wrdata start_enable.dat v(xdut.vcm) v(xdut.vbn) v(xdut.vtune)
alterparam ramp=1
reset
tran 20n 70u
wrdata start_ramp.dat v(xdut.vcm) v(xdut.vbn) v(xdut.vtune)
.endc
.end

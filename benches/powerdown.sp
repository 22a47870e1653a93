fultune powerdown: analog current with en low and the photodiode at full scale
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
ven ens vss 0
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
* Taken from a transient, because a failed operating point would silently become one
tran 100n 50u
meas tran idda avg i(vdda) from=30u to=50u
meas tran ipdmax max v(ipd) from=0 to=50u
let ipd_na = -idda*1e9
echo "ipd_na = $&ipd_na"
echo "ipd_max_v = $&ipdmax"
.endc
.end

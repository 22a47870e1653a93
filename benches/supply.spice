* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss pwl(0 0 1u 0 1.002u {vddd})
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

* PHOTODIODE AT HALF SCALE
vlevel level vss 25
xpd ipd pdk level photodiode

xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.control
tran 50n 100u
meas tran idda avg i(vdda) from=80u to=100u
meas tran iddd avg i(vddd) from=80u to=100u
let idda_ua = -idda*1e6
let iddd_ua = -iddd*1e6
let idd_ua = idda_ua + iddd_ua
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

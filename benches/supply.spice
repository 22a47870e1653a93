* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss pwl(0 0 1u 0 1.002u {vddd})
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

* PHOTODIODE AT FULL SCALE, THEN HALF SCALE AND DARK
* The node 1 feed and the mirror's legs draw more with the light, so each level is
* measured and the row takes the largest.
vlevel level vss pwl(0 50 80u 50 80.1u 25 110u 25 110.1u 0)
xpd ipd pdk level photodiode

xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.control
tran 50n 140u
let idd = -i(vdda) - i(vddd)
meas tran full avg idd from=60u to=80u
meas tran half avg idd from=100u to=110u
meas tran dark avg idd from=130u to=140u
meas tran iddd avg i(vddd) from=60u to=80u
let idd_full_ua = full*1e6
let idd_half_ua = half*1e6
let idd_dark_ua = dark*1e6
let iddd_ua = -iddd*1e6
compose levels values $&idd_full_ua $&idd_half_ua $&idd_dark_ua
let idd_ua = vecmax(levels)
echo "idd_full_ua = $&idd_full_ua"
echo "idd_half_ua = $&idd_half_ua"
echo "idd_dark_ua = $&idd_dark_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

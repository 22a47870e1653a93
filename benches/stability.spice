.include $ROOT/benches/photodiode.spice

* The channel's blocks are wired as in the channel, with the common-mode sensing of
* each ladder node, of the replica and the masters' gate line brought out through probe
* sources. Both cells of a node sense it together, so breaking the sense line breaks
* both loops.

.param cm1=0 cm2=0 cm3=0 cmr=0 tl=0

* SUPPLIES
vdda vdda vss {vdd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss {vddd}
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs fast 1k

* CODE
* 100000 until 5 us, then 010000: the 16-step change of the bit-4 trial
vc4 c4s vss pwl(0 0 5u 0 5.002u {vddd})
vc5 c5s vss pwl(0 {vddd} 5u {vddd} 5.002u 0)
rc4 c4s code4 1k
rc5 c5s code5 1k
vlo lo vss 0
vrs rss vss {vddd}
rrs rss rst 1k

* PHOTODIODE AT HALF SCALE
vlevel level vss 25
xpd ipd pdk level photodiode

* BLOCKS
xbias lo lo lo lo code4 code5 lo en fast vtune vtsense vbn vbp vbc vcm refp refn thp thn vdda vss biasgen
xmir ipd n1p n1n vbn vbp vbc en fast vdda vss mirror
xlad n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n vtune vbn vcm en fast vdda vss ladder
xrep refp refn rp rn srp srn rrep lo vtune vbn vcm en fast vdda vss replica
xcmp rp rn thp thn lo rst rrep cmp vbn en vdda vss comparator
xcap n1p n1n n2p n2n outp outn rp rn vss cap_array
cloadp outp vss 0.5p
cloadn outn vss 0.5p

* PROBES
* In-phase sources in both sense lines inject common mode only.
vp1p s1p n1p dc 0 ac {cm1}
vp1n s1n n1n dc 0 ac {cm1}
vp2p s2p n2p dc 0 ac {cm2}
vp2n s2n n2n dc 0 ac {cm2}
vp3p s3p outp dc 0 ac {cm3}
vp3n s3n outn dc 0 ac {cm3}
vprp srp rp dc 0 ac {cmr}
vprn srn rn dc 0 ac {cmr}
vpt vtsense vtune dc 0 ac {tl}

.control
set wr_singlescale
set wr_vecnames

alterparam cm1=1
reset
ac dec 20 1k 1g
let loop = -(v(n1p) + v(n1n)) / (v(s1p) + v(s1n))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_cm1.dat loop_mag loop_deg
alterparam cm1=0
alterparam cm2=1
reset
ac dec 20 1k 1g
let loop = -(v(n2p) + v(n2n)) / (v(s2p) + v(s2n))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_cm2.dat loop_mag loop_deg
alterparam cm2=0
alterparam cm3=1
reset
ac dec 20 1k 1g
let loop = -(v(outp) + v(outn)) / (v(s3p) + v(s3n))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_cm3.dat loop_mag loop_deg
alterparam cm3=0
alterparam cmr=1
reset
ac dec 20 1k 1g
let loop = -(v(rp) + v(rn)) / (v(srp) + v(srn))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_cmr.dat loop_mag loop_deg
alterparam cmr=0
alterparam tl=1
reset
ac dec 20 100 1g
let loop = -v(vtune) / v(vtsense)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_tune.dat loop_mag loop_deg

* TUNING LOOP SETTLING AFTER THE BIT-4 CODE CHANGE
alterparam tl=0
reset
tran 10n 30u
wrdata tune_step.dat v(vtune)
.endc
.end

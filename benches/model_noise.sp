fultune model: noise densities of one cell, the mirror and the bias lines at one code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/photodiode.spice

* The bias generator at the code that the model predicts, with seven cells on its
* vtune, vbn and vcm as in the channel (six in the ladder, one in the replica). One of
* them has a noiseless 2 MOhm across its outputs, which turns its short-circuit noise
* current into a voltage. The mirror's outputs go through noiseless 1 MOhm resistors
* to the string's vcm, which the node 1 cells would otherwise hold. The last load cell
* has a full-scale input (vsig) and 2 MOhm across its outputs, for the bias lines' dG.

.param p0=0 p1=0 p2=1 p3=1 p4=1 p5=0 hf=1
.param lev=25
.param rterm=2meg rnode=1meg vsig=0.28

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
rrg rgs fast 1k

* CODE INPUTS
vc0 c0s vss dc {vddd*p0}
vc1 c1s vss dc {vddd*p1}
vc2 c2s vss dc {vddd*p2}
vc3 c3s vss dc {vddd*p3}
vc4 c4s vss dc {vddd*p4}
vc5 c5s vss dc {vddd*p5}
vhf hfs vss dc {vddd*hf}
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rhf hfs half 1k

* BIAS GENERATOR AND ITS LOAD
xbias code0 code1 code2 code3 code4 code5 half en fast vtune vtune vbn vbp vbc vcm
+ refp refn thp thn vdda vss biasgen
xload1 vcm vcm l1p l1n l1p l1n vtune vbn vcm en fast vdda vss ota
xload2 vcm vcm l2p l2n l2p l2n vtune vbn vcm en fast vdda vss ota
xload3 vcm vcm l3p l3n l3p l3n vtune vbn vcm en fast vdda vss ota
xload4 vcm vcm l4p l4n l4p l4n vtune vbn vcm en fast vdda vss ota
xload5 vcm vcm l5p l5n l5p l5n vtune vbn vcm en fast vdda vss ota
vsigp sigin_p vcm dc {vsig/2}
vsign vcm sigin_n dc {vsig/2}
xsig sigin_p sigin_n sigp sign sigp sign vtune vbn vcm en fast vdda vss ota
rsig sigp sign {rterm} noisy=0

* CELL UNDER TEST
xcell vcm vcm cellp celln cellp celln vtune vbn vcm en fast vdda vss ota
rterm cellp celln {rterm} noisy=0

* MIRROR
vlevel level vss dc {lev} ac 1
xpd ipd pdk level photodiode
xmir ipd n1p n1n vbn vbp vbc en fast vdda vss mirror
rnp n1p vcm {rnode} noisy=0
rnn n1n vcm {rnode} noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let tune = v(vtune)
let mirror = v(n1p) - v(n1n)
let signal_in = v(sigin_p) - v(sigin_n)
echo "operating $&tune $&mirror $&signal_in"
* every device's contribution, split by the model
noise v(cellp, celln) vlevel dec 20 100 100k 1
setplot noise1
wrdata model_noise_cell.dat all
noise v(sigp, sign) vlevel dec 20 100 100k 1
setplot noise3
wrdata model_noise_signal.dat all
noise v(n1p, n1n) vlevel dec 20 100 100k
setplot noise5
wrdata model_noise_mirror_half.dat onoise_spectrum
alterparam lev=50
reset
op
let mirror = v(n1p) - v(n1n)
echo "full $&mirror"
noise v(n1p, n1n) vlevel dec 20 100 100k
setplot noise7
wrdata model_noise_mirror_full.dat onoise_spectrum
.endc
.end

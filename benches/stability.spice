.include $ROOT/benches/photodiode.spice

* The channel's blocks are wired as in the channel, with the common-mode sensing of
* each ladder node, of the replica and the masters' gate line brought out through probe
* sources. Both cells of a node sense it together, so breaking the sense line breaks
* both loops. The outputs are n3p and n3n here and the replica's plates nrp and nrn, so
* that every common-mode loop is named alike.

* Each loop is measured twice at its break, with a series voltage and then a shunt
* current, and the loop gain comes from both (double injection), because the sense
* pairs' gates load the nodes near the crossover and the voltage ratio alone reads
* several degrees high.
.param cm1=0 cm2=0 cm3=0 cmr=0 tl=0
.param im1=0 im2=0 im3=0 imr=0 it=0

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
xlad n1p n1n n2p n2n n3p n3n s1p s1n s2p s2n s3p s3n vtune vbn vcm en fast vdda vss ladder
xrep refp refn nrp nrn srp srn rrep lo vtune vbn vcm en fast vdda vss replica
xcmp nrp nrn thp thn lo rst rrep cmp vbn en vdda vss comparator
xcap n1p n1n n2p n2n n3p n3n nrp nrn vss cap_array
cloadp n3p vss 0.5p
cloadn n3n vss 0.5p

* PROBES
* In-phase sources in both sense lines inject common mode only.
vp1p s1p n1p dc 0 ac {cm1}
vp1n s1n n1n dc 0 ac {cm1}
vp2p s2p n2p dc 0 ac {cm2}
vp2n s2n n2n dc 0 ac {cm2}
vp3p s3p n3p dc 0 ac {cm3}
vp3n s3n n3n dc 0 ac {cm3}
vprp srp nrp dc 0 ac {cmr}
vprn srn nrn dc 0 ac {cmr}
vpt vtsense vtune dc 0 ac {tl}
* In-phase currents into both sense lines, and into the tuning sense line
iz1p vss s1p dc 0 ac {im1}
iz1n vss s1n dc 0 ac {im1}
iz2p vss s2p dc 0 ac {im2}
iz2n vss s2n dc 0 ac {im2}
iz3p vss s3p dc 0 ac {im3}
iz3n vss s3n dc 0 ac {im3}
izrp vss srp dc 0 ac {imr}
izrn vss srn dc 0 ac {imr}
izt vss vtsense dc 0 ac {it}

.control
set wr_singlescale
set wr_vecnames

* COMMON-MODE LOOPS
* T = (tv ti - 1)/(tv + ti + 2); each probe source carries the current into the node side
foreach k 1 2 3 r
  alterparam cm{$k}=1
  reset
  ac dec 20 10k 100meg
  set vplot = $curplot
  alterparam cm{$k}=0
  alterparam im{$k}=1
  reset
  ac dec 20 10k 100meg
  let tv = -({$vplot}.v(n{$k}p) + {$vplot}.v(n{$k}n)) / ({$vplot}.v(s{$k}p) + {$vplot}.v(s{$k}n))
  let ti = (i(vp{$k}p) + i(vp{$k}n)) / (2 - i(vp{$k}p) - i(vp{$k}n))
  let loop = (tv*ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = 180/pi*cph(loop)
  wrdata loop_cm{$k}.dat loop_mag loop_deg
  alterparam im{$k}=0
end

* TUNING LOOP
alterparam tl=1
reset
ac dec 20 100 100meg
set vplot = $curplot
alterparam tl=0
alterparam it=1
reset
ac dec 20 100 100meg
let tv = -{$vplot}.v(vtune) / {$vplot}.v(vtsense)
let ti = i(vpt) / (1 - i(vpt))
let loop = (tv*ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
wrdata loop_tune.dat loop_mag loop_deg
alterparam it=0

* TUNING LOOP SETTLING AFTER THE BIT-4 CODE CHANGE
reset
tran 10n 30u
wrdata tune_step.dat v(vtune)
.endc
.end

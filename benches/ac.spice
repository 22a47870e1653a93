* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8
ven ens vss {vddd}
ren ens en 1k
vrg rgs vss {vddd*fast}
rrg rgs range 1k

* Ten times the cutoff
.csparam ac_end={200k + 600k*fast}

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
ac dec 40 100 $&ac_end
let vod = db(v(outp) - v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac.dat vod

* NODE COMMON MODES
* Each node's and the replica's common mode against vcm, dark, half and full scale,
* and the differential output in the dark, which is the channel's output offset
foreach level 0 25 50
  alterparam lev=$level
  reset
  op
  let reference = v(xdut.vcm)
  let cm_n1 = ((v(xdut.n1p) + v(xdut.n1n))/2 - reference)*1000
  let cm_n2 = ((v(xdut.n2p) + v(xdut.n2n))/2 - reference)*1000
  let cm_n3 = ((v(outp) + v(outn))/2 - reference)*1000
  let cm_rep = ((v(xdut.rp) + v(xdut.rn))/2 - reference)*1000
  if $level eq 0
    set suffix = dark_mv
    let out_dark = (v(outp) - v(outn))*1000
    echo "out_dark_mv = $&out_dark"
  end
  if $level eq 25
    set suffix = half_mv
  end
  if $level eq 50
    set suffix = full_mv
  end
  echo "cm_n1_$suffix = $&cm_n1"
  echo "cm_n2_$suffix = $&cm_n2"
  echo "cm_n3_$suffix = $&cm_n3"
  echo "cm_rep_$suffix = $&cm_rep"
end
.endc
.end

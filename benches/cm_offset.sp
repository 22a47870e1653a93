fultune cm offset: each device's share of a cell's common-mode offset under mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice

* The channel at the typical corner's code (27, half step on) and half scale, with the
* replica parked in reset as after done. Each device of the replica's cell, of cell x3
* (one of the two on node 2) and of the mirror's output and common-mode feed has its
* threshold raised by 1 mV in turn, or its poly body by 1%, and the deck prints the
* common mode that moves: the replica's for its own cell, node 2's for x3 and node 1's
* for the mirror. The share of a device is that slope times its own sigma from the
* kit's matching constants, A over the square root of its area. The mirror's input
* units drive its output and its feed alike, so they are left out.

* Matching constants of the kit, V um, and of the high-resistance poly body
.csparam a_nfet = {sw_mm_vth0_sky130_fd_pr__nfet_01v8}
.csparam a_nfet_lvt = {sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt}
.csparam a_pfet = {sw_mm_vth0_sky130_fd_pr__pfet_01v8}
.csparam a_pfet_lvt = {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt}
.csparam a_poly = {sw_mm_sky130_fd_pr__res_high_po}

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
vlevel level vss 25
xpd ipd pdk level photodiode

* LOGIC INPUTS
* Code 27 with the half step, reset high, strobe and chop low, through 1 kOhm as from
* the SAR's output cells
vc0 c0s vss {vddd}
vc1 c1s vss {vddd}
vc2 c2s vss 0
vc3 c3s vss {vddd}
vc4 c4s vss {vddd}
vc5 c5s vss 0
vhf hfs vss {vddd}
vrs rss vss {vddd}
vst sts vss 0
vch chs vss 0
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rhf hfs half 1k
rrs rss rst_int 1k
rst sts strobe 1k
rch chs chop 1k

* CHANNEL AND ITS LOAD
xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p

.control
op
let cm_rep = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000
let cm_n2 = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000
let cm_n1 = ((v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vcm))*1000
set base_rep = "$&cm_rep"
set base_n2 = "$&cm_n2"
set base_n1 = "$&cm_n1"
echo "base_rep_mv = $base_rep"
echo "base_n2_mv = $base_n2"
echo "base_n1_mv = $base_n1"
destroy all

set cells = ( xrep.xota xlad.x3 )
set nodes = ( rep n2 )
foreach i 1 2
  set cell = $cells[$i]
  set node = $nodes[$i]

  * NFET_01V8_LVT
  let a = a_nfet_lvt
  set a_value = "$&a"
  foreach dev xin_p xin_n xdeg1 xdeg2 xdeg3 xsense_p xref_p xsense_n xref_n xsink1_c xsink2_c xsink3_c xsink4_c
      let w = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[w]
      let l = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[l]
      let sigma = $a_value / sqrt(w * l * 1e12) * 1000
      set sigma_value = "$&sigma"
      let v0 = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto]
      set v0_value = "$&v0"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v0_value + 0.001
      op
      if $i eq 1
        let moved = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000 - $base_rep
      else
        let moved = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000 - $base_n2
      end
      echo "offset $node $dev $&moved $sigma_value"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[delvto] = $v0_value
      destroy all
  end

  * NFET_01V8
  let a = a_nfet
  set a_value = "$&a"
  foreach dev xtail_p xtail_p_r1 xtail_p_r2 xtail_p_r3 xtail_n xtail_n_r1 xtail_n_r2 xtail_n_r3 xcm_tail_sp xcm_tail_sp_r1 xcm_tail_sp_r2 xcm_tail_sp_r3 xcm_tail_rp xcm_tail_rp_r1 xcm_tail_rp_r2 xcm_tail_rp_r3 xcm_tail_sn xcm_tail_sn_r1 xcm_tail_sn_r2 xcm_tail_sn_r3 xcm_tail_rn xcm_tail_rn_r1 xcm_tail_rn_r2 xcm_tail_rn_r3 xsink1 xsink1_r1 xsink1_r2 xsink1_r3 xsink2 xsink2_r1 xsink2_r2 xsink2_r3 xsink3 xsink3_r1 xsink3_r2 xsink3_r3 xsink4 xsink4_r1 xsink4_r2 xsink4_r3
      let w = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[w]
      let l = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[l]
      let sigma = $a_value / sqrt(w * l * 1e12) * 1000
      set sigma_value = "$&sigma"
      let v0 = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[delvto]
      set v0_value = "$&v0"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $v0_value + 0.001
      op
      if $i eq 1
        let moved = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000 - $base_rep
      else
        let moved = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000 - $base_n2
      end
      echo "offset $node $dev $&moved $sigma_value"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[delvto] = $v0_value
      destroy all
  end

  * PFET_01V8_LVT
  let a = a_pfet_lvt
  set a_value = "$&a"
  foreach dev xload_p xload_n xcm_diode xcm_copy xdiode1 xdiode2 xdiode3 xdiode4
      let w = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[w]
      let l = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[l]
      let sigma = $a_value / sqrt(w * l * 1e12) * 1000
      set sigma_value = "$&sigma"
      let v0 = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto]
      set v0_value = "$&v0"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0_value + 0.001
      op
      if $i eq 1
        let moved = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000 - $base_rep
      else
        let moved = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000 - $base_n2
      end
      echo "offset $node $dev $&moved $sigma_value"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0_value
      destroy all
  end

  * PFET_01V8
  let a = a_pfet
  set a_value = "$&a"
  foreach dev xsleep
      let w = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[w]
      let l = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[l]
      let sigma = $a_value / sqrt(w * l * 1e12) * 1000
      set sigma_value = "$&sigma"
      let v0 = @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[delvto]
      set v0_value = "$&v0"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $v0_value + 0.001
      op
      if $i eq 1
        let moved = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000 - $base_rep
      else
        let moved = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000 - $base_n2
      end
      echo "offset $node $dev $&moved $sigma_value"
      alter @m.xdut.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[delvto] = $v0_value
      destroy all
  end

  * POLY BODIES, per 1% of their sheet resistance
  let a = a_poly
  set a_value = "$&a"
  foreach dev xcm_res_p xcm_res_n xload_p_rs xload_n_rs xdiode1_rs xdiode2_rs xdiode3_rs xdiode4_rs
      let w = @r.xdut.{$cell}.{$dev}.x0.rbody[w]
      let l = @r.xdut.{$cell}.{$dev}.x0.rbody[l]
      let sigma = $a_value / sqrt(w * l * 1e12) * 100
      set sigma_value = "$&sigma"
      let r0 = @r.xdut.{$cell}.{$dev}.x0.rbody[resistance]
      set r0_value = "$&r0"
      alter @r.xdut.{$cell}.{$dev}.x0.rbody[resistance] = $r0_value * 1.01
      op
      if $i eq 1
        let moved = ((v(xdut.rp) + v(xdut.rn))/2 - v(xdut.vcm))*1000 - $base_rep
      else
        let moved = ((v(xdut.n2p) + v(xdut.n2n))/2 - v(xdut.vcm))*1000 - $base_n2
      end
      echo "offset $node $dev $&moved $sigma_value"
      alter @r.xdut.{$cell}.{$dev}.x0.rbody[resistance] = $r0_value
      destroy all
  end
end

* MIRROR OUTPUT AND COMMON-MODE FEED, node 1
let a = a_nfet
set a_value = "$&a"
foreach path xout.xm xout.xmc xfeed_out.xm xfeed_out.xmc xref.xm xref.xm1 xref.xm2 xref.xm3 xref.xmc xfeed_ref.xm xfeed_ref.xm1 xfeed_ref.xm2 xfeed_ref.xm3 xfeed_ref.xmc
  let w = @m.xdut.xmir.{$path}.msky130_fd_pr__nfet_01v8[w]
  let l = @m.xdut.xmir.{$path}.msky130_fd_pr__nfet_01v8[l]
  let sigma = $a_value / sqrt(w * l * 1e12) * 1000
  set sigma_value = "$&sigma"
  let v0 = @m.xdut.xmir.{$path}.msky130_fd_pr__nfet_01v8[delvto]
  set v0_value = "$&v0"
  alter @m.xdut.xmir.{$path}.msky130_fd_pr__nfet_01v8[delvto] = $v0_value + 0.001
  op
  let moved = ((v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vcm))*1000 - $base_n1
  echo "offset n1 $path $&moved $sigma_value"
  alter @m.xdut.xmir.{$path}.msky130_fd_pr__nfet_01v8[delvto] = $v0_value
  destroy all
end
let a = a_pfet_lvt
set a_value = "$&a"
foreach path xpd1.xm xpd2.xm xpsp.xm xpsn.xm
  let w = @m.xdut.xmir.{$path}.msky130_fd_pr__pfet_01v8_lvt[w]
  let l = @m.xdut.xmir.{$path}.msky130_fd_pr__pfet_01v8_lvt[l]
  let sigma = $a_value / sqrt(w * l * 1e12) * 1000
  set sigma_value = "$&sigma"
  let v0 = @m.xdut.xmir.{$path}.msky130_fd_pr__pfet_01v8_lvt[delvto]
  set v0_value = "$&v0"
  alter @m.xdut.xmir.{$path}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0_value + 0.001
  op
  let moved = ((v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vcm))*1000 - $base_n1
  echo "offset n1 $path $&moved $sigma_value"
  alter @m.xdut.xmir.{$path}.msky130_fd_pr__pfet_01v8_lvt[delvto] = $v0_value
  destroy all
end
let a = a_poly
set a_value = "$&a"
foreach path xout.xr xfeed_out.xr xpd1.xr xpd2.xr xpsp.xr xpsn.xr
  let w = @r.xdut.xmir.{$path}.x0.rbody[w]
  let l = @r.xdut.xmir.{$path}.x0.rbody[l]
  let sigma = $a_value / sqrt(w * l * 1e12) * 100
  set sigma_value = "$&sigma"
  let r0 = @r.xdut.xmir.{$path}.x0.rbody[resistance]
  set r0_value = "$&r0"
  alter @r.xdut.xmir.{$path}.x0.rbody[resistance] = $r0_value * 1.01
  op
  let moved = ((v(xdut.n1p) + v(xdut.n1n))/2 - v(xdut.vcm))*1000 - $base_n1
  echo "offset n1 $path $&moved $sigma_value"
  alter @r.xdut.xmir.{$path}.x0.rbody[resistance] = $r0_value
  destroy all
end
.endc
.end

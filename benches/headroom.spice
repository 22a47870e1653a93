.options num_threads=1
.csparam vsupply={vdd}
.csparam fast_range={fast}
.csparam gd_target={342n*(1+3*fast)}

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vrg rgs 0 {vdd*fast}
rrg rgs fast 1k
vcm vcm 0 1.05
vtune vtune 0 1.3

* Diode-connected unit in place of the bias generator's vbn leg
ibias vdda vbn 250n
xbias vbn vbn bias1 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_r1 bias1 vdda bias2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_r2 bias2 vdda bias3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_r3 bias3 vdda 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CELL
* The outputs are held by sources and sensed directly, so the swing is exact.
* At the swing point inp and outp sit at 1.20 V and inn and outn at 0.90 V, which puts
* the high gate over the low drain on one input device and the low source under its tail.
vinp inp 0 1.05
vinn inn 0 1.05
voutp outp 0 1.05
voutn outn 0 1.05
xdut inp inn outp outn outp outn vtune vbn vcm en fast vdda 0 ota

.control
let gd = 0
let candidate = 0
let current_plus = 0
let tune = 0
let low = 0.6
let high = vsupply - 0.05
let step = 0

* VTUNE FOR 1.52 TIMES THE RANGE'S NOMINAL GD
while step < 16
  let tune = (low + high)/2
  alter vtune dc = tune
  alter vinp dc = 1.055
  alter vinn dc = 1.045
  op
  let current_plus = (i(voutp) - i(voutn))/2
  alter vinp dc = 1.045
  alter vinn dc = 1.055
  op
  let gd = (current_plus - (i(voutp) - i(voutn))/2)/0.02
  if gd > gd_target
    let high = tune
  else
    let low = tune
  end
  let step = step + 1
end

* SWING POINT
alter vinp dc = 1.2
alter vinn dc = 0.9
alter voutp dc = 1.2
alter voutn dc = 0.9
op

* MARGINS
* vds - vdsat of every saturated device; the degeneration string, the triode stacks
* under the sinks and the power-down switch are left out.
let margin_in_p_mv = (abs(@m.xdut.xin_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xin_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_in_n_mv = (abs(@m.xdut.xin_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xin_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_tail_p_mv = (abs(@m.xdut.xtail_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_p.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_n_mv = (abs(@m.xdut.xtail_n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_n.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_load_p_mv = (abs(@m.xdut.xload_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_n_mv = (abs(@m.xdut.xload_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_sense_p_mv = (abs(@m.xdut.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsense_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_ref_p_mv = (abs(@m.xdut.xref_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xref_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_sense_n_mv = (abs(@m.xdut.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsense_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_ref_n_mv = (abs(@m.xdut.xref_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xref_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_cm_tail_sp_mv = (abs(@m.xdut.xcm_tail_sp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm_tail_sp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_cm_tail_rp_mv = (abs(@m.xdut.xcm_tail_rp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm_tail_rp.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_cm_tail_sn_mv = (abs(@m.xdut.xcm_tail_sn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm_tail_sn.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_cm_tail_rn_mv = (abs(@m.xdut.xcm_tail_rn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcm_tail_rn.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_cm_copy_mv = (abs(@m.xdut.xcm_copy.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcm_copy.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_diode1_mv = (abs(@m.xdut.xdiode1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdiode1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_diode2_mv = (abs(@m.xdut.xdiode2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdiode2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_diode3_mv = (abs(@m.xdut.xdiode3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdiode3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_sink1_c_mv = (abs(@m.xdut.xsink1_c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink1_c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_sink2_c_mv = (abs(@m.xdut.xsink2_c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink2_c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_sink3_c_mv = (abs(@m.xdut.xsink3_c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink3_c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_sink1_mv = (abs(@m.xdut.xsink1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink1.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_sink2_mv = (abs(@m.xdut.xsink2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink2.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_sink3_mv = (abs(@m.xdut.xsink3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink3.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_diode4_mv = (abs(@m.xdut.xdiode4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xdiode4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_sink4_c_mv = (abs(@m.xdut.xsink4_c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xsink4_c.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
let margin_sink4_mv = (abs(@m.xdut.xsink4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xsink4.msky130_fd_pr__nfet_01v8[vdsat]))*1000

* The fast range's added tails and loads count in that range only. Their loads' margins
* include the drop across the drain switch.
let margin_tail_pb_mv = (abs(@m.xdut.xtail_pb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_pb.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_pc_mv = (abs(@m.xdut.xtail_pc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_pc.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_pd_mv = (abs(@m.xdut.xtail_pd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_pd.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_nb_mv = (abs(@m.xdut.xtail_nb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_nb.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_nc_mv = (abs(@m.xdut.xtail_nc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_nc.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_tail_nd_mv = (abs(@m.xdut.xtail_nd.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xtail_nd.msky130_fd_pr__nfet_01v8[vdsat]))*1000
let margin_load_pb_mv = (abs(@m.xdut.xload_pb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_pb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_pc_mv = (abs(@m.xdut.xload_pc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_pc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_pd_mv = (abs(@m.xdut.xload_pd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_pd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_nb_mv = (abs(@m.xdut.xload_nb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_nb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_nc_mv = (abs(@m.xdut.xload_nc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_nc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
let margin_load_nd_mv = (abs(@m.xdut.xload_nd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xload_nd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000

set names = ( in_p in_n tail_p tail_n load_p load_n sense_p ref_p sense_n ref_n cm_tail_sp cm_tail_rp cm_tail_sn cm_tail_rn cm_copy diode1 diode2 diode3 diode4 sink1_c sink2_c sink3_c sink4_c sink1 sink2 sink3 sink4 )
if fast_range > 0.5
  set names = ( $names tail_pb tail_pc tail_pd tail_nb tail_nc tail_nd load_pb load_pc load_pd load_nb load_nc load_nd )
end
let margin_min_mv = 1000
foreach name $names
  let candidate = margin_{$name}_mv
  if candidate < margin_min_mv
    let margin_min_mv = candidate
  end
end

let vtune_v = tune
let gd_ns = gd*1e9
echo "vtune_v = $&vtune_v"
echo "gd_ns = $&gd_ns"
echo "margin_in_p_mv = $&margin_in_p_mv"
echo "margin_in_n_mv = $&margin_in_n_mv"
echo "margin_tail_p_mv = $&margin_tail_p_mv"
echo "margin_tail_n_mv = $&margin_tail_n_mv"
echo "margin_load_p_mv = $&margin_load_p_mv"
echo "margin_load_n_mv = $&margin_load_n_mv"
echo "margin_sense_p_mv = $&margin_sense_p_mv"
echo "margin_ref_p_mv = $&margin_ref_p_mv"
echo "margin_sense_n_mv = $&margin_sense_n_mv"
echo "margin_ref_n_mv = $&margin_ref_n_mv"
echo "margin_cm_tail_sp_mv = $&margin_cm_tail_sp_mv"
echo "margin_cm_tail_rp_mv = $&margin_cm_tail_rp_mv"
echo "margin_cm_tail_sn_mv = $&margin_cm_tail_sn_mv"
echo "margin_cm_tail_rn_mv = $&margin_cm_tail_rn_mv"
echo "margin_cm_copy_mv = $&margin_cm_copy_mv"
echo "margin_diode1_mv = $&margin_diode1_mv"
echo "margin_diode2_mv = $&margin_diode2_mv"
echo "margin_diode3_mv = $&margin_diode3_mv"
echo "margin_sink1_c_mv = $&margin_sink1_c_mv"
echo "margin_sink2_c_mv = $&margin_sink2_c_mv"
echo "margin_sink3_c_mv = $&margin_sink3_c_mv"
echo "margin_sink1_mv = $&margin_sink1_mv"
echo "margin_sink2_mv = $&margin_sink2_mv"
echo "margin_sink3_mv = $&margin_sink3_mv"
echo "margin_diode4_mv = $&margin_diode4_mv"
echo "margin_sink4_c_mv = $&margin_sink4_c_mv"
echo "margin_sink4_mv = $&margin_sink4_mv"
if fast_range > 0.5
  echo "margin_tail_pb_mv = $&margin_tail_pb_mv"
  echo "margin_tail_pc_mv = $&margin_tail_pc_mv"
  echo "margin_tail_pd_mv = $&margin_tail_pd_mv"
  echo "margin_tail_nb_mv = $&margin_tail_nb_mv"
  echo "margin_tail_nc_mv = $&margin_tail_nc_mv"
  echo "margin_tail_nd_mv = $&margin_tail_nd_mv"
  echo "margin_load_pb_mv = $&margin_load_pb_mv"
  echo "margin_load_pc_mv = $&margin_load_pc_mv"
  echo "margin_load_pd_mv = $&margin_load_pd_mv"
  echo "margin_load_nb_mv = $&margin_load_nb_mv"
  echo "margin_load_nc_mv = $&margin_load_nc_mv"
  echo "margin_load_nd_mv = $&margin_load_nd_mv"
end
echo "margin_min_mv = $&margin_min_mv"
.endc
.end

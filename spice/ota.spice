.subckt ota inp inn outp outn senp senn vtune vbn vcm en vdda vss

* INPUT PAIR
xin_p outn inp src_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion, gm about 25 Gd
xin_n outp inn src_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; l=4 for output resistance

* DEGENERATION
* Three identical devices in series, so the tuning master can be built from the same device.
xdeg1 src_p vtune deg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeg2 deg1 vtune deg2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeg3 deg2 vtune src_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PAIR TAILS
* Each sink is one unit, a saturated device on vbn above three triode devices gated by vdda.
* The stack degenerates the sink and halves its thermal noise in the same headroom, so the
* vbn diode in the bias generator must be the same four devices.
xtail_p src_p vbn tail_p1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; low vdsat over the stack
xtail_p_r1 tail_p1 vdda tail_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p_r2 tail_p2 vdda tail_p3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_p_r3 tail_p3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_n src_n vbn tail_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_n_r1 tail_n1 vdda tail_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_n_r2 tail_n2 vdda tail_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_n_r3 tail_n3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOADS
xload_p outp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lvt keeps pg above the NMOS drains at ss
xload_n outn pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gm/I near 6 for noise

* COMMON-MODE SENSE
xsense_p vdda senp cm_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; weak inversion, low vgs leaves room for the unit below
xref_p pg vcm cm_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_n vdda senn cm_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_n pg vcm cm_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcm_tail_p cm_p vbn cm_p1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_tail_p_r1 cm_p1 vdda cm_p2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_tail_p_r2 cm_p2 vdda cm_p3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_tail_p_r3 cm_p3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_tail_n cm_n vbn cm_n1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_tail_n_r1 cm_n1 vdda cm_n2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_tail_n_r2 cm_n2 vdda cm_n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcm_tail_n_r3 cm_n3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOAD GATE
* The diode is three load copies, and two fixed sinks supply two thirds of its current.
* This divides the common-mode loop gain by three and moves the pg pole up, which keeps
* the loop's phase margin near 60 degrees on a lightly loaded node.
xdiode1 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode2 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode3 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsink1 pg vbn sink1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_r1 sink1_1 vdda sink1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_r2 sink1_2 vdda sink1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_r3 sink1_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2 pg vbn sink2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_r1 sink2_1 vdda sink2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_r2 sink2_2 vdda sink2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_r3 sink2_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
xsleep pg en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the loads off while en is low

* WIRE LOAD
cw_pg pg vss 4f  ; wire load estimate, pg runs to both loads and the diode
cw_src_p src_p vss 2f  ; wire load estimate
cw_src_n src_n vss 2f  ; wire load estimate

.ends ota

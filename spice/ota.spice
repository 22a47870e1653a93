.subckt ota inp inn outp outn senp senn vtune vbn vcm en fast vdda vss

* INPUT PAIR
xin_p outn inp src_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion, gm about 25 Gd
xin_n outp inn src_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; l=4 for output resistance

* DEGENERATION
* Three identical devices in series, so the tuning master can be built from the same device.
* The fast range swaps this string for two strings of 0.42/10, four times the
* conductance on the same gate area, so the sources' channel capacitance and the load on
* vtune stay. Ct still grows with Gd against the pair's gm, to 20 fF at tt.
xdeg1 src_p gate_slow deg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeg2 deg1 gate_slow deg2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdeg3 deg2 gate_slow src_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdega1 src_p gate_fast dega1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdega2 dega1 gate_fast dega2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdega3 dega2 gate_fast src_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegb1 src_p gate_fast degb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegb2 degb1 gate_fast degb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdegb3 degb2 gate_fast src_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RANGE SELECT
xrange_i slow fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrange_ip slow fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrange_b fast_on slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrange_bp fast_on slow vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DEGENERATION GATES
* The string not in use has its gates at vss. The lvt PMOS passes vtune near the top of
* its range at ss, where the NMOS has no overdrive left.
xgate_slow_n vtune slow gate_slow vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_slow_p vtune fast_on gate_slow vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_slow_off gate_slow fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_fast_n vtune fast_on gate_fast vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgate_fast_p vtune slow gate_fast vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_fast_off gate_fast slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* FAST TAILS
* Three more units under each source, off at their triode stacks and at a drain switch.
* With the stack alone off, the saturated device's channel stayed on and put its gate
* onto the source (Ct rose from 12 to 80 fF). With the drain switch alone, the channels
* stayed on vbn and the bias start-up at ss took 17.6 us instead of 7.8, and with the
* gates switched to vss the seven cells' gates took vbn down by 0.22 V at each change of
* range.
xtail_p_on tail_p_fast fast_on src_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtail_n_on tail_n_fast fast_on src_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtail_pb tail_p_fast vbn tail_pb1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_pb_r1 tail_pb1 fast_on tail_pb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pb_r2 tail_pb2 fast_on tail_pb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pb_r3 tail_pb3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pc tail_p_fast vbn tail_pc1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_pc_r1 tail_pc1 fast_on tail_pc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pc_r2 tail_pc2 fast_on tail_pc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pc_r3 tail_pc3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pd tail_p_fast vbn tail_pd1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_pd_r1 tail_pd1 fast_on tail_pd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pd_r2 tail_pd2 fast_on tail_pd3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_pd_r3 tail_pd3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nb tail_n_fast vbn tail_nb1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_nb_r1 tail_nb1 fast_on tail_nb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nb_r2 tail_nb2 fast_on tail_nb3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nb_r3 tail_nb3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nc tail_n_fast vbn tail_nc1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_nc_r1 tail_nc1 fast_on tail_nc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nc_r2 tail_nc2 fast_on tail_nc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nc_r3 tail_nc3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nd tail_n_fast vbn tail_nd1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail_nd_r1 tail_nd1 fast_on tail_nd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nd_r2 tail_nd2 fast_on tail_nd3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtail_nd_r3 tail_nd3 fast_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOADS
* Shares of one cell's common-mode offset at one sigma (make cm-offset, tt, every
* device's threshold or poly body in turn): detector mirror 1.12 mV, sense and reference
* pairs 0.68 mV, loads with their poly 0.68 mV, load diode 0.47 mV, tails 0.24 mV,
* detector tails 0.24 mV, sinks 0.17 mV; 1.59 mV for a cell on its own (the replica),
* 0.80 mV a cell at a ladder node, which two cells hold. Each pg load and diode has
* 330 kOhm of poly under its source (gm Rs near 0.5): the pg current that a load's
* threshold costs falls by half again while pg keeps its pole, which more area alone
* would pull down into the common-mode crossover. At 2.5 by 15 um the loads' vsg and
* the poly's drop put pg within 10 mV of cm_load, so the mirror's copy and the
* reference devices work at the diode's and the sense devices' drain voltages.
xload_p outp pg load_p_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; lvt keeps pg above the NMOS drains at ss
xload_p_rs load_p_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330  ; 82 mV at 250 nA, 136 mV of load margin left at ss
xload_n outn pg load_n_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; 37.5 um2
xload_n_rs load_n_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330

* FAST LOADS
* Three more load units on each output follow pg through two poly and MIM sections
* (corners near 35 and 50 kHz), so they carry the fast tails' current at DC and add
* little gain at the loops' crossover. With 1.25 MOhm a section the replica's loop kept
* 46 degrees at ff. They are switched at their drains, so their gates follow pg in both
* ranges and a change of range has no filter to recharge. The switches are standard
* devices, because an lvt switch leaked enough at ff to take the slow range's gain from
* 82 to 71.
xpg_r1 pg pg_mid vdda sky130_fd_pr__res_high_po_0p35 l=2500
xpg_c1 pg_mid vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpg_r2 pg_mid pg_filtered vdda sky130_fd_pr__res_high_po_0p35 l=2500
xload_pb load_p_fast pg_filtered load_pb_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_pb_rs load_pb_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_pc load_p_fast pg_filtered load_pc_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_pc_rs load_pc_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_pd load_p_fast pg_filtered load_pd_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_pd_rs load_pd_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_nb load_n_fast pg_filtered load_nb_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_nb_rs load_nb_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_nc load_n_fast pg_filtered load_nc_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_nc_rs load_nc_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_nd load_n_fast pg_filtered load_nd_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload_nd_rs load_nd_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xload_p_on load_p_fast slow outp vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n_on load_n_fast slow outn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE DETECTOR
* Two pairs compare each output with vcm. Poly between the sources of each pair keeps
* it linear over the node's whole swing, so the summed currents follow the common mode
* alone and common-mode noise stays common mode at full scale.
* A MIM across each pair's poly (about 0.5 pF, a zero near 0.8 MHz) gives the
* common-mode loops phase lead at the crossover without touching the nodes'
* capacitance, which the count search holds.
xsense_p cm_load senp cs_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 64 um2: 0.68 mV for the four, through 0.5 of each threshold
xref_p pg vcm cr_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; w/l of 1 leaves the tail below in saturation at ss and -0.15 V
xcm_res_p cs_p cr_p vss sky130_fd_pr__res_high_po_0p35 l=400  ; 0.4 MOhm, steers fully at about 0.3 V
xcm_lead_p cs_p cr_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xsense_n cm_load senn cs_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_n pg vcm cr_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcm_res_n cs_n cr_n vss sky130_fd_pr__res_high_po_0p35 l=400
xcm_lead_n cs_n cr_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* DETECTOR TAILS
* Three times the current-source unit, drawn as one wide stack. Only the four tails
* must match one another, so they need not be built from the 250 nA unit.
xcm_tail_sp cs_p vbn cm_sp1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_tail_sp_r1 cm_sp1 vdda cm_sp2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_sp_r2 cm_sp2 vdda cm_sp3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_sp_r3 cm_sp3 vdda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rp cr_p vbn cm_rp1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_tail_rp_r1 cm_rp1 vdda cm_rp2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rp_r2 cm_rp2 vdda cm_rp3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rp_r3 cm_rp3 vdda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_sn cs_n vbn cm_sn1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_tail_sn_r1 cm_sn1 vdda cm_sn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_sn_r2 cm_sn2 vdda cm_sn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_sn_r3 cm_sn3 vdda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rn cr_n vbn cm_rn1 vss sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcm_tail_rn_r1 cm_rn1 vdda cm_rn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rn_r2 cm_rn2 vdda cm_rn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcm_tail_rn_r3 cm_rn3 vdda vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* SENSE CURRENT INTO PG
* The sense side's current is mirrored into pg against the reference side's, so the
* detector's standing current cancels at pg and both halves of each pair drive the loop.
* The mirror carries the detector's standing 1.67 uA, so its match sets the largest share.
* At l=20 a wider device only raises gm/I, and its vsg leaves the sense device 35 mV of
* margin at ss, so 12 by 20 um is the mirror's limit: 0.60% at one sigma against 2.3% at
* 3 by 5 um. Its pole on cm_load, near 0.6 MHz, slows half of the detector's path.
xcm_diode cm_load cm_load vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 1.12 mV share, the largest
xcm_copy pg cm_load vdda vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* LOAD GATE
* The diode is four load copies, poly included, on four fixed sinks, which divides the common-mode
* loop gain by four and keeps the pg pole well above the node's crossover; with three,
* node 2 kept only 46 degrees of margin at ff. Each sink sits under a copy of an input
* device on vcm, so it works at the pair tails' vds and the sinks match the loads'
* current to a few tenths of a nA.
xdiode1 pg pg diode1_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdiode1_rs diode1_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xdiode2 pg pg diode2_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdiode2_rs diode2_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xdiode3 pg pg diode3_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdiode3_rs diode3_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330
xdiode4 pg pg diode4_s vdda sky130_fd_pr__pfet_01v8_lvt w=2.5 l=15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xdiode4_rs diode4_s vdda vdda sky130_fd_pr__res_high_po_0p35 l=330

xsink1_c pg vcm sinkc1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 sinkc1 vbn sink1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1_r1 sink1_1 vdda sink1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_r2 sink1_2 vdda sink1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink1_r3 sink1_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_c pg vcm sinkc2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 sinkc2 vbn sink2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2_r1 sink2_1 vdda sink2_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_r2 sink2_2 vdda sink2_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink2_r3 sink2_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_c pg vcm sinkc3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 sinkc3 vbn sink3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3_r1 sink3_1 vdda sink3_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_r2 sink3_2 vdda sink3_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink3_r3 sink3_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_c pg vcm sinkc4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 sinkc4 vbn sink4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4_r1 sink4_1 vdda sink4_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_r2 sink4_2 vdda sink4_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsink4_r3 sink4_3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN
xsleep pg en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the loads off while en is low

* WIRE LOAD
cw_pg pg vss 4f  ; wire load estimate, pg runs to both loads and the diode
cw_src_p src_p vss 2f  ; wire load estimate
cw_src_n src_n vss 2f  ; wire load estimate
cw_cm_load cm_load vss 5f  ; wire load estimate, the mirror's gates span 12 um
cw_gate_slow gate_slow vss 2f  ; wire load estimate
cw_gate_fast gate_fast vss 3f  ; wire load estimate, two strings
cw_pg_filtered pg_filtered vss 5f  ; wire load estimate, to six loads

.ends ota

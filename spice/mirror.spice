* Photodiode mirror, 1:100 or 1:25 wide-swing cascode, half-scale reference leg and ipd clamp

* INPUT UNIT
* Unit is w/l = 1/4 at 0.5 uA at full scale (moderate inversion), matched to the output unit.
* 0.43 MOhm of poly under each unit drops 0.2 V at full scale and swamps the devices'
* flicker noise and mismatch; the cascode bias is raised to match.
.subckt mirror_unit ipd vbc vss
xm  c   ipd s   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc ipd vbc c   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr  s   vss vss sky130_fd_pr__res_high_po_0p35 l=430
.ends mirror_unit

.subckt mirror_unit5 ipd vbc vss
x1 ipd vbc vss mirror_unit
x2 ipd vbc vss mirror_unit
x3 ipd vbc vss mirror_unit
x4 ipd vbc vss mirror_unit
x5 ipd vbc vss mirror_unit
.ends mirror_unit5

.subckt mirror_unit25 ipd vbc vss
x1 ipd vbc vss mirror_unit5
x2 ipd vbc vss mirror_unit5
x3 ipd vbc vss mirror_unit5
x4 ipd vbc vss mirror_unit5
x5 ipd vbc vss mirror_unit5
.ends mirror_unit25

* OUTPUT UNIT
* The same degenerated cascode unit, with its cascode drain brought out.
.subckt mirror_out ipd vbc d vss
xm  c   ipd s   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc d   vbc c   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr  s   vss vss sky130_fd_pr__res_high_po_0p35 l=430
cw  c   vss 2f  $ wire load estimate
.ends mirror_out

* REFERENCE LEG
* One current-source unit on vbn under a cascode on vbc.
.subckt mirror_ref d vbc vbn vdda vss
xm  m   vbn m1  vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 m1  vdda m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2 m2  vdda m3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm3 m3  vdda vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc d   vbc m   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw  m   vss 2f  $ wire load estimate
.ends mirror_ref

* FEED UNIT
* 2 by 16 um: the four units' match moved node 1's common mode 1.1 mV at one sigma at
* 1 by 8 um (make cm-offset), and 0.55 mV at this area and the same w/l.
.subckt mirror_pmos d g s vdda
xm d g s vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr vdda s vdda sky130_fd_pr__res_high_po_0p35 l=200  ; 0.2 MOhm keeps pd2 above the feed cascodes at ss
.ends mirror_pmos

* FEED DIODE UNIT
* The feed unit, diode-connected through a pfet whose gate is at vss, which holds the
* unit's drain near 1.05 V like the copies' drains on node 1. A plain diode's drain sat
* 0.44 V lower at ss and full scale, and each copy gave 0.55% less than a diode unit.
* The pfet sits in its own well tied to its source, so body effect does not lift that
* level. At ff the pfet is in triode and the unit works as a plain diode.
.subckt mirror_diode d g s vdda vss
xm  x g   s vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd d vss x x    sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr vdda s vdda sky130_fd_pr__res_high_po_0p35 l=200
.ends mirror_diode

.subckt mirror ipd n1p n1n vbn vbp vbc en fast vdda vss

* INPUT SIDE, 100 UNITS
xin1 ipd vbc vss mirror_unit25
xin2 ipd vbc vss mirror_unit25
xin3 ipd vbc vss mirror_unit25
xin4 ipd vbc vss mirror_unit25
cwi ipd vss 30f  $ wire load estimate, gate line over 100 units

* RANGE SWITCHES
* The fast range's units are switched at their gates, where no signal current flows:
* vbcf carries vbc to the added cascodes, and pgf joins the added feed units to the
* feed diode. In the slow range vbcf sits at vss and pgf at vdda.
xfi  fastb fast vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfip fastb fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcn vbc  fast  vbcf vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcp vbc  fastb vbcf vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcoff vbcf fastb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgn pd2  fast  pgf  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgp pd2  fastb pgf  vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpgoff pgf fast vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwbf vbcf vss 5f  $ wire load estimate, vbcf runs to the eight switched units
cwpf pgf  vss 5f  $ wire load estimate

* OUTPUT UNITS TO NODE 1N
* Light pulls n1n down against the reference leg, so v(n1p,n1n) rises with the photocurrent.
* One unit in the slow range, four in the fast range, where the cells' Gd is four times larger.
xout  ipd vbc  n1n vss mirror_out
xout2 ipd vbcf n1n vss mirror_out
xout3 ipd vbcf n1n vss mirror_out
xout4 ipd vbcf n1n vss mirror_out

* REFERENCE LEG TO NODE 1P
* One copy of the transconductor's current-source unit on vbn sinks 250 nA, half of
* full scale, and four copies sink 1 uA in the fast range.
xref  n1p vbc  vbn vdda vss mirror_ref
xref2 n1p vbcf vbn vdda vss mirror_ref
xref3 n1p vbcf vbn vdda vss mirror_ref
xref4 n1p vbcf vbn vdda vss mirror_ref

* COMMON-MODE FEED
* Node 1 is fed with half of what the two legs sink, on each side, so the input is
* purely differential and the node 1 cells' common-mode feedback carries nothing at any
* light level. Copies of the output unit and of the reference leg sink Ipd/100 + 250 nA
* from a two-unit PMOS diode, whose one-unit copies give half of it to each side.
* The PMOS units are degenerated too. Without it the copies, whose drains swing with
* node 1, lost 2% against the diode at ss and full scale, and node 1 sat 3 mV low.
* The fast range switches in twice the diode's branch and four times the copies, so
* every PMOS unit keeps its slow-range current and headroom while the branch draws
* half of the legs' current. A smaller branch slows the diode node, whose lag then
* moves the 80 kHz cutoff.
xfeed_out  ipd vbc  pd2 vss mirror_out
xfeed_out2 ipd vbcf pd2 vss mirror_out
xfeed_ref  pd2 vbc  vbn vdda vss mirror_ref
xfeed_ref2 pd2 vbcf vbn vdda vss mirror_ref
xpd1 pd2 pd2 spd1 vdda vss mirror_diode
xpd2 pd2 pd2 spd2 vdda vss mirror_diode
xpd3 pd2 pgf spd3 vdda vss mirror_diode
xpd4 pd2 pgf spd4 vdda vss mirror_diode
xpsp  n1p pd2 spsp  vdda mirror_pmos
xpsp2 n1p pgf spsp2 vdda mirror_pmos
xpsp3 n1p pgf spsp3 vdda mirror_pmos
xpsp4 n1p pgf spsp4 vdda mirror_pmos
xpsn  n1n pd2 spsn  vdda mirror_pmos
xpsn2 n1n pgf spsn2 vdda mirror_pmos
xpsn3 n1n pgf spsn3 vdda mirror_pmos
xpsn4 n1n pgf spsn4 vdda mirror_pmos
xpoff pd2 en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwp pd2 vss 3f  $ wire load estimate

* IPD CLAMP
* Sinks the full 50 uA until en is high and the mirror can carry full scale, because
* without the cascode bias the input units are off and the photodiode would charge ipd
* towards its junction breakdown. A replica unit with its gate at vdda pulls through a
* poly pull-up, and the pfet across the pull-up releases once the replica sinks 0.54 to
* 0.66 uA, a threshold set by the pfet's Vsg over the poly and not by vdda. That Vsg
* must stay under about 1 V, or the replica runs out of headroom at 1.62 V.
xrc ready vbc rc vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb rc vdda rs vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrr rs vss vss sky130_fd_pr__res_high_po_0p35 l=430
xrpu vdda ready vss sky130_fd_pr__res_high_po_0p35 l=1300  ; 1.3 MOhm
xrip readyb ready vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long, so its Vov offsets part of the Vt drift with temperature
xrl readyb vbc vbn vdda vss mirror_ref
xie enb en vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xroff readyb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn1 clamp en     cx   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcn2 cx    readyb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp1 clamp en     vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcp2 clamp readyb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcl ipd clamp vss vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwr ready vss 2f  $ wire load estimate
cwrb readyb vss 2f  $ wire load estimate
.ends mirror

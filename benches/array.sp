fultune array: differential capacitance of each group of the extracted capacitor array

* Four copies of the array, each with one group driven differentially and every
* other net held at AC ground through its own 100 Ohm source. All nets but vss
* sit at half the supply.

* C1 DRIVEN
xc1 c1_c1p c1_c1n c1_c2p c1_c2n c1_c3p c1_c3n c1_crp c1_crn c1_vss cap_array
vc1_c1p c1_c1p_s 0 dc {vdd/2} ac 0.5
rc1_c1p c1_c1p_s c1_c1p 100
vc1_c1n c1_c1n_s 0 dc {vdd/2} ac 0.5 180
rc1_c1n c1_c1n_s c1_c1n 100
vc1_c2p c1_c2p_s 0 dc {vdd/2} ac 0
rc1_c2p c1_c2p_s c1_c2p 100
vc1_c2n c1_c2n_s 0 dc {vdd/2} ac 0
rc1_c2n c1_c2n_s c1_c2n 100
vc1_c3p c1_c3p_s 0 dc {vdd/2} ac 0
rc1_c3p c1_c3p_s c1_c3p 100
vc1_c3n c1_c3n_s 0 dc {vdd/2} ac 0
rc1_c3n c1_c3n_s c1_c3n 100
vc1_crp c1_crp_s 0 dc {vdd/2} ac 0
rc1_crp c1_crp_s c1_crp 100
vc1_crn c1_crn_s 0 dc {vdd/2} ac 0
rc1_crn c1_crn_s c1_crn 100
vc1_vss c1_vss_s 0 dc 0 ac 0
rc1_vss c1_vss_s c1_vss 100

* C2 DRIVEN
xc2 c2_c1p c2_c1n c2_c2p c2_c2n c2_c3p c2_c3n c2_crp c2_crn c2_vss cap_array
vc2_c1p c2_c1p_s 0 dc {vdd/2} ac 0
rc2_c1p c2_c1p_s c2_c1p 100
vc2_c1n c2_c1n_s 0 dc {vdd/2} ac 0
rc2_c1n c2_c1n_s c2_c1n 100
vc2_c2p c2_c2p_s 0 dc {vdd/2} ac 0.5
rc2_c2p c2_c2p_s c2_c2p 100
vc2_c2n c2_c2n_s 0 dc {vdd/2} ac 0.5 180
rc2_c2n c2_c2n_s c2_c2n 100
vc2_c3p c2_c3p_s 0 dc {vdd/2} ac 0
rc2_c3p c2_c3p_s c2_c3p 100
vc2_c3n c2_c3n_s 0 dc {vdd/2} ac 0
rc2_c3n c2_c3n_s c2_c3n 100
vc2_crp c2_crp_s 0 dc {vdd/2} ac 0
rc2_crp c2_crp_s c2_crp 100
vc2_crn c2_crn_s 0 dc {vdd/2} ac 0
rc2_crn c2_crn_s c2_crn 100
vc2_vss c2_vss_s 0 dc 0 ac 0
rc2_vss c2_vss_s c2_vss 100

* C3 DRIVEN
xc3 c3_c1p c3_c1n c3_c2p c3_c2n c3_c3p c3_c3n c3_crp c3_crn c3_vss cap_array
vc3_c1p c3_c1p_s 0 dc {vdd/2} ac 0
rc3_c1p c3_c1p_s c3_c1p 100
vc3_c1n c3_c1n_s 0 dc {vdd/2} ac 0
rc3_c1n c3_c1n_s c3_c1n 100
vc3_c2p c3_c2p_s 0 dc {vdd/2} ac 0
rc3_c2p c3_c2p_s c3_c2p 100
vc3_c2n c3_c2n_s 0 dc {vdd/2} ac 0
rc3_c2n c3_c2n_s c3_c2n 100
vc3_c3p c3_c3p_s 0 dc {vdd/2} ac 0.5
rc3_c3p c3_c3p_s c3_c3p 100
vc3_c3n c3_c3n_s 0 dc {vdd/2} ac 0.5 180
rc3_c3n c3_c3n_s c3_c3n 100
vc3_crp c3_crp_s 0 dc {vdd/2} ac 0
rc3_crp c3_crp_s c3_crp 100
vc3_crn c3_crn_s 0 dc {vdd/2} ac 0
rc3_crn c3_crn_s c3_crn 100
vc3_vss c3_vss_s 0 dc 0 ac 0
rc3_vss c3_vss_s c3_vss 100

* CREP DRIVEN
xcrep crep_c1p crep_c1n crep_c2p crep_c2n crep_c3p crep_c3n crep_crp crep_crn crep_vss cap_array
vcrep_c1p crep_c1p_s 0 dc {vdd/2} ac 0
rcrep_c1p crep_c1p_s crep_c1p 100
vcrep_c1n crep_c1n_s 0 dc {vdd/2} ac 0
rcrep_c1n crep_c1n_s crep_c1n 100
vcrep_c2p crep_c2p_s 0 dc {vdd/2} ac 0
rcrep_c2p crep_c2p_s crep_c2p 100
vcrep_c2n crep_c2n_s 0 dc {vdd/2} ac 0
rcrep_c2n crep_c2n_s crep_c2n 100
vcrep_c3p crep_c3p_s 0 dc {vdd/2} ac 0
rcrep_c3p crep_c3p_s crep_c3p 100
vcrep_c3n crep_c3n_s 0 dc {vdd/2} ac 0
rcrep_c3n crep_c3n_s crep_c3n 100
vcrep_crp crep_crp_s 0 dc {vdd/2} ac 0.5
rcrep_crp crep_crp_s crep_crp 100
vcrep_crn crep_crn_s 0 dc {vdd/2} ac 0.5 180
rcrep_crn crep_crn_s crep_crn 100
vcrep_vss crep_vss_s 0 dc 0 ac 0
rcrep_vss crep_vss_s crep_vss 100

* MIM REFERENCE
* One 12 um kit MIM cap, the size of the grounded caps on nodes 1 and 2 and on the
* replica, at the same corner. Its value against the typical model scales those caps,
* which move with the cap corner as the array does.
.param mim_side=12
.csparam mim_side_value={mim_side}
xmref mref_p mref_n sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
vmref mref_s 0 dc {vdd/2} ac 1
rmref mref_s mref_p 100
vmrefn mref_n 0 dc 0 ac 0

.control
set num_threads=1
ac lin 2 100k 200k
let omega = 2 * pi * real(frequency)

* Half the difference of the two plate currents over the voltage across the pair
let c1 = imag(((v(c1_c1p_s) - v(c1_c1p)) - (v(c1_c1n_s) - v(c1_c1n))) / 200 / (v(c1_c1p) - v(c1_c1n))) / omega
let c2 = imag(((v(c2_c2p_s) - v(c2_c2p)) - (v(c2_c2n_s) - v(c2_c2n))) / 200 / (v(c2_c2p) - v(c2_c2n))) / omega
let c3 = imag(((v(c3_c3p_s) - v(c3_c3p)) - (v(c3_c3n_s) - v(c3_c3n))) / 200 / (v(c3_c3p) - v(c3_c3n))) / omega
let crep = imag(((v(crep_crp_s) - v(crep_crp)) - (v(crep_crn_s) - v(crep_crn))) / 200 / (v(crep_crp) - v(crep_crn))) / omega
set wr_singlescale
set wr_vecnames
let mim_ref = imag((v(mref_s) - v(mref_p)) / 100 / v(mref_p)) / omega
let mim_ref_side = mim_ref * 0 + mim_side_value
wrdata array.dat c1 c2 c3 crep mim_ref mim_ref_side
.endc
.end

fultune wake: calibrate, sleep with the photodiode lit, wake with the retained code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/sar_logic.spice

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=0

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8

* BENCH LOGIC INPUTS
* 1 kOhm source impedance and 2 ns edges. The first enable at 2 us calibrates,
* en is low from 150 us to 200 us, and the wake at 200 us retains the code.
vclk clks vss pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rsts vss pwl(0 0 1.2u 0 1.202u {vddd})
ven  ens  vss pwl(0 0 2u 0 2.002u {vddd} 150u {vddd} 150.002u 0 200u 0 200.002u {vddd})
vret rets vss pwl(0 0 160u 0 160.002u {vddd})
rclk clks clk 1k
rrst rsts rst_n 1k
ren  ens en 1k
vrg  rgs  vss {vddd*fast}
rrg  rgs range 1k
rret rets retain 1k
cwclk clk vss 10f  $ wire load estimate
cwen  en  vss 10f  $ wire load estimate

* PHOTODIODE
* Full scale throughout, so ipd must be held by the clamp while asleep.
vlevel level vss 50
xpd ipd pdk level photodiode

* CHANNEL UNDER TEST
xdut vdda vddd vss ipd outp outn en range code0 code1 code2 code3 code4 code5
+ half rst_int strobe chop cmp fultune
cloadp outp vss 0.5p
cloadn outn vss 0.5p
cwdone done vss 20f  $ load on the done line

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(done) v(ipd)
* A 100 ns step limit moved the settling time by at most 0.07 us against 50 ns at tt,
* ss and ff; 200 ns moved it by 0.23 us at ss.
tran 50n 350u 0 100n
meas tran ipdmax max v(ipd) from=0 to=350u
echo "ipd_max_v = $&ipdmax"
let vod = v(outp) - v(outn)
wrdata wake.dat vod v(done)
.endc
.end

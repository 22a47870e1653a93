fultune range change: settled in the 80 kHz range, then calibrated and settled at 20 kHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.include $ROOT/benches/photodiode.spice
.include $ROOT/benches/sar_logic.spice

* SUPPLIES
vdda vdda vss {vdd}
vddd vddd vss {vddd}
vgnd vss 0 0
vpd pdk vss 1.8

* BENCH LOGIC INPUTS
* 1 kOhm source impedance and 2 ns edges. en rises at 2 us in the 80 kHz range, whose
* calibration is the shorter, and range falls at 95 us, once the output has settled.
* The 20 kHz range must then calibrate and settle from the change.
vclk clks vss pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rsts vss pwl(0 0 1.2u 0 1.202u {vddd})
ven  ens  vss pwl(0 0 2u 0 2.002u {vddd})
vrg  rgs  vss pwl(0 {vddd} 95u {vddd} 95.002u 0)
vret rets vss 0
rclk clks clk 1k
rrst rsts rst_n 1k
ren  ens en 1k
rrg  rgs range 1k
rret rets retain 1k
cwclk clk vss 10f  $ wire load estimate
cwen  en  vss 10f  $ wire load estimate

* PHOTODIODE AT FULL SCALE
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
save v(outp) v(outn) v(done) v(vddd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 50n 250u 0 100n
let vod = v(outp) - v(outn)
wrdata rangechange.dat vod v(done)

* CODES BEFORE AND AFTER
let threshold = v(vddd)[0] / 2
meas tran fast_c0 find v(code0) at=94u
meas tran fast_c1 find v(code1) at=94u
meas tran fast_c2 find v(code2) at=94u
meas tran fast_c3 find v(code3) at=94u
meas tran fast_c4 find v(code4) at=94u
meas tran fast_c5 find v(code5) at=94u
let fast_code = 32*(fast_c5 gt threshold) + 16*(fast_c4 gt threshold) + 8*(fast_c3 gt threshold)
+ + 4*(fast_c2 gt threshold) + 2*(fast_c1 gt threshold) + (fast_c0 gt threshold)
let last = length(time) - 1
let slow_code = 32*(v(code5)[last] gt threshold) + 16*(v(code4)[last] gt threshold)
+ + 8*(v(code3)[last] gt threshold) + 4*(v(code2)[last] gt threshold)
+ + 2*(v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
echo "code_fast = $&fast_code"
echo "code_slow = $&slow_code"
.endc
.end

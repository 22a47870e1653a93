SAR logic in Icarus through d_cosim, driving kit buffers

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.options num_threads=1
.param vddd=1.8
* fast = 1 selects the 80 kHz range
.param fast=0

* SUPPLY
vvddd vddd 0 {vddd}

* BENCH INPUTS
vclk clk_source 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
vrst rst_n_source 0 pwl(0 0 1.2u 0 1.203u {vddd})
ven en_source 0 pwl(0 0 2.2u 0 2.203u {vddd})
vretain retain_source 0 0
vrange range_source 0 {vddd*fast}
* cmp high until 60 us, which clears bits 5 and 4 in the slow range and bits 5 to 3
* in the fast range
vcmp cmp_source 0 pwl(0 {vddd} 60u {vddd} 60.003u 0)

rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
ren en_source en 1k
rretain retain_source retain 1k
rrange range_source range 1k
rcmp cmp_source cmp 1k
cclk clk 0 10f  $ wire load estimate
crst rst_n 0 10f  $ wire load estimate
cen en 0 10f  $ wire load estimate
cretain retain 0 10f  $ wire load estimate
crange range 0 10f  $ wire load estimate
ccmp cmp 0 10f  $ wire load estimate

* LOGIC
ain [range cmp retain en rst_n clk] [range_d cmp_d retain_d en_d rst_n_d clk_d] input_bridge
.model input_bridge adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

asar [range_d cmp_d retain_d en_d rst_n_d clk_d]
+ [done_d half_d strobe_d rst_int_d chop_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["build/sar/sar_cosim.vvp"] delay=300p

aout [done_d half_d strobe_d rst_int_d chop_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done_a half_a strobe_a rst_int_a chop_a code5_a code4_a code3_a code2_a code1_a code0_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=200p t_fall=200p

* KIT BUFFERS
xbdone done_a 0 0 vddd vddd done sky130_fd_sc_hd__buf_2
xbhalf half_a 0 0 vddd vddd half sky130_fd_sc_hd__buf_2
xbstrobe strobe_a 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
xbrst rst_int_a 0 0 vddd vddd rst_int sky130_fd_sc_hd__buf_2
xbchop chop_a 0 0 vddd vddd chop sky130_fd_sc_hd__buf_2
xbcode5 code5_a 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2
xbcode4 code4_a 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
xbcode3 code3_a 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
xbcode2 code2_a 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
xbcode1 code1_a 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
xbcode0 code0_a 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2

* LOADS
cldone done 0 20f
clhalf half 0 20f
clstrobe strobe 0 20f
clrst rst_int 0 20f
clchop chop 0 20f
clcode5 code5 0 20f
clcode4 code4 0 20f
clcode3 code3 0 20f
clcode2 code2 0 20f
clcode1 code1 0 20f
clcode0 code0 0 20f

.save v(vddd) v(done) v(half) v(strobe) v(rst_int) v(chop) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 10n 120u
let last = length(time) - 1
let threshold = v(vddd)[0] / 2
let code_value = 32 * (v(code5)[last] gt threshold) + 16 * (v(code4)[last] gt threshold)
+ + 8 * (v(code3)[last] gt threshold) + 4 * (v(code2)[last] gt threshold)
+ + 2 * (v(code1)[last] gt threshold) + (v(code0)[last] gt threshold)
let done_flag = v(done)[last] gt threshold
let done_t = -1e-6
meas tran done_t when v(done)=threshold rise=1
let done_us = done_t * 1e6

* CHOP EDGES
* The first slot starts at 32.5 us. In the slow range chop should rise at 38.5 us
* and fall at 43.5 us, with its sixth rise 55 us later and 30 us high in all. In the
* fast range it should rise at 37.5 us and fall at 39.5 us, with its sixth rise 35 us
* later and 12 us high in all. Unmeasured edges print as -1.
let chop_first_rise_t = -1e-6
let chop_first_fall_t = -1e-6
let chop_sixth_rise_t = -1e-6
let chop_area = -1
meas tran chop_first_rise_t when v(chop)=threshold rise=1
meas tran chop_first_fall_t when v(chop)=threshold fall=1
meas tran chop_sixth_rise_t when v(chop)=threshold rise=6
meas tran chop_area integ v(chop)
let chop_first_rise_us = chop_first_rise_t * 1e6
let chop_first_fall_us = chop_first_fall_t * 1e6
let chop_sixth_rise_us = chop_sixth_rise_t * 1e6
let chop_high_us = chop_area / v(vddd)[0] * 1e6
let chop_last = v(chop)[last] gt threshold

echo "code = $&code_value"
echo "done = $&done_flag"
echo "done_us = $&done_us"
echo "chop_first_rise_us = $&chop_first_rise_us"
echo "chop_first_fall_us = $&chop_first_fall_us"
echo "chop_sixth_rise_us = $&chop_sixth_rise_us"
echo "chop_high_us = $&chop_high_us"
echo "chop_last = $&chop_last"
.endc

.end

* SAR logic in Icarus through d_cosim, with its input and output bridges
* Bridges switch at half of vddd with 100 ps delays; the output bridges give 200 ps
* edges into the channel's kit buffers.
ain [range cmp retain en rst_n clk] [range_d cmp_d retain_d en_d rst_n_d clk_d] sar_in
.model sar_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p

asar [range_d cmp_d retain_d en_d rst_n_d clk_d]
+ [done_d half_d strobe_d rst_int_d chop_d code5_d code4_d code3_d code2_d code1_d code0_d] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/sar_cosim.vvp"] delay=300p

aout [done_d half_d strobe_d rst_int_d chop_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done half strobe rst_int chop code5 code4 code3 code2 code1 code0] sar_out
.model sar_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=200p t_fall=200p

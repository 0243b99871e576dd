* whole regulator with the trim logic cosimulated and the core load r_load
.include ../cells/ldo_top.spice
xdut vin vdd 0 vout vref en clk t0 t1 t2 t3 t4 cmp_en cmp en_int run ldo_top
vref vref_src 0 0.8
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} {t_clk} 1n 1n 124n 250n)
rclk clk_src clk 100
ren en_src en 1k
rload vout 0 {r_load}
xcl vout 0 cap_cmim w=365u l=365u

* trim logic, rst_n from the hand-over
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ldo_trim.vvp"] delay=0.3n
.model trim_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n
atrim_in [clk run cmp] [clk_d run_d cmp_d] trim_adc
atrim [clk_d run_d cmp_d] [t4_d t3_d t2_d t1_d t0_d cmp_en_d ready_d] trim_logic
atrim_out [t4_d t3_d t2_d t1_d t0_d cmp_en_d ready_d] [t4 t3 t2 t1 t0 cmp_en ready] trim_dac

* regulator at code 16 with the loop opened between the level shift and the gate of mg
xvin vin vdd 0 vin_ok ldo_vindet
xmon vdd 0 en vref vin_ok supply_ok ldo_vddmon
xsoft vdd 0 vref run vref_ss ldo_soft
xloop vin vdd 0 en supply_ok vref vref_ss vfb vout en_int run lsh mgg ldo_loop
xtrim vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv
xsense vout vsns 0 ldo_sensediv
xcomp vdd 0 clk cmp_en vsns vref cmp ldo_comp
vref vref_src 0 0.8
rref vref_src vref 1k
ren en_src en 1k
vlow low 0 0
rclk low clk 1k
rcmp low cmp_en 1k
rt4 vdd t4 1k
rt3 low t3 1k
rt2 low t2 1k
rt1 low t1 1k
rt0 low t0 1k
xcl vout 0 cap_cmim w=365u l=365u

* series voltage and shunt current probes
vprobe mgg lsh dc 0 ac 1
iprobe 0 mgg dc 0 ac 0

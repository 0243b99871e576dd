* whole regulator at code 16 with the comparator idle and 200 pF of core decoupling
.include ../cells/ldo_top.spice
xdut vin vdd 0 vout vref en clk t0 t1 t2 t3 t4 cmp_en cmp en_int run ldo_top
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

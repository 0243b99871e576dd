loop gain by tian's method, broken at the gate of mg
* the operating point of the whole circuit converges only with a looser relative tolerance
.option reltol=1e-3
.include ../cells/ldo_loop.spice
.param iload=1m
xloop vin vdd 0 en vref vfb vout en_int lsh mgg ldo_loop
xtrim vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv
xsense vout vsns 0 ldo_sensediv
xcomp vdd 0 clk cmp_en vsns vref cmp ldo_comp
vvin vin 0 {vin}
vvdd vdd 0 {vdd}
vref vref_src 0 0.8
rref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vlow low 0 0
rclk low clk 1k
rcmp low cmp_en 1k
vt4 t4_src 0 {vdd}
rt4 t4_src t4 1k
rt3 low t3 1k
rt2 low t2 1k
rt1 low t1 1k
rt0 low t0 1k
xcl vout 0 cap_cmim w=365u l=365u
iload vout 0 {iload}

* series voltage and shunt current probes
vprobe mgg lsh dc 0 ac 1
iprobe 0 mgg dc 0 ac 0

.control
save v(lsh) v(mgg) i(vprobe)
op
ac dec 20 1k 10g
alter iprobe acmag=1
alter vprobe acmag=0
ac dec 20 1k 10g
wrdata loop.txt ac1.v(lsh) ac1.v(mgg) ac2.i(vprobe)
.endc
.end

* blocks of the core at code 16, wired as in ldo_loop, so that a1 is a node of the bench
* the blocks come from their schematics, because the netlist holds the core only as drawn
.include ../cells/ldo_bias.spice
.include ../cells/ldo_ota.spice
.include ../cells/ldo_aux.spice
.include ../cells/ldo_cbuf.spice
.include ../cells/ldo_gain.spice
.include ../cells/ldo_ovp.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_enable.spice
xvin vin vdd 0 vin_ok ldo_vindet
xmon vdd 0 en vref vin_ok supply_ok ldo_vddmon
xsoft vdd 0 vref run vref_ss ldo_soft
xbias vdd 0 en supply_ok en_int run nbias pbias ldo_bias
xota vdd 0 vref_ss vfb a1 d nbias pbias en_int ldo_ota
xaux vdd 0 vref_ss vfb d nbias pbias run ov vref ldo_aux
xcbuf vdd vout d 0 nbias pbias ldo_cbuf
xgain a1 lsh mgg g vin 0 vdd vref nbias pbias en_int run ldo_gain
xovp vdd 0 vref vfb a1 lsh nbias en_int ov ldo_ovp
xpass vin g vout 0 en_int ldo_pass
xenable vin vdd 0 en_int g ldo_enable
xtrim vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv
xsense vout vsns 0 ldo_sensediv
vref vref_src 0 0.8
rref vref_src vref 1k
ren en_src en 1k
vlow low 0 0
rt4 vdd t4 1k
rt3 low t3 1k
rt2 low t2 1k
rt1 low t1 1k
rt0 low t0 1k
xcl vout 0 cap_cmim w=365u l=365u

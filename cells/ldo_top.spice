.include ldo_loop.spice
.subckt ldo_top vin vdd vss vout vref en clk t0 t1 t2 t3 t4 cmp_en cmp en_int run
xvin vin vdd vss vin_ok ldo_vindet
xmon vdd vss en vref vin_ok supply_ok ldo_vddmon
xsoft vdd vss vref run vref_ss ldo_soft
xloop vin vdd vss en supply_ok vref vref_ss vfb vout en_int run mgg mgg ldo_loop
xtrim vout vfb vss vdd t0 t1 t2 t3 t4 ldo_trimdiv
xsense vout vsns vss ldo_sensediv
xcomp vdd vss clk cmp_en vsns vref cmp ldo_comp
.ends ldo_top

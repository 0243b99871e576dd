start-up with vin arriving 1.5 us after enable, on a 10 us ramp
.param t_en=0.5u t_clk=0 t_stop=17u r_load=1.2k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 2u 0 12u {vin})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
.include startup_fixture.inc
.include startup_measure.inc
.end

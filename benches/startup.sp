start-up from enable with the trim search
.param t_en=0.5u t_clk=0 t_stop=12.5u r_load=1.2k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 0.2u {vin})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
.include startup_fixture.inc
.include startup_measure.inc
.end

start-up from enable with the trim search
* the run ends 10.5 us after enable, so a settling time past the 10 us limit still shows
.param t_en=0.5u t_clk=0 t_stop=11u r_load=1.2k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 0.2u {vin})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
.include startup_fixture.inc
.include startup_measure.inc
.end

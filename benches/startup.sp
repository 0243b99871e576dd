start-up from enable with the trim search
.param t_en=0.5u t_stop=12.5u t_off=1 t_on=2 r_load=1.2k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 0.2u {vin})
.include startup_fixture.inc
.include startup_measure.inc
.end

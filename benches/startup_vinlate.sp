start-up with vin arriving 1.5 us after enable, on a 10 us ramp
.param t_en=0.5u t_stop=18u t_off=1 t_on=2 r_load=1.2k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 2u 0 12u {vin})
.include startup_fixture.inc
.include startup_measure.inc
.end

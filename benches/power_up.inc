* rails ramp from zero, and en rises at 0.5 us
vvdd vdd 0 pwl(0 0 0.2u {vdd})
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})

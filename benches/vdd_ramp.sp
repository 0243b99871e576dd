slow vdd ramp with vin present and en high
.param t_ramp=2u
.include static_fixture.inc
vvin vin 0 pwl(0 0 0.2u {vin})
vvdd vdd 0 pwl(0 0 {t_ramp} 0 {t_ramp+10u} {vdd})
* en tied high to the ramping rail
ven en_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+10u} {vdd})
rload vout 0 1.2k

.csparam t_ramp={t_ramp}
.csparam vdd={vdd}
.control
save v(vin) v(vout) v(xdut.xloop.g) v(en_int)
tran 5n 14u 0 10n uic

* The window opens with the vdd ramp, 1.8 us after vin is up, so that the vin edge
* itself is left out. It closes where en_int rises.
meas tran released when v(en_int)=$&vdd/2 rise=1
let vin_g = v(vin) - v(xdut.xloop.g)
meas tran vin_g_max max vin_g from=$&t_ramp to=$&released
meas tran vout_max max v(vout) from=$&t_ramp to=$&released
let vin_g_max_v = vin_g_max
let vout_max_v = vout_max
let en_int_us = 1e6 * released
echo "vin_g_max_v = $&vin_g_max_v"
echo "vout_max_v = $&vout_max_v"
echo "en_int_us = $&en_int_us"
.endc
.end

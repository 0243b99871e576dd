slow vdd ramp with vin present and en tied to vdd, through the trim search
* The clock starts where vdd passes 0.9 V, under any trip of the supply monitor, because the
* logic is held in reset until then and its edges only cost time. The run stops 1.5 us after
* ready for a trip at 1.07 V, the monitor's upper limit.
.param t_ramp=2u t_rise=20u r_load=1.2k
.param t_clk={t_ramp + t_rise*0.9/vdd}
.param t_stop={t_ramp + t_rise*min(1, 1.07/vdd) + 9.6u}
vvin vin 0 pwl(0 0 0.2u {vin})
vvdd vdd 0 pwl(0 0 {t_ramp} 0 {t_ramp+t_rise} {vdd})
* en tied to the ramping rail
ven en_src 0 pwl(0 0 {t_ramp} 0 {t_ramp+t_rise} {vdd})
.include startup_fixture.inc

.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam vdd={vdd}
.control
save v(vin) v(vout) v(xdut.xloop.g) v(en_int) v(ready)
tran 2n $&t_stop 0 10n uic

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

* peak over the whole run, error from 1 to 1.5 us after the search ends
let peak_v = vecmax(v(vout))
echo "peak_v = $&peak_v"
meas tran ready_at when v(ready)=$&vdd/2 rise=1
let ready_us = 1e6 * ready_at
echo "ready_us = $&ready_us"
let settled_from = ready_at + 1u
let settled_to = ready_at + 1.5u
meas tran trimmed avg v(vout) from=$&settled_from to=$&settled_to
let error_mv = 1000 * abs(trimmed - 1.2)
echo "error_mv = $&error_mv"
.endc
.end

vdd monitor trip and hysteresis on a slow vdd ramp
* the ramp's ends are fixed, not taken from the corner's vdd, so that every corner crosses the trip both ways
* it rises from zero so that the bias starts on the ramp, and slows to 1 mV/us from 0.97 to 1.09 V,
* where the comparator's delay adds under 2 mV
vvdd vdd 0 pwl(0 0 10u 0.97 130u 1.09 135u 1.2 140u 1.2 145u 1.09 265u 0.97 270u 0.9)
ren vdd en 1k
rok vdd vin_ok 1k
vref vref_src 0 0.8
rref vref_src vref 1k
xdut vdd 0 en vref vin_ok ok ldo_vddmon

* copies at the corner's vdd, enabled at 1 us and held off
vvon vdd_on 0 {vdd}
ron vdd_on on_high 1k
ven_on en_on_src 0 pwl(0 0 1u 0 1.001u {vdd})
ren_on en_on_src en_on 1k
xon vdd_on 0 en_on vref on_high ok_on ldo_vddmon
vvoff vdd_off 0 {vdd}
roff vdd_off off_high 1k
xoff vdd_off 0 0 vref off_high ok_off ldo_vddmon

.control
save v(vdd) v(ok) v(ok_on) i(vvon) i(vvoff)
tran 100n 270u

meas tran t_rise when v(ok)=0.5 rise=1
meas tran t_fall when v(ok)=0.5 fall=1
meas tran rise find v(vdd) at=t_rise
meas tran fall find v(vdd) at=t_fall
let rise_v = rise
let fall_v = fall
let hyst_mv = 1000 * (rise - fall)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "hyst_mv = $&hyst_mv"

meas tran on_at when v(ok_on)=0.5 rise=1
let start_us = 1e6 * on_at - 1
echo "start_us = $&start_us"

meas tran on_avg avg i(vvon) from=137u to=140u
meas tran off_avg avg i(vvoff) from=137u to=140u
let on_ua = -1e6 * on_avg
let off_ua = -1e6 * off_avg
echo "on_ua = $&on_ua"
echo "off_ua = $&off_ua"
.endc
.end

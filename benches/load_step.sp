load step 0.5 to 5 mA and back in 1 ns
.include static_fixture.inc
.include power_up.inc
.param t_rise=6u t_fall=9u t_stop=12u
vvin vin 0 pwl(0 0 0.2u {vin})
* 3 us after each edge, so that a settling time past the 2 us limit still shows
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m {t_rise} 0.5m {t_rise+1n} 5m {t_fall} 5m {t_fall+1n} 0.5m)

* the power-up before the first edge needs a step of 5 ns at most, which also resolves the
* droop and overshoot after the 1 ns edges

.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.control
save v(vout)
tran 1n $&t_stop 0 5n uic

* levels over the last 0.2 us before each edge and before the end
let rise_from = t_rise - 0.2u
let fall_from = t_fall - 0.2u
let end_from = t_stop - 0.2u
meas tran before_rise avg v(vout) from=$&rise_from to=$&t_rise
meas tran lowest min v(vout) from=$&t_rise to=$&t_fall
meas tran before_fall avg v(vout) from=$&fall_from to=$&t_fall
meas tran highest max v(vout) from=$&t_fall to=$&t_stop
meas tran before_end avg v(vout) from=$&end_from to=$&t_stop
let droop = 1000 * (before_rise - lowest)
let overshoot = 1000 * (highest - before_fall)
echo "droop_mv = $&droop"
echo "overshoot_mv = $&overshoot"

* last sample more than 10 mV from the level that each edge settles to
let after_rise = (time ge t_rise) * (time lt t_fall)
let after_fall = time ge t_fall
let rise_settle = vecmax((time - t_rise) * after_rise * (abs(v(vout) - before_fall) gt 0.01))
let fall_settle = vecmax((time - t_fall) * after_fall * (abs(v(vout) - before_end) gt 0.01))
let settle = 1e6 * rise_settle
if fall_settle > rise_settle
  let settle = 1e6 * fall_settle
end
echo "settle_us = $&settle"

* waveform for the datasheet
wrdata load_step_vout.txt v(vout)
.endc
.end

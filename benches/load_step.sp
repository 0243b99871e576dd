load step 0.5 to 5 mA and back in 1 ns
.include static_fixture.inc
.include power_up.inc
vvin vin 0 pwl(0 0 0.2u {vin})
* each level is held until the auxiliary integrator has settled
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m 8u 0.5m 8.001u 5m 14u 5m 14.001u 0.5m)

.control
save v(vout)
tran 0.1n 19u 0 0.5n uic
meas tran before_rise avg v(vout) from=7.8u to=8u
meas tran lowest min v(vout) from=8u to=14u
meas tran before_fall avg v(vout) from=13.8u to=14u
meas tran highest max v(vout) from=14u to=19u
let droop = 1000 * (before_rise - lowest)
let overshoot = 1000 * (highest - before_fall)
echo "droop_mv = $&droop"
echo "overshoot_mv = $&overshoot"

* waveform for the datasheet
wrdata load_step_vout.txt v(vout)
.endc
.end

dc regulation at code 16
.include static_fixture.inc
.include power_up.inc
vvin vin 0 pwl(0 0 0.2u {vin})
* the load is applied once the regulator is up, and each level is held until the integrator has settled
iload vout 0 pwl(0 0 3u 0 3.5u 0.1m 8u 0.1m 9u 1m 13u 1m 14u 5m 18u 5m)

.control
save v(vout)
tran 5n 18u 0 10n uic
meas tran v_light avg v(vout) from=7.5u to=8u
meas tran v_mid avg v(vout) from=12.5u to=13u
meas tran v_full avg v(vout) from=17.5u to=18u
compose levels values $&v_light $&v_mid $&v_full
let load_reg = 1000 * (vecmax(levels) - vecmin(levels))
echo "load_reg_mv = $&load_reg"
echo "vout_v = $&v_mid"
.endc
.end

regulation at 5 mA with vin lowered to 1.6 V
.include static_fixture.inc
.include power_up.inc
vvin vin 0 pwl(0 0 0.2u {vin} 8u {vin} 18u 1.6)
iload vout 0 pwl(0 0 3u 0 4u 5m)

.control
save v(vout)
tran 5n 20u 0 10n uic
meas tran at_nominal avg v(vout) from=7.5u to=8u
meas tran at_low avg v(vout) from=19.5u to=20u
let shift = 1000 * abs(at_nominal - at_low)
echo "shift_mv = $&shift"
.endc
.end

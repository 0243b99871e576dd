recovery from vout pulled to 1.8 V through 100 ohm for 1 us at 1 mA
.include static_fixture.inc
.include power_up.inc
vvin vin 0 pwl(0 0 0.2u {vin})
iload vout 0 pwl(0 0 3u 0 3.5u 1m)

* pull-up through 100 ohm, closed from 8 to 9 us
vpull pull 0 1.8
rpull pull pulled 100
spull pulled vout close 0 pullswitch
vclose close 0 pwl(0 0 8u 0 8.001u 1 9u 1 9.001u 0)
.model pullswitch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

.control
save v(vout)
tran 2n 14.5u 0 2n uic
meas tran before avg v(vout) from=7.5u to=8u

* recovery, from the last sample outside the value before +-20 mV
let after = time ge 9.001u
let outside = after * (abs(v(vout) - before) gt 0.02)
let recovery = 1e6 * (vecmax(time * outside) - 9.001u)
echo "recovery_us = $&recovery"
meas tran lowest min v(vout) from=9.001u to=14.5u
echo "recovery_low_v = $&lowest"
.endc
.end

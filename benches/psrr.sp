vin rejection at 100 kHz and 5 mA
.include static_fixture.inc
.include power_up.inc
* 50 mV of ripple on vin from 10 us, once the regulator and its integrator have settled
vvin vin_dc 0 pwl(0 0 0.2u {vin})
vripple vin vin_dc sin(0 50m 100k 10u)
iload vout 0 pwl(0 0 3u 0 3.5u 5m)

.control
save v(vout)
tran 5n 30u 0 10n uic
linearize v(vout)

* the 100 kHz part of vout over two whole periods
let window = time ge 10u
let level = mean(v(vout) * window) / mean(window)
let ripple = (v(vout) - level) * window
let phase = 2 * pi * 100k * (time - 10u)
let in_phase = 2 * mean(ripple * sin(phase)) / mean(window)
let quadrature = 2 * mean(ripple * cos(phase)) / mean(window)
let amplitude = sqrt(in_phase^2 + quadrature^2)
let rejection = 20 * log10(50m / amplitude)
echo "psrr_db = $&rejection"
.endc
.end

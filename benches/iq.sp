quiescent current at 0.1 mA
.include static_fixture.inc
.include power_up.inc
vvin vin 0 pwl(0 0 0.2u {vin})
iload vout 0 pwl(0 0 3u 0 3.5u 0.1m)

.control
save v(vout) i(vvin) i(vvdd)
tran 5n 8u 0 10n uic
meas tran from_vin avg i(vvin) from=7u to=8u
meas tran from_vdd avg i(vvdd) from=7u to=8u
let iq = 1000 * (-from_vin - from_vdd - 0.1m)
echo "iq_ma = $&iq"
.endc
.end

vin rejection at 100 kHz and 5 mA
* the operating point of the whole circuit converges only with a looser relative tolerance
.option reltol=1e-3
.include static_fixture.inc
vvdd vdd 0 {vdd}
ven en_src 0 {vdd}
vvin vin 0 dc {vin} ac 1
iload vout 0 5m

.control
save v(vout)
ac lin 1 100k 100k
let gain = abs(v(vout))
let rejection = -20 * log10(gain)
echo "psrr_db = $&rejection"
.endc
.end

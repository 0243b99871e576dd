.csparam t_en={t_en}
.csparam t_stop={t_stop}
.csparam vdd={vdd}
.control
save v(vout) v(vin) v(xdut.xloop.g) v(cmp_en) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4)
tran 2n $&t_stop 0 5n uic

* settling, from the last sample outside 1.20 V +-20 mV
let outside = abs(v(vout) - 1.2) gt 0.02
let settle = 1e6 * (vecmax(time * outside) - t_en)
echo "settle_us = $&settle"

* error before the search, at the first comparison on code 16
meas tran first_compare when v(cmp_en)=$&vdd/2 rise=1
meas tran at_code16 find v(vout) at=first_compare
let untrimmed = 1000 * (at_code16 - 1.2)
echo "untrimmed_mv = $&untrimmed"

* error after the search
let settled_from = t_stop - 0.5u
meas tran trimmed avg v(vout) from=$&settled_from to=$&t_stop
let error = 1000 * abs(trimmed - 1.2)
echo "error_mv = $&error"

let peak = vecmax(v(vout))
echo "peak_v = $&peak"
let stress = vecmax(v(vin) - v(xdut.xloop.g))
echo "vin_g_max_v = $&stress"

* final code and the time of ready
let code = 0
let bit = 0
foreach node t0 t1 t2 t3 t4
  let level = v($node)
  let code = code + (level[length(level) - 1] gt vdd/2) * 2^bit
  let bit = bit + 1
end
echo "code = $&code"
meas tran ready_at when v(ready)=$&vdd/2 rise=1
let ready_us = 1e6 * (ready_at - t_en)
echo "ready_us = $&ready_us"

* waveforms for the datasheet
wrdata startup_waves.txt v(vout) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4)
.endc

re-enable with vout still charged
.param t_en=0.5u t_clk=0 t_off=10u t_on=10.3u t_stop=20u r_load=12k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 0.2u {vin})
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
.include startup_fixture.inc
.csparam t_on={t_on}
.csparam t_stop={t_stop}
.control
save v(vout) v(ready) v(t0) v(t1) v(t2) v(t3) v(t4)
tran 2n $&t_stop 0 5n uic

* vout when en returns, then its peak and the trim error after the second search
meas tran charged find v(vout) at=$&t_on
let charged_v = charged
echo "charged_v = $&charged_v"
meas tran highest max v(vout) from=$&t_on to=$&t_stop
let peak_v = highest
echo "peak_v = $&peak_v"
let settled_from = t_stop - 0.5u
meas tran trimmed avg v(vout) from=$&settled_from to=$&t_stop
let error = 1000 * abs(trimmed - 1.2)
echo "error_mv = $&error"
meas tran ready_at when v(ready)=0.6 rise=2
let ready_us = 1e6 * (ready_at - t_on)
echo "ready_us = $&ready_us"
.endc
.end

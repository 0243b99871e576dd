core load step 0.5 to 5 mA and back in 1 ns, 200 pF outside
xloop vin vdd 0 en vin_ok vref vref vfb vout en_int run lsh mgg ldo_loop
* the level shift drives mg's gate directly, as in the regulator
vlink lsh mgg 0

* fixed feedback divider, 2/3 from three equal straight units, about 120 kOhm
xrf1 vout vfb 0 rppd w=0.5u l=78u
xrf2 vfb mid 0 rppd w=0.5u l=78u
xrf3 mid 0 0 rppd w=0.5u l=78u

vref vref_src 0 0.8
rref vref_src vref 1k
vvdd vdd 0 pwl(0 0 0.2u {vdd})
vvin vin 0 pwl(0 0 0.2u {vin})
ven en_src 0 pwl(0 0 0.5u 0 0.501u {vdd})
ren en_src en 1k
rok vdd vin_ok 1k

* 200 pF as 26 units of 7.69 pF, under the kit's 8 pF for one cmim
xcl1 vout 0 cap_cmim w=71.55u l=71.55u
xcl2 vout 0 cap_cmim w=71.55u l=71.55u
xcl3 vout 0 cap_cmim w=71.55u l=71.55u
xcl4 vout 0 cap_cmim w=71.55u l=71.55u
xcl5 vout 0 cap_cmim w=71.55u l=71.55u
xcl6 vout 0 cap_cmim w=71.55u l=71.55u
xcl7 vout 0 cap_cmim w=71.55u l=71.55u
xcl8 vout 0 cap_cmim w=71.55u l=71.55u
xcl9 vout 0 cap_cmim w=71.55u l=71.55u
xcl10 vout 0 cap_cmim w=71.55u l=71.55u
xcl11 vout 0 cap_cmim w=71.55u l=71.55u
xcl12 vout 0 cap_cmim w=71.55u l=71.55u
xcl13 vout 0 cap_cmim w=71.55u l=71.55u
xcl14 vout 0 cap_cmim w=71.55u l=71.55u
xcl15 vout 0 cap_cmim w=71.55u l=71.55u
xcl16 vout 0 cap_cmim w=71.55u l=71.55u
xcl17 vout 0 cap_cmim w=71.55u l=71.55u
xcl18 vout 0 cap_cmim w=71.55u l=71.55u
xcl19 vout 0 cap_cmim w=71.55u l=71.55u
xcl20 vout 0 cap_cmim w=71.55u l=71.55u
xcl21 vout 0 cap_cmim w=71.55u l=71.55u
xcl22 vout 0 cap_cmim w=71.55u l=71.55u
xcl23 vout 0 cap_cmim w=71.55u l=71.55u
xcl24 vout 0 cap_cmim w=71.55u l=71.55u
xcl25 vout 0 cap_cmim w=71.55u l=71.55u
xcl26 vout 0 cap_cmim w=71.55u l=71.55u

* 3 us after each edge, as in the regulator's load step
.param t_rise=6u t_fall=9u t_stop=12u
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m {t_rise} 0.5m {t_rise+1n} 5m {t_fall} 5m {t_fall+1n} 0.5m)

* the power-up before the first edge needs a step of 5 ns at most, which also resolves the
* droop and overshoot after the 1 ns edges

.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}
.control
save v(vout) v(run)
tran 1n $&t_stop 0 5n uic
let rise_from = t_rise - 0.2u
let fall_from = t_fall - 0.2u
meas tran run_at when v(run)=0.6 rise=1
meas tran before_rise avg v(vout) from=$&rise_from to=$&t_rise
meas tran lowest min v(vout) from=$&t_rise to=$&t_fall
meas tran before_fall avg v(vout) from=$&fall_from to=$&t_fall
meas tran highest max v(vout) from=$&t_fall to=$&t_stop
let droop = 1000 * (before_rise - lowest)
let overshoot = 1000 * (highest - before_fall)
let run_us = 1e6 * run_at
echo "run_us = $&run_us"
echo "vout_v = $&before_rise"
echo "droop_mv = $&droop"
echo "overshoot_mv = $&overshoot"
.endc
.end

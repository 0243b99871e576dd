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

* each level is held until the auxiliary integrator has settled
iload vout 0 pwl(0 0 3u 0 3.5u 0.5m 8u 0.5m 8.001u 5m 14u 5m 14.001u 0.5m)

.control
save v(vout) v(run)
tran 0.1n 19u 0 0.5n uic
meas tran run_at when v(run)=0.6 rise=1
meas tran before_rise avg v(vout) from=7.8u to=8u
meas tran lowest min v(vout) from=8u to=14u
meas tran before_fall avg v(vout) from=13.8u to=14u
meas tran highest max v(vout) from=14u to=19u
let droop = 1000 * (before_rise - lowest)
let overshoot = 1000 * (highest - before_fall)
let run_us = 1e6 * run_at
echo "run_us = $&run_us"
echo "vout_v = $&before_rise"
echo "droop_mv = $&droop"
echo "overshoot_mv = $&overshoot"
.endc
.end

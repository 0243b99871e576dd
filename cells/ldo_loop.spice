.subckt ldo_loop vin vdd vss en vin_ok vref vfb vout en_int run lsh mgg
xbias vdd vss en vin_ok en_int run nbias pbias ldo_bias
xota vdd vss vref vfb a1 d nbias pbias en_int ldo_ota
xaux vdd vss vref vfb d nbias pbias run ldo_aux
xcbuf vdd vout d vss nbias pbias ldo_cbuf
xgain a1 lsh mgg g vin vss vdd nbias pbias en_int run ldo_gain
xpass vin g vout vss en_int ldo_pass
xenable vin vdd vss en_int g ldo_enable

* wiring estimates
* a1, about 100 um between the mirror, the sink, the pair and the shift
cw_a1 a1 vss 15f
* d, about 60 um between the mirror, the source, the auxiliary sink and the buffer
cw_d d vss 10f
.ends ldo_loop

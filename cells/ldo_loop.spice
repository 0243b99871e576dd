.subckt ldo_loop vin vdd vss en vref vfb vout en_int lsh mgg
xvin vin vdd vss vin_ok ldo_vindet
xbias vdd vss en vin_ok en_int nbias pbias ldo_bias
xota vdd vss vref vfb a1 d nbias pbias en_int ldo_ota
xaux vdd vss vref vfb a1 nbias pbias en_int ldo_aux
xcbuf vdd vout d vss nbias pbias ldo_cbuf
xgain a1 lsh mgg g vin vss vdd nbias en_int ldo_gain
xpass vin g vout vss en_int ldo_pass
xenable vin vdd vss en_int g ldo_enable

* a1, about 100 um between the mirror, the sink, the auxiliary output and the shift
cw_a1 a1 vss 15f
.ends ldo_loop

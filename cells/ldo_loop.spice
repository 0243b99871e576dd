.subckt ldo_loop vin vdd vss en vin_ok vref vref_ss vfb vout en_int run lsh mgg
xbias vdd vss en vin_ok en_int run nbias pbias ldo_bias
xota vdd vss vref_ss vfb a1 d nbias pbias en_int ldo_ota
xaux vdd vss vref_ss vfb d nbias pbias run ov vref ldo_aux
xcbuf vdd vout d vss nbias pbias ldo_cbuf
xgain a1 lsh mgg g vin vss vdd vref nbias pbias en_int run ldo_gain
xovp vdd vss vref vfb a1 lsh nbias en_int ov ldo_ovp
xpass vin g vout vss en_int ldo_pass
xenable vin vdd vss en_int g ldo_enable
.ends ldo_loop

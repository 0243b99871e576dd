.subckt ldo_soft vdd vss vref run vref_ss
* ramp, 100 kOhm and 2.5 pF
* no current flows once it has settled, so the pairs end on vref itself
xrs vref vref_ss vss rppd w=0.5u l=192u
xcs vref_ss vss cap_cmim w=41u l=41u

* preset to seven eighths of vref until run, so the ramp follows the hand-over
* the upper leg is twice the lower leg's share, because the ramp resistor lies beside it
xr1 vref tap vss rppd w=0.5u l=192u
xr2 tap n2 vss rppd w=0.5u l=336u
xr3 n2 n3 vss rppd w=0.5u l=336u
xmd n3 runb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn vref_ss runb tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp vref_ss run tap vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmip runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmin runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ldo_soft

.subckt ldo_vindet vin vdd vss vin_ok
* divider from vin, 1.4 Mohm
* the string lies over an n-well tied to vin
xr1 vin n1 vin rppd w=0.5u l=490u
xr2 n1 n2 vin rppd w=0.5u l=490u
xr3 n2 n3 vin rppd w=0.5u l=490u
xr4 n3 tap vin rppd w=0.5u l=490u
xr5 tap n5 vin rppd w=0.5u l=355u
xr6 n5 n6 vin rppd w=0.5u l=355u
* hysteresis step, shorted while vin is low
xr7 n6 vss vin rppd w=0.5u l=95u
xh1 n6 low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trip inverter, sized so that its threshold holds over corners
xi1p low tap vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n low tap vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
xi2p high low vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n high low vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3p lowb high vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi3n lowb high vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi4p vin_ok lowb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi4n vin_ok lowb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ldo_vindet

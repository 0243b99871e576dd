.subckt ldo_enable vin vdd vss en_int g
* driver inverter on vdd
xi1p enb en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n enb en_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch, small to keep its drain off the gate node
xs1 g sw vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate pull-up, 150 kohm
xr1 vin sw vss rppd w=0.5u l=292u

* vgs clamp, two diodes
xc1 cm cm vin vin sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc2 sw sw cm cm sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gated sink, cascode gate on vdd keeps vin off the sink
xn2 sw vdd x vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 x enb vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ldo_enable

.subckt ldo_enable vin vdd vss en_int g
* vdd is not used, because the switch must conduct before vdd is up.

* switch
* 2 um holds 24 uA within 0.2 V of vin at ss_cold, and adds about 2 fF to g
xs1 g sw vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate pull-up, 150 kohm over an n-well at vin
* sets the release time, about 6 ns from en_int to the switch off
xr1 vin sw vin rppd w=0.5u l=292u

* vgs clamp, two diodes
* 2 um diodes hold the switch's vgs under 3 V while a fast vin edge kicks the sink
xc1 cm cm vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc2 sw sw cm cm sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias from vin
* 2 Mohm, 1.1 uA at 3.3 V while enabled
* The string lies over an n-well at vin, so that vb follows a fast vin edge. Over the
* substrate it lags such an edge, and the cascode below then sees nearly all of vin.
xrb1 vin rb vin rppd w=0.5u l=1950u
xrb2 rb vb vin rppd w=0.5u l=1950u
* long pmos diode keeps vb near 1 V while hold is pulled low, so the cascode sees under 3 V
xb2 hold hold vb vb sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* reference of the sink, 0.4 to 1.1 uA from ss_cold to ff_hot
xb1 hold hold vss vss sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shift
* trips at 0.6 to 0.7 V of en_int and pulls hold low within 4 ns from 1.08 V
xl1 hold en_int vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gated sink, cascode gate on vb
* cascode takes vin - 0.8 V across it while enabled
xn2 sw vb x vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 24 units pull sw onto the clamp at ss_cold, 9 to 26 uA while disabled
xn1 x hold vss vss sg13_hv_nmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u
.ends ldo_enable

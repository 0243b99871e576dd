.subckt ldo_gain a1 lsh mgg g vin vss vdd nbias en_int
* level shift, 5 uA through rppd
* the drop follows 1/(mu r) of the constant-gm current, larger when hot, as the headroom needs
xrsh a1 lsh vss rppd w=0.5u l=88u
xmsh lsh nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bypass, twenty times the gate of mg
xcsh a1 lsh cap_cmim w=37u l=37u

* gain stage
* lsh and mgg are joined by the parent and opened only by the loop-gain testbench
* short and in weak inversion at light load, for gm per unit of gate capacitance
xmg smc mgg vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.08p ad=12.16p ps=85.6u pd=67.04u
* thick-oxide cascode takes the voltage of g
xmc g vcas smc vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* cascode gate stack from vin
xmsr sr nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsc sp vdd sr vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp sp sp vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsm vcas sp vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd1 vcas vcas sd vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 sd sd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the cascode gate against the swing of g
xccas vcas vss cap_cmim w=15u l=15u

* hold-down while disabled
xmhi enb en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn enb en_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhd lsh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ldo_gain

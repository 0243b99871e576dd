.subckt ldo_gain a1 lsh mgg g vin vss vdd vref nbias pbias en_int run
* level shift, about 3 uA through 52 kOhm at tt
* the shift is the current of a follower on vref, less a fixed part, so that it falls by about
* one threshold's change, as the window at a1 does, and it does not move with vdd
xrsh a1 lsh vss rppd w=0.5u l=100u
xmf pc vref nf vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrf nf nfe vss rppd w=0.5u l=70u
xmfe nfe en_int vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp pc pc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmrq nl pc vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* fixed part, seven tenths of a bias unit
xmoff nl nbias vss vss sg13_lv_nmos w=2.6u l=2u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmrl nl nl vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* sink, long and in weak inversion, without a cascode so that lsh keeps the whole window down to
* mg's gate at light load. its 0.6 MOhm lets the shift grow by about 12 mV from 0.5 to 5 mA
xmss lsh nl vss vss sg13_lv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* bypass, twenty times the gate of mg
xcsh a1 lsh cap_cmim w=37u l=37u

* gain stage
* lsh and mgg are joined by the parent and opened only by the loop-gain testbench
* short and in weak inversion at light load, for gm per unit of gate capacitance
xmg smc mgg vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* thick-oxide cascode takes the voltage of g
xmc g vcas smc vss sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* cascode gate stack from vin
xmsr sr nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsc2 sp vdd sr vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsp sp sp vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsm vcas sp vin vin sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmd1 vcas vcas sd vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmd2 sd sd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the cascode gate against the swing of g
xccas vcas vss cap_cmim w=15u l=15u

* start-up clamp on mg's gate, about 5 mA of pass current until run
* the clamp matches its reference device, so it draws under 1 uA from a1 through the shift
* while mg sits 0.1 V below the limit, and its release at run leaves a1 undisturbed
* a one-finger replica of mg at four units sets q, and the clamp's gate sits one pmos drop below it
* its sources copy a local diode and run on after the release, so that pbias and nbias see no step
xmpl plocal plocal vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnl plocal nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcs qs plocal vdd vdd sg13_lv_pmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
xmce q run qs vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr q q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcf q p p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmck p nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmco p runb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcl lsh p vss vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmci runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcj runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold-down while disabled
xmhi enb en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn enb en_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhd lsh enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ldo_gain

.subckt ldo_aux vdd vss vref vfb a1 nbias pbias en_int
* tail, one tenth of a bias unit
xmt tail nbias vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, vfb on the diode side
* 48 um2 each for about 1.3 mV of pair offset
xm1 da vfb tail vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 vint vref tail vss sg13_lv_nmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm3 da da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 vint da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* integrating capacitor
xci vint vss cap_cmim w=36u l=36u

* correction sink, 10 uA nominal
* 25 kOhm of degeneration lowers gm and keeps vint inside the range of the pair
xmo a1 vint so vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xro so vss vss rppd w=0.5u l=48u

* fixed source that the sink works against, three pbias units
xms a1 pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=3 as=3.32p ad=3.32p ps=17.36u pd=17.36u

* preset while disabled
xmhi enb en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn enb en_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* four-fold replica of the sink at 40 uA, fed only while en_int is low
* it sets the integrator within about 30 ns of the bias starting, before en_int rises
xmrp rs pbias vdd vdd sg13_lv_pmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=49.12u pd=33.28u
xmrs vpre en_int rs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrn vpre vpre sr vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=24.56u pd=16.08u
xrro sr vss vss rppd w=2u l=48u
xmtn vint enb vpre vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp vint en_int vpre vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ldo_aux

.subckt ldo_cbuf vdd vout d vss nbias pbias
* miller capacitor, about 0.8 pF
* as large as the phase margin at ss_cold and 5 mA allows, because the droop at ff and 85 c with
* 1.08 V falls by about 10 mV for each 0.1 pF
xcm vout x cap_cmim w=23.1u l=23.1u

* current buffer, 124 uA at tt
* short for its pole gm/cm above 5 f_c at full load
xmcg d vcg x vss sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* twenty-eight bias units, matched to the a1 sink
xmb x nbias vss vss sg13_lv_nmos w=56u l=2u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u

* buffer gate bias
* replica at one twentieth, 5 uA over 50 kOhm sets x near 0.25 V
xmbp vcg pbias vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbr vcg vcg r vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrb r vss vss rppd w=0.5u l=96u
xcb vcg vss cap_cmim w=10u l=10u
.ends ldo_cbuf

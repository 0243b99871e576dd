.subckt ldo_ovp vdd vss vref vfb a1 lsh nbias en_int ov
* detector pair in weak inversion, vref on the diode side
* vref's side seven fingers to vfb's one and its mirror copied four times, so that the pair trips
* with vfb about 120 mV above vref at tt, a step that rises with temperature
* vfb sees one small gate, which leaves the tap's pole where it was
xma da vref tail vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xmb det vfb tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpd da da vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpc det da vdd vdd sg13_lv_pmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* tail, half a unit
xmt tail nbias nt vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 nt nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage
* det falls only to the tail's level, near 0.65 V at ff_hot_low, so a short wide pmos against
* one unit reads it
xmo det2 det vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xms det2 nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ov, gated by en_int
* long inputs on det2 limit the crossing current while vout sits near the trip
xgpa ovn det2 vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgpb ovn en_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgna ovn det2 ng vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgnb ng en_int vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgip ov ovn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgin ov ovn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgjp ovb ov vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgjn ovb ov vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local diode for the hold's source, half a unit
* a source copied from pbias would kick pbias, and with it the buffer's gate, at each switch. the
* diode runs on while ov is low, because switching its current kicks nbias and the tail with it
xmpl plocal plocal vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnl plocal nbias nl vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnm nl nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* hold on mg's gate while ov is high
* a half replica of mg on lsh sinks against four units, so a1 settles one shift above the gate
* voltage at which mg carries eight units, a pass current under the bleed
xmis is plocal vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmiw ai ovb is vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmim ai sg vss vss sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* one small transmission gate on a1, because an nmos alone stops near 0.45 V at ss_cold, under
* the level that the hold needs
xmix a1 ov ai vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmiy a1 ovb ai vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the replica's gate joins lsh only while ov is high, so that lsh carries no more gate otherwise
xmsg sg ov lsh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsd sg ovb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ldo_ovp

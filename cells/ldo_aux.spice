.subckt ldo_aux vdd vss vref vfb d nbias pbias run ov
* tail, one twentieth of a bias unit
xmt tail nbias vss vss sg13_lv_nmos w=2u l=40u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the amplifier is opened from the integrator while ov is high, so the integrator holds through an
* overvoltage. the amplifier runs on, so that it needs no time to recover at the release
xmsi ovb ov vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn ovb ov vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsv vamp ov vint vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa vamp ovb vint vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input pair, vfb on the diode side
* narrow, for a gate-source drop that leaves vint room below the correction's working range, and
* 2 um long so that the drains' different voltages move the offset little. its few millivolts lie
* inside the trim range
* two fingers of 0.25 um each, the narrowest split that still draws the pair in common centroid
xm1 da vfb tail vss sg13_lv_nmos w=0.5u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u
xm2 vamp vref tail vss sg13_lv_nmos w=0.5u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u
xm3 da da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 vamp da vdd vdd sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* integrating capacitor
xci vint vss cap_cmim w=36u l=36u

* correction source at d, from under two to seven bias units
* a narrow driver over 5.7 kOhm sets the least current near vint's floor and the most near vdd, so
* the need from ss_cold to ff_hot_low lies inside. the pmos mirror turns the sink into a source at d,
* so a high vout drives vint and the correction up, and no state with vout high holds the
* integrator at the end of its range
xmo pa vint so vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpa pa pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpb d pa vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xro so vss vss rppd w=0.5u l=11u

* preset, held until run
xmhi runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* four-fold replica of the sink at fifteen units, fed only while run is low
* it copies a local diode, so that switching it leaves pbias undisturbed
* one unit above the nominal point, so that a held integrator errs towards a low vout, which
* the hand-over corrects, rather than a high one
xmpl plocal plocal vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnl plocal nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp rs plocal vdd vdd sg13_lv_pmos w=60u l=2u ng=15 as=12p ad=12p ps=70u pd=70u
xmrs vpre run rs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrn vpre vpre sr vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrro sr vss vss rppd w=2u l=11u
xmtn vint runb vpre vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp vint run vpre vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ldo_aux

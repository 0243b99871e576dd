.subckt ldo_aux vdd vss vref vfb d nbias pbias run ov vset
* tail, about one sixty-seventh of a bias unit, so that the integrator crosses over near 0.5 mhz,
* well under the main loop's slow path
xmt tail nbias vss vss sg13_lv_nmos w=0.35u l=40u ng=1 as=0.119p ad=0.119p ps=1.38u pd=1.38u
* the amplifier is opened from the integrator while ov is high, so the integrator holds through an
* overvoltage. the amplifier runs on, so that it needs no time to recover at the release
xmsi ovb ov vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn ovb ov vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsv vamp ov vint vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsa vamp ovb vint vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input pair, vref on the diode side, so that a high vfb pulls vint down and the correction up
* narrow, for a gate-source drop that leaves vint room below the correction's working range, and
* 2 um long so that the drains' different voltages move the offset little. its few millivolts lie
* inside the trim range
* two fingers of 0.25 um each, the narrowest split that still draws the pair in common centroid
xm1 da vref tail vss sg13_lv_nmos w=0.5u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u
xm2 vamp vfb tail vss sg13_lv_nmos w=0.5u l=2u ng=2 as=0.17p ad=0.095p ps=2.36u pd=1.26u
* mirror 4 um long, because the small tail current lowers the pole at da towards the crossover
xm3 da da vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 vamp da vdd vdd sg13_lv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* integrating capacitor
xci vint vss cap_cmim w=36u l=36u

* correction source at d, from none to eight bias units
* a pair steers four units between vint and vset, the reference pin, and the share on vset's side is
* doubled into d. the need at d scales with the bias unit, from two and a third units at ss_cold to four
* at ff_hot, so a range that is a share of the same unit holds it at every corner, with vint within
* 0.1 v of vset, well clear of the amplifier's floor and of vdd
* gate area on nbias, in place of what the tail gave up, so that the kick on nbias when en_int rises
* stays small enough for the bias block's vdd check at ss, 85 c and 1.08 v
xmcb vss nbias vss vss sg13_lv_nmos w=9u l=6u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
* tail at the bias diode's density
xmst st nbias vss vss sg13_lv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
* wide enough for weak inversion at two units, so that 0.2 v of vint steers nearly all the tail
xmo vdd vint sa vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmr pa vset sb vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* degenerated, for a slope that leaves the integrator its margin
xra sa st vss rppd w=0.5u l=4u
xrb sb st vss rppd w=0.5u l=4u
* one to two, short for a low gate-source drop, so that pa leaves xmr in saturation at 1.08 v
xmpa pa pa vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpb d pa vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* preset until run: vint is held on vset, where the pair splits the tail evenly and the correction is
* four units, the need at ff_hot and above it elsewhere, so that a held integrator errs towards a low vout
xmhi runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtn vint runb vset vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtp vint run vset vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ldo_aux

.subckt ldo_vddmon vdd vss en vref vin_ok ok
* enable inverter
xi1p enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* divider, about 1 Mohm
* tap at 17 of 22 units, so the trip is 22/17 of vref, 1.035 V
xr1 vdd tap vss rppd w=0.5u l=450u
xr2 tap n1 vss rppd w=0.5u l=510u
xr3 n1 n2 vss rppd w=0.5u l=510u
xr4 n2 n3 vss rppd w=0.5u l=510u
* hysteresis step, shorted while vdd is low, about 15 mV
xr5 n3 n4 vss rppd w=0.5u l=108u
xh1 n3 low n4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xf1 n4 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias, 2.25 Mohm into the nmos diode, 0.3 to 0.55 uA
* it has no state without current, so it needs no start-up
* en switches the footer that the diode and the tail share, so nb rises to vdd and holds alive low
* until the footer conducts
xrb1 vdd b1 vss rppd w=0.5u l=1500u
xrb2 b1 b2 vss rppd w=0.5u l=1500u
xrb3 b2 nb vss rppd w=0.5u l=1500u
xb1 nb nb bf vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xf2 bf en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator, tap against vref
* each side has its own diode, so that high swings from rail to rail
* long pair in strong inversion, so that cs leaves the pair drain room at 1 V
xm1 da tap cs vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 dr vref cs vss sg13_lv_nmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail, half the bias
xmt cs nb bf vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3 da da vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm4 dr dr vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 high da vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm6 nd dr vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* small nmos mirror, so that high moves quickly on a slow ramp
xm7 nd nd vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 high nd vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* second stage, a copy of the vref side, so that it switches where both sides balance
xm9 low high vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 low dr vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* power-down clamps
xc4 high enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xc5 low en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* decision
xi2p above low vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n above low vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias alive, vdd above about vgs(n) + vsg(p)
* below it the comparator cannot hold its outputs, so alive keeps ok low on a slow vdd ramp
xv1 alive nb vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xv2 alive nb vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ok, vin_ok and vdd high
xa1 okb above vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 okb vin_ok vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 okb alive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4 okb above a1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa5 a1 vin_ok a2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa6 a2 alive vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa7p ok okb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa7n ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ldo_vddmon

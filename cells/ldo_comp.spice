.subckt ldo_comp vdd vss clk cmp_en vsns vref cmp
* reference-side rc
* 38.5 kohm is the sense thevenin (39.5 kohm) less the 1 kohm source of vref,
* so both inputs recover from kickback with the same time constant
xr1 vref vref_in vss rppd w=1u l=149.5u
* 2 pF, same plate as the sense reservoir
xc1 vref_in vss cap_cmim w=36.5u l=36.5u

* clock gate, eval high while clk is low and cmp_en is high
* minimum enable inverter
xm20 cmp_en_b cmp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm21 cmp_en_b cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nor drives the tail and four precharge gates
xm22 eval clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23 eval cmp_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* series pmos, four times the nmos
xm24 gate_mid clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm25 eval cmp_en_b gate_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 48 um2 each for 0.8 mV pair sigma
xm1 drain_s vsns tail vss sg13_lv_nmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xm2 drain_r vref_in tail vss sg13_lv_nmos w=32u l=1.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
* weak tail keeps the pair near weak inversion
* the pair's high gm/id divides the latch offset by five
xm3 tail eval vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled latch
* 8 um2, second offset term
xm4 out_s out_r drain_s vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm5 out_r out_s drain_r vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2 um2, enters late
xm6 out_s out_r vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 out_r out_s vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
* minimum length, reset within a few ns
xm8 out_s eval vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 out_r eval vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 drain_s eval vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm11 drain_r eval vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* the losing output dips to about 0.6 V before the latch restores it, so the
* threshold is skewed down to about 0.45 V to keep both sides from firing
* they also keep the state-dependent load of the sr latch off out_s and out_r,
* which moved the trip point by about 17 mV
xm12 set out_s vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm13 set out_s vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm14 reset out_r vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm15 reset out_r vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* nor sr latch
* logic size, series pmos four times the nmos
xm16 q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18 latch_mid_q reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm19 q qb latch_mid_q vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm28 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm29 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm30 latch_mid_qb set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm31 qb q latch_mid_qb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffer, high when vsns is above vref
* drives one logic input
xm26 cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm27 cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends ldo_comp

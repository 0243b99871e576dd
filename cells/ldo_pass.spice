.subckt ldo_pass vin g vout vss en_int
* pass pair, 1:4 by finger count
xmd g g vin vin sg13_hv_pmos w=150u l=0.45u ng=15 as=30p ad=30p ps=166u pd=166u
* 600 um holds 5.3 mA at ss_cold with 1.5 V across
xmp vout g vin vin sg13_hv_pmos w=600u l=0.45u ng=60 as=117p ad=114p ps=643.4u pd=622.8u

* gate clamp
* four thick-oxide diodes, each in its own well, conduct from about 2.6 V
xmc1 c1 c1 vin vin sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2 c2 c2 c1 c1 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3 c3 c3 c2 c2 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc4 g g c3 c3 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed, 0.3 mA at 1.2 V
* rppd keeps the minimum load independent of the bias cell
xrb vout nb vss rppd w=4u l=60.4u
xmb nb en_int vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=4.56p ad=3.8p ps=27.4u pd=20.76u
.ends ldo_pass

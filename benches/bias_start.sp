bias generator start-up from enable and from a slow vdd ramp
* the bias cell from its schematic, because the netlist holds the core only as drawn
.include ../cells/ldo_bias.spice

* supplies
vdda vdda 0 {vdd}
vina vina 0 {vin}
vddb vddb 0 pwl(0 0 1u 0 11u {vdd})
vinb vinb 0 {vin}
vhalf half 0 {vdd/2}

* enable edge at 2 us, 1 ns edges behind 500 ohm
vena ena_src 0 pulse(0 {vdd} 2u 1n 1n 40u 80u)
rena ena_src ena 500
* en tied high to the ramping rail
renb vddb enb 500

* case a, enable edge
xbiasa vdda 0 ena vin_oka en_inta runa nbiasa pbiasa ldo_bias
xvina vina vdda 0 vin_oka ldo_vindet
xlna vdda nbiasa 0 0 sg13_lv_nmos w=58u l=2u ng=29 as=11.32p ad=11.32p ps=71.32u pd=71.32u
xuna duna nbiasa 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vuna vdda duna 0
xlpa 0 pbiasa vdda vdda sg13_lv_pmos w=36u l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xupa dupa pbiasa vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vupa dupa 0 0
* en_int load, two gate inputs
xea1 vdda en_inta ea 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xea2 0 en_inta ea vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* case b, vdd ramp with en high
xbiasb vddb 0 enb vin_okb en_intb runb nbiasb pbiasb ldo_bias
xvinb vinb vddb 0 vin_okb ldo_vindet
xlnb vddb nbiasb 0 0 sg13_lv_nmos w=58u l=2u ng=29 as=11.32p ad=11.32p ps=71.32u pd=71.32u
xunb dunb nbiasb 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vunb vddb dunb 0
xlpb 0 pbiasb vddb vddb sg13_lv_pmos w=36u l=2u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u
xupb dupb pbiasb vddb vddb sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vupb dupb 0 0
xeb1 vddb en_intb eb 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xeb2 0 en_intb eb vddb sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
save v(half) v(ena) v(en_inta) i(vuna) i(vupa) v(vddb) i(vunb) i(vupb)
tran 2n 16u

* vector arithmetic rather than meas, so that only the two figures are printed
let last = length(time) - 1
let ina = i(vuna)
let ipa = i(vupa)
let inb = i(vunb)
let ipb = i(vupb)

* a: en edge to the last time either unit is below 90% of final
let t_en = vecmin(time + (v(ena) lt v(half)))
let t_int = vecmin(time + (v(en_inta) lt v(half)))
let t_a = vecmax(time * (((ina lt 0.9*ina[last]) + (ipa lt 0.9*ipa[last])) gt 0))
let start_a = t_a - t_en

* b: vdd crossing 1.08 V to the same; a current already settled counts as zero
let t_x = vecmin(time + (v(vddb) lt 1.0799))
let t_b = vecmax(time * (((inb lt 0.9*inb[last]) + (ipb lt 0.9*ipb[last])) gt 0))
let start_b = t_b - t_x
if start_b < 0
  let start_b = 0
end

let start_us = 1e6*start_a
if start_b > start_a
  let start_us = 1e6*start_b
end
let en_int_us = 1e6*(t_int - t_en)
echo "start_us = $&start_us"
echo "en_int_us = $&en_int_us"
.endc
.end

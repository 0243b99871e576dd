comparator offset through the sense divider and the matched vref rc

.param vout_low=1.188 vout_high=1.212 ramp=20u
.csparam vddc={vdd}

vdd vdd 0 {vdd}
ven cmp_en 0 {vdd}

* vout ramps up, then down, across 1.20 V
* 0.3 mV per cycle at vout, 0.2 mV at the comparator
vsrc vout_source 0 pwl(0 {vout_low} 1u {vout_low} {1u+ramp} {vout_high} {1u+2*ramp} {vout_low})
rsrc vout_source vout 10
xdiv vout vsns 0 ldo_sensediv

vrefsrc vref_source 0 0.8
rref vref_source vref 1k

* 4 MHz clock, low from 125 ns in each cycle
vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 124n 250n)
xmc1 clk clk_source 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2 clk clk_source vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcomp vdd 0 clk cmp_en vsns vref cmp ldo_comp

* logic input on cmp
xml1 cmp_b cmp 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xml2 cmp_b cmp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(cmp) v(vout)
tran 10n 41u

* sample every decision on a 10 ns grid, vout just before the falling edge
* and cmp just before the next rising edge
linearize v(cmp) v(vout)
let half = vddc/2
let up = 0
let down = 0
let k = 5
while k lt 164
  let icmp = 25*k + 24
  let ivout = 25*k + 12
  let now = v(cmp)[icmp] gt half
  let before = v(cmp)[icmp - 25] gt half
  if (k lt 84) and (up eq 0) and now and not before
    let up = (v(vout)[ivout] + v(vout)[ivout - 25])/2
  end
  if (k ge 84) and (down eq 0) and not now and before
    let down = (v(vout)[ivout] + v(vout)[ivout - 25])/2
  end
  let k = k + 1
end

if (up gt 0) and (down gt 0)
  let offset = ((up + down)/3 - 0.8)*1000
  let hysteresis = (up - down)*2/3*1000
  echo "offset_mv = $&offset"
  echo "hysteresis_mv = $&hysteresis"
else
  echo "no trip point inside the ramp"
end
.endc
.end

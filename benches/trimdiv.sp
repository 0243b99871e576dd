trim divider: tap law over 32 codes, settling and resistance at vfb

vsupply vdd 0 dc {vdd}
vforce vforce 0 dc 1.2
rforce vforce vout 10

xdut vout vfb 0 vdd t0 t1 t2 t3 t4 ldo_trimdiv

* error amplifier gates
cload vfb 0 0.3p
iprobe 0 vfb dc 0 ac 1

* code bits
* levels 0 or 1 in vc*, scaled to vdd, from 1 kohm with 1 ns edges
* the transient steps from code 15 to 16 at 100 ns
vc0 c0 0 dc 0 pwl(0 1 100n 1 101n 0)
vc1 c1 0 dc 0 pwl(0 1 100n 1 101n 0)
vc2 c2 0 dc 0 pwl(0 1 100n 1 101n 0)
vc3 c3 0 dc 0 pwl(0 1 100n 1 101n 0)
vc4 c4 0 dc 0 pwl(0 0 100n 0 101n 1)
bd0 d0 0 v = v(vdd) * v(c0)
bd1 d1 0 v = v(vdd) * v(c1)
bd2 d2 0 v = v(vdd) * v(c2)
bd3 d3 0 v = v(vdd) * v(c3)
bd4 d4 0 v = v(vdd) * v(c4)
rd0 d0 t0 1k
rd1 d1 t1 1k
rd2 d2 t2 1k
rd3 d3 t3 1k
rd4 d4 t4 1k

.control
* the tap law needs microvolts on 0.8 V, far below the default tolerance
option reltol=1e-7 vntol=1e-10 abstol=1e-15

let fraction = vector(32)
let code = 0
repeat 32
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit4 = floor(code / 16)
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  alter vc4 dc = $&bit4
  op
  let fraction[code] = v(vfb) / v(vout)
  let code = code + 1
end

let vout_implied = 0.8 / fraction
let step_mv = vector(32)
let step_error = vector(32)
let code = 1
repeat 31
  let step_mv[code] = (vout_implied[code] - vout_implied[code - 1]) * 1e3
  let step_error[code] = abs(step_mv[code] - 2.5) / 2.5 * 100
  let code = code + 1
end

print fraction vout_implied step_mv

let step_error_pct = vecmax(step_error)
let vout16_v = vout_implied[16]
let vout_min_v = vout_implied[0]
let vout_max_v = vout_implied[31]
let step_min_mv = vecmin(step_mv[1,31])
let step_max_mv = vecmax(step_mv[1,31])
print step_error_pct vout16_v vout_min_v vout_max_v step_min_mv step_max_mv

* resistance seen by the amplifier gates, code 16
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 1
ac dec 10 1k 1g
let r_vfb_kohm = mag(v(vfb))[0] / 1e3
let corner_db = vdb(vfb)[0] - 3
meas ac f_tap when vdb(vfb) = $&corner_db
let f_tap_mhz = f_tap / 1e6
print r_vfb_kohm f_tap_mhz

* code 15 to 16
option reltol=1e-6
tran 0.1n 1u
let final = v(vfb)[length(v(vfb)) - 1]
let error = abs(v(vfb) - final)
meas tran t_settle when error = 1e-4 cross = last
meas tran t_quarter when error = 4e-4 cross = last
let settle_ns = (t_settle - 100e-9) * 1e9
let tau_ns = (t_settle - t_quarter) / ln(4) * 1e9
let peak_mv = vecmax(error) * 1e3
print settle_ns tau_ns peak_mv
.endc

.end

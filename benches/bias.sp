* Orcet bias testbench
*-------------------------------------------------------------------------------
* bias.sp  Dead-zone bias start-up from BIAS_EN
*-------------------------------------------------------------------------------

.param t_en = 20n

*------------------------------------------------------------------ supplies
vdda vdda 0 {vdd}
vss  vss  0 0

*------------------------------------------------------------------ drivers
* BIAS_EN rises in power-down, the phases start with the clock at 50 ns.
ven   en_s   0 pwl(0 0 {t_en} 0 {t_en+100p} {dvdd})
vph1e ph1e_s 0 pulse(0 {dvdd} 51.2n 100p 100p 24n 50n)
vph2e ph2e_s 0 pulse(0 {dvdd} 76.2n 100p 100p 24n 50n)
ren   en_s   en   50
rph1e ph1e_s ph1e 50
rph2e ph2e_s ph2e 50

*------------------------------------------------------------------ device under test
xdut en ph1e ph2e dzp1 dzn1 dzp2 dzn2 vdda vss bias

*------------------------------------------------------------------ ringamp loads
* Six injection capacitors of about 5 fF on every line, far plates grounded.
xcp1 dzp1 vss cap_cmim w=1.83u l=1.83u m=6
xcn1 dzn1 vss cap_cmim w=1.83u l=1.83u m=6
xcp2 dzp2 vss cap_cmim w=1.83u l=1.83u m=6
xcn2 dzn2 vss cap_cmim w=1.83u l=1.83u m=6

.options method=gear reltol=1e-4
.save v(dzp1) v(dzn1) v(dzp2) v(dzn2) i(vdda)

.control
set num_threads=1
tran 100p 251n 0 1n

*------------------------------------------------------------------ plateau levels
* Each line is sampled 0.1 ns before its level is released, once per period.
* The last period gives the final values.
let t_en     = 20e-9
let lines    = 4
let periods  = 4
let worst    = 0
let failures = 0
let t_sample = vector(16)
let samples  = vector(16)

* DZN1, DZP1, DZN2, DZP2 in blocks of four
let p = 0
while p < periods
  let base = 50e-9*p
  let t_sample[p]      = base + 51.1e-9
  let t_sample[4 + p]  = base + 75.2e-9
  let t_sample[8 + p]  = base + 76.1e-9
  let t_sample[12 + p] = base + 100.2e-9
  let p = p + 1
end

let k = 0
while k < 16
  let ts = t_sample[k]
  let level = -1
  if k < 4
    meas tran level find v(dzn1) at=$&ts
  else
    if k < 8
      meas tran level find v(dzp1) at=$&ts
    else
      if k < 12
        meas tran level find v(dzn2) at=$&ts
      else
        meas tran level find v(dzp2) at=$&ts
      end
    end
  end
  if level < 0
    echo "bias: no sample at $&ts"
    let failures = failures + 1
  end
  let samples[k] = level
  let k = k + 1
end

* latest sample off its final value by more than 2 mV
let line = 0
while line < lines
  let last = samples[4*line + 3]
  let p = 0
  while p < periods
    let idx = 4*line + p
    if abs(samples[idx] - last) > 2e-3
      let next = t_sample[idx] + 50e-9 - t_en
      if next > worst
        let worst = next
      end
    end
    let p = p + 1
  end
  let line = line + 1
end

*------------------------------------------------------------------ quiescent lines after EN
* DZN1 and DZN2 follow V_DZ from EN until the first phase edge.
let dzn1_band = samples[3] - 2e-3
let dzn2_band = samples[11] - 2e-3
let t_dzn1 = 0
let t_dzn2 = 0
meas tran t_dzn1 when v(dzn1)=$&dzn1_band rise=1 from=20n
meas tran t_dzn2 when v(dzn2)=$&dzn2_band rise=1 from=20n
if t_dzn1 = 0 or t_dzn2 = 0
  echo "bias: a step line never reached its final level"
  let failures = failures + 1
end
let start = t_dzn1 - t_en
if t_dzn2 - t_en > start
  let start = t_dzn2 - t_en
end
if worst > start
  let start = worst
end

*------------------------------------------------------------------ supply current
meas tran i_pd  avg i(vdda) from=5n to=19n
meas tran i_run avg i(vdda) from=200n to=250n

let start_ns   = 1e9*start
if failures > 0
  let start_ns = 1e6
end
let bias_ua    = -1e6*i_run
let pd_ua      = -1e6*i_pd
let vdz_mv     = 1000*samples[3]
echo "start_ns = $&start_ns"
echo "bias_ua = $&bias_ua"
echo "pd_ua = $&pd_ua"
echo "vdz_mv = $&vdz_mv"
.endc

.end

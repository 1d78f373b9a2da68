* Orcet strongarm testbench
*-------------------------------------------------------------------------------
* comparator.sp  StrongARM threshold, common-mode shift and speed
*-------------------------------------------------------------------------------

.param vin_cm   = 0.55
.param vin_pre  = 0.10
.param vin_test = 0.15
.param ref_hi   = 0.625
.param ref_lo   = 0.475

*------------------------------------------------------------------ supplies
vdda vdda 0 {vdd}
vss  vss  0 0

*------------------------------------------------------------------ drivers
* The input steps from the preset level to the test level while LATCH is low,
* so every decision starts from the opposite stored state.
vinp inp_s 0 pwl(0 {vin_cm+vin_pre/2} 4.5n {vin_cm+vin_pre/2} 4.6n {vin_cm+vin_test/2})
vinn inn_s 0 pwl(0 {vin_cm-vin_pre/2} 4.5n {vin_cm-vin_pre/2} 4.6n {vin_cm-vin_test/2})
rinp inp_s inp 50
rinn inn_s inn 50

vrefp refp_s 0 {ref_hi}
vrefn refn_s 0 {ref_lo}
rrefp refp_s refp 50
rrefn refn_s refn 50

vlatch latch_s 0 pulse(0 {vdd} 0.5n 100p 100p 3n 7n)
rlatch latch_s latch 50

*------------------------------------------------------------------ device under test
xdut inp inn refp refn latch outp outn vdda vss strongarm

* Estimated gate load of the mdac DAC drivers, used until the mdac is drawn.
coutp outp 0 10f
coutn outn 0 10f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(latch) v(vdda)

.control
set num_threads=1
setplot const
let cms      = vector(3)
let cms[0]   = 0.50
let cms[1]   = 0.65
let cms[2]   = 0.55
let thresholds  = vector(3)
let worst_delay = 0
let failures    = 0

let k = 0
while k < 3
  let cm = cms[k]
  alterparam vin_cm = $&cm

  * bisection of the differential input for the threshold
  let low  = 0.05
  let high = 0.25
  let step = 0
  while step < 12
    let mid = (low + high)/2
    let pre = low - 0.05
    alterparam vin_pre  = $&pre
    alterparam vin_test = $&mid
    reset
    tran 10p 11.4n 0 50p
    let half_vdd = v(vdda)[0]/2
    let vout = v(outp)[length(v(outp)) - 1]
    if abs(vout - half_vdd) < 0.3*half_vdd
      echo "comparator: unresolved output at cm $&cm, input $&mid"
      let failures = failures + 1
    end
    if vout > half_vdd
      let high = mid
    else
      let low = mid
    end
    destroy all
    let step = step + 1
  end
  let thresholds[k] = (low + high)/2
  let th = thresholds[k]
  if th < 0.052 or th > 0.248
    echo "comparator: threshold outside the search range at cm $&cm"
    let failures = failures + 1
  end

  * 2 mV overdrive, both polarities
  let sign = 1
  while sign > -2
    let test = th + sign*0.002
    let pre  = th - sign*0.05
    alterparam vin_pre  = $&pre
    alterparam vin_test = $&test
    reset
    tran 10p 11.4n 0 20p
    let half_vdd = v(vdda)[0]/2
    let tlatch = 0
    let tdp = 0
    let tdn = 0
    meas tran tlatch when v(latch)=half_vdd rise=2
    if sign > 0
      meas tran tdp when v(outp)=half_vdd rise=1 from=7.4n
      meas tran tdn when v(outn)=half_vdd fall=1 from=7.4n
    else
      meas tran tdp when v(outp)=half_vdd fall=1 from=7.4n
      meas tran tdn when v(outn)=half_vdd rise=1 from=7.4n
    end
    if tlatch = 0 or tdp = 0 or tdn = 0
      echo "comparator: no decision at cm $&cm, overdrive sign $&sign"
      let failures = failures + 1
    else
      let delay = tdp - tlatch
      if tdn - tlatch > delay
        let delay = tdn - tlatch
      end
      if delay > worst_delay
        let worst_delay = delay
      end
    end
    destroy all
    let sign = sign - 2
  end
  let k = k + 1
end

* The threshold moves with the input common mode. The shift over 0.50 to
* 0.65 V is scaled by 60/150 to the 60 mV of common-mode error in the budget.
let th_lo_mv    = 1000*thresholds[0]
let th_hi_mv    = 1000*thresholds[1]
let shift_mv    = abs(th_hi_mv - th_lo_mv)*60/150
let decision_ns = 1e9*worst_delay

* offset at the nominal common mode, against REF_HI - REF_LO = 150 mV
let offset_mv   = 1000*thresholds[2] - 150

* a failed search or decision must fail both rows
if failures > 0
  let shift_mv    = 1e6
  let decision_ns = 1e6
  let offset_mv   = 1e6
end
echo "threshold_cm050_mv = $&th_lo_mv"
echo "threshold_cm065_mv = $&th_hi_mv"
echo "cm_shift_mv = $&shift_mv"
echo "decision_ns = $&decision_ns"
echo "offset_mv = $&offset_mv"
.endc

.end

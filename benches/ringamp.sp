* Orcet ringamp lock testbench
*------------------------------------------------------------------------------
* ringamp.sp  Ringamp lock, trip error, dead-zone step and stage load
*------------------------------------------------------------------------------

.include spice/stage.spice

*---------------------------------------------------------- supplies
* Supplies and references ramp from zero, so the run starts from a known state.
vdda     vdda    0 pwl(0 0 1n {vdd})
vddd     vddd    0 pwl(0 0 1n {dvdd})

*-------------------------------------------------------- references
vvrp     vrp_s    0 pwl(0 0 1n {vrp})
rvrp     vrp_s    vrp    50
vvrn     vrn_s    0 pwl(0 0 1n {vrn})
rvrn     vrn_s    vrn    50
vref_hi  ref_hi_s 0 pwl(0 0 1n 0.625)
rref_hi  ref_hi_s ref_hi 50
vref_lo  ref_lo_s 0 pwl(0 0 1n 0.475)
rref_lo  ref_lo_s ref_lo 50

*------------------------------------------------------------- input
* Stage 1 amplifies at 77.5, 127.5, 177.5 and 227.5 ns. Each level gives a
* largest or a smallest step at the half outputs of both stage 1 and stage 2:
*   +0.1   stage 1 -0.2 V (d1 = +1), stage 2 +0.2 V (d2 = -1)
*   -0.1   stage 1 +0.2 V,           stage 2 -0.2 V
*   +2.5m  stage 1 +2.5 mV,          stage 2 +5 mV
*   -2.5m  stage 1 -2.5 mV,          stage 2 -5 mV
vinp inp_s 0 pwl(0 0 1n {vcm} 50.8n {vcm} 50.9n {vcm+0.1} 100.8n {vcm+0.1}
+ 100.9n {vcm-0.1} 150.8n {vcm-0.1} 150.9n {vcm+0.0025} 200.8n {vcm+0.0025}
+ 200.9n {vcm-0.0025})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 0 1n {vcm} 50.8n {vcm} 50.9n {vcm-0.1} 100.8n {vcm-0.1}
+ 100.9n {vcm+0.1} 150.8n {vcm+0.1} 150.9n {vcm-0.0025} 200.8n {vcm-0.0025}
+ 200.9n {vcm+0.0025})
rinn inn_s inn 50

*------------------------------------------------------------ phases
* Edges of the mapped sequencer at tt, CLK rising at 0 and every 50 ns. The
* next parity's input switch closes and its comparators reset about 1 ns after
* PHA and RA_EN rise, clear slot included.
*                          delay   rise  fall  width   period
vph1e    ph1e_s    0 pulse(0 {dvdd} 0.84n   100p  100p  24.15n  50n)
rph1e    ph1e_s    ph1e    50
vph1s    ph1s_s    0 pulse(0 {dvdd} 3.52n   100p  100p  21.86n  50n)
rph1s    ph1s_s    ph1s    50
vpha1    pha1_s    0 pulse(0 {dvdd} 77.42n  100p  100p  22.99n  50n)
rpha1    pha1_s    pha1    50
vra_en1  ra_en1_s  0 pulse(0 {dvdd} 77.52n  100p  100p  23.06n  50n)
rra_en1  ra_en1_s  ra_en1  50
vclr1    clr1_s    0 pulse(0 {dvdd} 27.38n  100p  100p  22.96n  1u)
rclr1    clr1_s    clr1    50
vlatch1  latch1_s  0 pulse(0 {dvdd} 25.67n  100p  100p  27.92n  50n)
rlatch1  latch1_s  latch1  50
vph2e    ph2e_s    0 pulse(0 {dvdd} 25.81n  100p  100p  24.22n  50n)
rph2e    ph2e_s    ph2e    50
vph2s    ph2s_s    0 pulse(0 {dvdd} 28.51n  100p  100p  21.90n  50n)
rph2s    ph2s_s    ph2s    50
vpha2    pha2_s    0 pulse(0 {dvdd} 52.44n  100p  100p  22.94n  50n)
rpha2    pha2_s    pha2    50
vra_en2  ra_en2_s  0 pulse(0 {dvdd} 52.54n  100p  100p  22.90n  50n)
rra_en2  ra_en2_s  ra_en2  50
vclr2    clr2_s    0 pulse(0 {dvdd} 2.40n   100p  100p  22.96n  1u)
rclr2    clr2_s    clr2    50
vlatch2  latch2_s  0 pulse(0 {dvdd} 0.69n   100p  100p  27.87n  50n)
rlatch2  latch2_s  latch2  50
vra_fen  ra_fen_s  0 pwl(0 0 0.2n 0 0.3n {dvdd})
rra_fen  ra_fen_s  ra_fen  50
ven      en_s      0 pwl(0 0 0.2n 0 0.3n {dvdd})
ren      en_s      en      50

*---------------------------------------------------- dead-zone bias
xbias en ph1e ph2e dzp1 dzn1 dzp2 dzn2 vdda 0 bias

*------------------------------------------------- stage 1 and stage 2
* Stage 2 is stage 1's real load and, loaded by the flash and the dummy stage
* input on phase 1, also stands in for stage 6.
xs1 inp inn o1p o1n vrp vrn ref_hi ref_lo dzp1 dzn1 ph1s ph1e pha1 latch1
+   ra_en1 ra_fen clr1 h1 l1 vdda vddd 0 stage
vq1p o1p i2p 0
vq1n o1n i2n 0
xs2 i2p i2n o2p o2n vrp vrn ref_hi ref_lo dzp2 dzn2 ph2s ph2e pha2 latch2
+   ra_en2 ra_fen clr2 h2 l2 vdda vddd 0 stage

*---------------------------------------------------------- stage 6 load
vq2p o2p i3p 0
vq2n o2n i3n 0
xflash i3p i3n vrp vrn latch1 en f2 f1 f0 ref_hi6 ref_lo6 vdda 0 flash
xload  i3p i3n ph1s ph1e ra_fen vdda vddd 0 stageload

.options method=gear reltol=1e-4 rshunt=1e12
.save v(o1p) v(o1n) v(o2p) v(o2n) v(xs1.xcore.xp) v(xs1.xcore.xn) v(xs2.xcore.xp) v(xs2.xcore.xn)
.save v(xs1.xcore.xrap.va) v(xs1.xcore.xrap.bp) v(xs2.xcore.xrap.va) v(xs2.xcore.xrap.bp)
.save i(vq1p) i(vq2p)
.save v(xs1.xcore.xrap.bn) v(xs2.xcore.xrap.bn)

.control
set num_threads=1

*------------------------------------------------------------ transient
tran 100p 273n 0 1n uic

*------------------------------------------------------------ lock and trip
* Stage 1 amplifies from 77.5 ns, stage 2 from 102.5 ns, every 50 ns. Drift is
* the output excursion over the last 5 ns of the 20 ns window, and X is held
* against its value 0.1 ns before the refresh ahead of it ended (2.4 ns before
* PHA). Every measure is preset to a failing value, because a failed measure
* keeps the last one.
let drift_mv = 0
let x_error_mv = 0
let window = 0
while window < 4
  foreach stage 1 2
    let start = 77.5e-9 + 50e-9 * window + 25e-9 * ($stage - 1)
    let settle = start + 15e-9
    let finish = start + 20e-9
    let before = start - 2.45e-9
    foreach half p n
      let high = 99
      let low = 0
      let xend = 99
      let xref = 0
      meas tran high max v(o{$stage}{$half}) from=$&settle to=$&finish
      meas tran low min v(o{$stage}{$half}) from=$&settle to=$&finish
      meas tran xend find v(xs{$stage}.xcore.x{$half}) at=$&finish
      meas tran xref find v(xs{$stage}.xcore.x{$half}) at=$&before
      let swing = (high - low) * 1000
      let offset = abs(xend - xref) * 1000
      echo "window $&window stage $stage half $half drift $&swing mV x $&offset mV"
      if swing > drift_mv
        let drift_mv = swing
      end
      if offset > x_error_mv
        let x_error_mv = offset
      end
    end
  end
  let window = window + 1
end

*------------------------------------------------------------ k
* k is the swing of BP against that of VA on each stage's first largest step.
foreach stage 1 2
  let start = 77.5e-9 + 25e-9 * ($stage - 1)
  let finish = start + 20e-9
  let vah = 9
  let val = 0
  let bph = 0
  let bpl = 0
  meas tran vah max v(xs{$stage}.xcore.xrap.va) from=$&start to=$&finish
  meas tran val min v(xs{$stage}.xcore.xrap.va) from=$&start to=$&finish
  meas tran bph max v(xs{$stage}.xcore.xrap.bp) from=$&start to=$&finish
  meas tran bpl min v(xs{$stage}.xcore.xrap.bp) from=$&start to=$&finish
  let k{$stage} = (bph - bpl) / (vah - val)
end

*------------------------------------------------------------ stage load
* Charge drawn by stage 2's input (stage 1's load) and by the flash and the
* dummy (stage 2's load, as stage 6's) over each amplification, P half, summed
* as magnitudes over the four steps.
let qstage = 0
let qdummy = 0
let window = 0
while window < 4
  foreach stage 1 2
    let start = 77.5e-9 + 50e-9 * window + 25e-9 * ($stage - 1)
    let finish = start + 20e-9
    let charge = 0
    meas tran charge integ i(vq{$stage}p) from=$&start to=$&finish
    if $stage eq 1
      let qstage = qstage + abs(charge) * 1e15
    else
      let qdummy = qdummy + abs(charge) * 1e15
    end
  end
  let window = window + 1
end
let load_ratio = qdummy / qstage

*------------------------------------------------------------ dead-zone step
* VOS is the step that the dead-zone lines leave on BP and BN, from just
* before the refresh ends to just before amplification starts.
foreach stage 1 2
  let before = 77.5e-9 + 25e-9 * ($stage - 1) - 2.45e-9
  let after = before + 2.3e-9
  let bpa = 0
  let bpb = 0
  let bna = 0
  let bnb = 0
  meas tran bpa find v(xs{$stage}.xcore.xrap.bp) at=$&before
  meas tran bpb find v(xs{$stage}.xcore.xrap.bp) at=$&after
  meas tran bna find v(xs{$stage}.xcore.xrap.bn) at=$&before
  meas tran bnb find v(xs{$stage}.xcore.xrap.bn) at=$&after
  let vos{$stage} = (bnb - bna + bpa - bpb) / 2 * 1000
end

echo "drift_mv = $&drift_mv"
echo "x_error_mv = $&x_error_mv"
echo "k = $&k1"
echo "k6 = $&k2"
echo "q_stage_fc = $&qstage"
echo "q_dummy_fc = $&qdummy"
echo "load_ratio = $&load_ratio"
echo "vos_mv = $&vos1"
echo "vos6_mv = $&vos2"
.endc
.end

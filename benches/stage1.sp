* Orcet stage-1 testbench
*------------------------------------------------------------------------------
* stage1.sp  Stage 1 loaded by stage 2, settled transfer
*------------------------------------------------------------------------------

.include spice/stage.spice

.param period = 50n
.param t0     = 10n
* t0 is repeated in the control section, which cannot read a .param

*---------------------------------------------------------- supplies
* Both supplies ramp from 0 V and the transient starts with uic. The converter
* then stays powered down for t0, as it would before ENABLE, so that the
* bootstrap capacitors are charged when the first phase comes.
vdda     vdda 0 pwl(0 0 0.5n {vdd})
vddd     vddd 0 pwl(0 0 0.5n {dvdd})

*-------------------------------------------------------- references
vvrp     vrp_s 0 {vrp}
rvrp     vrp_s vrp 50
vvrn     vrn_s 0 {vrn}
rvrn     vrn_s vrn 50
vref_hi  ref_hi_s 0 0.625
rref_hi  ref_hi_s ref_hi 50
vref_lo  ref_lo_s 0 0.475
rref_lo  ref_lo_s ref_lo 50

*------------------------------------------------------------- input
* One differential level a period, applied 20 ns before the clock edge that
* starts its sampling, while the stage still amplifies the level before, as
* the converter's own input moves during amplification. The first period
* after the clear holds 0 V and is not judged, so every judged level is
* settled operation, not the wake-up that row wake_sample holds. The levels,
* differential: both signs of full scale, +-5 mV about 0, 10 mV either side of
* the stage's own thresholds at +-0.15 V, +-0.3 V and +-0.45 V, then +-0.1487 V
* just inside each threshold right after full scale of the other sign, and last
* 0.7 V, which is over full scale and rails stage 2 for the stress figure alone.
vinp inp_s 0 pwl(0 {vcm}
+ {t0+80.8n}    {vcm}           {t0+80.9n}    {vcm+0.3}
+ {t0+130.8n}   {vcm+0.3}       {t0+130.9n}   {vcm-0.3}
+ {t0+180.8n}   {vcm-0.3}       {t0+180.9n}   {vcm+0.0025}
+ {t0+230.8n}   {vcm+0.0025}    {t0+230.9n}   {vcm-0.0025}
+ {t0+280.8n}   {vcm-0.0025}    {t0+280.9n}   {vcm+0.08}
+ {t0+330.8n}   {vcm+0.08}      {t0+330.9n}   {vcm+0.07}
+ {t0+380.8n}   {vcm+0.07}      {t0+380.9n}   {vcm-0.07}
+ {t0+430.8n}   {vcm-0.07}      {t0+430.9n}   {vcm-0.08}
+ {t0+480.8n}   {vcm-0.08}      {t0+480.9n}   {vcm+0.15}
+ {t0+530.8n}   {vcm+0.15}      {t0+530.9n}   {vcm-0.15}
+ {t0+580.8n}   {vcm-0.15}      {t0+580.9n}   {vcm+0.225}
+ {t0+630.8n}   {vcm+0.225}     {t0+630.9n}   {vcm-0.225}
+ {t0+680.8n}   {vcm-0.225}     {t0+680.9n}   {vcm-0.295}
+ {t0+730.8n}   {vcm-0.295}     {t0+730.9n}   {vcm+0.07435}
+ {t0+780.8n}   {vcm+0.07435}   {t0+780.9n}   {vcm+0.295}
+ {t0+830.8n}   {vcm+0.295}     {t0+830.9n}   {vcm-0.07435}
+ {t0+880.8n}   {vcm-0.07435}   {t0+880.9n}   {vcm+0.35})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 {vcm}
+ {t0+80.8n}    {vcm}           {t0+80.9n}    {vcm-0.3}
+ {t0+130.8n}   {vcm-0.3}       {t0+130.9n}   {vcm+0.3}
+ {t0+180.8n}   {vcm+0.3}       {t0+180.9n}   {vcm-0.0025}
+ {t0+230.8n}   {vcm-0.0025}    {t0+230.9n}   {vcm+0.0025}
+ {t0+280.8n}   {vcm+0.0025}    {t0+280.9n}   {vcm-0.08}
+ {t0+330.8n}   {vcm-0.08}      {t0+330.9n}   {vcm-0.07}
+ {t0+380.8n}   {vcm-0.07}      {t0+380.9n}   {vcm+0.07}
+ {t0+430.8n}   {vcm+0.07}      {t0+430.9n}   {vcm+0.08}
+ {t0+480.8n}   {vcm+0.08}      {t0+480.9n}   {vcm-0.15}
+ {t0+530.8n}   {vcm-0.15}      {t0+530.9n}   {vcm+0.15}
+ {t0+580.8n}   {vcm+0.15}      {t0+580.9n}   {vcm-0.225}
+ {t0+630.8n}   {vcm-0.225}     {t0+630.9n}   {vcm+0.225}
+ {t0+680.8n}   {vcm+0.225}     {t0+680.9n}   {vcm+0.295}
+ {t0+730.8n}   {vcm+0.295}     {t0+730.9n}   {vcm-0.07435}
+ {t0+780.8n}   {vcm-0.07435}   {t0+780.9n}   {vcm-0.295}
+ {t0+830.8n}   {vcm-0.295}     {t0+830.9n}   {vcm+0.07435}
+ {t0+880.8n}   {vcm+0.07435}   {t0+880.9n}   {vcm-0.35})
rinn inn_s inn 50

*------------------------------------------------------------ clocks
* Edges of the mapped sequencer at tt, taken where each output crosses half
* VDDD, after t0 of power-down. CLK rises at t0 + k * 50 ns. Period 0 is the
* first after ENABLE, in which each parity clears in its amplify slot. The next
* parity's input switch closes and its comparators reset about 1 ns after RA_EN
* (or CLR) has risen. Each input switch opens 0.39 ns after its PHSE falls,
* and its LATCH rises 0.19 ns after that.
vph1e    ph1e_s   0 pulse(0 {dvdd} {t0+0.84n}  100p 100p 24.15n {period})
vph1s    ph1s_s   0 pulse(0 {dvdd} {t0+3.52n}  100p 100p 21.86n {period})
vpha1    pha1_s   0 pulse(0 {dvdd} {t0+77.42n} 100p 100p 22.99n {period})
vra_en1  ra_en1_s 0 pulse(0 {dvdd} {t0+77.52n} 100p 100p 23.06n {period})
vclr1    clr1_s   0 pulse(0 {dvdd} {t0+27.38n} 100p 100p 22.96n 1u)
vlatch1  latch1_s 0 pulse(0 {dvdd} {t0+25.67n} 100p 100p 27.92n {period})
vph2e    ph2e_s   0 pulse(0 {dvdd} {t0+25.81n} 100p 100p 24.22n {period})
vph2s    ph2s_s   0 pulse(0 {dvdd} {t0+28.51n} 100p 100p 21.90n {period})
vpha2    pha2_s   0 pulse(0 {dvdd} {t0+52.44n} 100p 100p 22.94n {period})
vra_en2  ra_en2_s 0 pulse(0 {dvdd} {t0+52.54n} 100p 100p 22.90n {period})
vclr2    clr2_s   0 pulse(0 {dvdd} {t0+2.40n}  100p 100p 22.96n 1u)
vlatch2  latch2_s 0 pulse(0 {dvdd} {t0+0.69n}  100p 100p 27.87n {period})
ven      en_s     0 pwl(0 0 {t0-0.5n} 0 {t0-0.4n} {dvdd})
rph1e    ph1e_s   ph1e   50
rph1s    ph1s_s   ph1s   50
rpha1    pha1_s   pha1   50
rra_en1  ra_en1_s ra_en1 50
rclr1    clr1_s   clr1   50
rlatch1  latch1_s latch1 50
rph2e    ph2e_s   ph2e   50
rph2s    ph2s_s   ph2s   50
rpha2    pha2_s   pha2   50
rra_en2  ra_en2_s ra_en2 50
rclr2    clr2_s   clr2   50
rlatch2  latch2_s latch2 50
rra_fen  en_s     ra_fen 50
ren      en_s     en     50

*---------------------------------------------------- dead-zone bias
xbias en ph1e ph2e dzp1 dzn1 dzp2 dzn2 vdda 0 bias

*------------------------------------------------------------ stages
xs1 inp inn o1p o1n vrp vrn ref_hi ref_lo dzp1 dzn1 ph1s ph1e pha1 latch1
+   ra_en1 ra_fen clr1 h1 l1 vdda vddd 0 stage
xs2 o1p o1n o2p o2n vrp vrn ref_hi ref_lo dzp2 dzn2 ph2s ph2e pha2 latch2
+   ra_en2 ra_fen clr2 h2 l2 vdda vddd 0 stage
xload o2p o2n ph1s ph1e ra_fen vdda vddd 0 stageload

.options method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
let t0 = 10n
tran 100p 960n 0 2n uic

* every node for the stress script, before any measure joins the plot
write stage1.raw

*-------------------------------------------------- settled transfer
* Input at the pins just before PHSE falls, outputs 20 ns after PHA rises.
* Each measure is cleared first, because a failed one keeps its old value.
let levels  = 16
let errors  = vector(levels)
let shifts  = vector(levels)
let halves  = vector(2 * levels)
let k = 0
while k < levels
  let t_in  = t0 + 125.0n + k * 50n
  let t_out = t0 + 147.5n + k * 50n
  unlet ip in op on rp rn dh dl
  meas tran ip find v(inp) at=$&t_in
  meas tran in find v(inn) at=$&t_in
  meas tran op find v(o1p) at=$&t_out
  meas tran on find v(o1n) at=$&t_out
  meas tran rp find v(vrp) at=$&t_out
  meas tran rn find v(vrn) at=$&t_out
  meas tran dh find v(h1) at=$&t_out
  meas tran dl find v(l1) at=$&t_out
  let d = (dh gt 0.5) + (dl gt 0.5) - 1
  let errors[$&k] = abs((op - on) - 2 * (ip - in) + d * (rp - rn)) / 2 * 1000
  let shifts[$&k] = abs((op + on) - (ip + in)) / 2 * 1000
  let other = k + levels
  let halves[$&k] = op
  let halves[$&other] = on
  let k = k + 1
end
let error_mv   = vecmax(errors)
let out_cm_mv  = vecmax(shifts)
let out_low_v  = vecmin(halves)
let out_high_v = vecmax(halves)

*-------------------------------------------------- floating output
* Largest excursion of each output and X from PHS having fallen to PHA (or, in the
* first period, CLR) rising, when the stage drives nothing.
let nodes = 4
let excursions = vector(nodes * 19)
let k = 0
while k < 19
  let t_open  = t0 + 25.9n + k * 50n
  let t_drive = t0 + 27.4n + k * 50n
  unlet hi1 lo1 hi2 lo2 hi3 lo3 hi4 lo4
  meas tran hi1 max v(o1p) from=$&t_open to=$&t_drive
  meas tran lo1 min v(o1p) from=$&t_open to=$&t_drive
  meas tran hi2 max v(o1n) from=$&t_open to=$&t_drive
  meas tran lo2 min v(o1n) from=$&t_open to=$&t_drive
  meas tran hi3 max v(xs1.xcore.xp) from=$&t_open to=$&t_drive
  meas tran lo3 min v(xs1.xcore.xp) from=$&t_open to=$&t_drive
  meas tran hi4 max v(xs1.xcore.xn) from=$&t_open to=$&t_drive
  meas tran lo4 min v(xs1.xcore.xn) from=$&t_open to=$&t_drive
  let slot = k * nodes
  let excursions[$&slot] = (hi1 - lo1) * 1000
  let slot = slot + 1
  let excursions[$&slot] = (hi2 - lo2) * 1000
  let slot = slot + 1
  let excursions[$&slot] = (hi3 - lo3) * 1000
  let slot = slot + 1
  let excursions[$&slot] = (hi4 - lo4) * 1000
  let k = k + 1
end
let float_mv = vecmax(excursions)

echo "error_mv = $&error_mv"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "out_cm_mv = $&out_cm_mv"
echo "float_mv = $&float_mv"
.endc
.end

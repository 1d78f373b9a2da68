* Orcet ringamp INV1 gain and output current
*------------------------------------------------------------------------------
* ringamp_gain.sp  INV1 gain and output current of a lone ringamp
*------------------------------------------------------------------------------
* Runs the schematic ringamp on its own, outside sign-off. The stage benches
* reach the ringamp only through stage_core, which may be the extracted core.

*---------------------------------------------------------- supplies
vdda     vdda     0 pwl(0 0 1n {vdd})
vddd     vddd     0 pwl(0 0 1n {dvdd})

*------------------------------------------------------------ phases
* The parity-1 refresh, amplify enable and step lines of the stage benches.
vph1e    ph1e_s   0 pulse(0 {dvdd} 0.84n   100p 100p 24.15n 50n)
vph2e    ph2e_s   0 pulse(0 {dvdd} 25.81n  100p 100p 24.22n 50n)
vra_en1  ra_en1_s 0 pulse(0 {dvdd} 77.52n  100p 100p 23.06n 50n)
ven      en_s     0 pwl(0 0 0.2n 0 0.3n {dvdd})
rph1e    ph1e_s   ph1e   50
rph2e    ph2e_s   ph2e   50
rra_en1  ra_en1_s ra_en1 50
ren      en_s     en     50
xbias en ph1e ph2e dzp1 dzn1 dzp2 dzn2 vdda 0 bias

*---------------------------------------------------------- INV1 gain
* Output pair and refresh off, INV1 on, X ramped slowly through the trip
* point (1 mV/ns).
vx_a1    x_a1     0 pwl(0 0 1n 0.4 10n 0.4 260n 0.65)
xa1      x_a1 out_a1 0 0 0 vdda 0 0 vdda 0 ringamp

*---------------------------------------------------- output current
* Autozeroed at 0.5 V in the refresh that ends at 75.1 ns, then X is pushed
* 100 mV either side while RA_EN1 is high, so each output device drives its
* full current into mid-rail.
vx_io    x_io     0 pwl(0 0 1n 0.5 76n 0.5 76.1n 0.6 88n 0.6 88.1n 0.4)
xio      x_io out_io dzp1 dzn1 ph1e en ra_en1 0 vdda 0 ringamp
vout_io  out_io   0 pwl(0 0 1n {vdd/2})

.options method=gear reltol=1e-4 rshunt=1e12
.save v(xa1.va) v(x_a1) i(vout_io)

.control
set num_threads=1
tran 100p 273n 0 1n uic

*------------------------------------------------------------ INV1 gain
* The gain is the slope of VA over 1 mV either side of where VA equals X.
let tcross = 0
meas tran tcross when v(xa1.va)=v(x_a1) td=20n
let tlow = tcross - 1n
let thigh = tcross + 1n
let valow = 0
let vahigh = 9
let xlow = 0
let xhigh = 1
meas tran valow find v(xa1.va) at=$&tlow
meas tran vahigh find v(xa1.va) at=$&thigh
meas tran xlow find v(x_a1) at=$&tlow
meas tran xhigh find v(x_a1) at=$&thigh
let a1 = (valow - vahigh) / (xhigh - xlow)
let xtrip = (xlow + xhigh) / 2

*------------------------------------------------------------ output current
let sink = 0
let source = 0
meas tran sink avg i(vout_io) from=80n to=87n
meas tran source avg i(vout_io) from=91n to=99n
let iout_n_ua = -sink * 1e6
let iout_p_ua = source * 1e6

echo "a1 = $&a1"
echo "trip_v = $&xtrip"
echo "iout_n_ua = $&iout_n_ua"
echo "iout_p_ua = $&iout_p_ua"
.endc
.end

* Orcet ringamp lock testbench
*------------------------------------------------------------------------------
* ringamp.sp  Ringamp lock and drift under mismatch
*------------------------------------------------------------------------------

.include spice/stage.spice

*---------------------------------------------------------- supplies
vdda     vdda 0 {vdd}
vddd     vddd 0 {dvdd}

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
* Largest and smallest steps of both signs, one a period. The even stage 6 copy
* gets its own copy, moved 10 ns in, so that it holds while that stage decides.
vinp inp_s 0 pwl(0 {vcm} 50.8n {vcm+0} 50.9n {vcm+0.3} 100.8n {vcm+0.3} 100.9n {vcm-0.3} 150.8n {vcm-0.3} 150.9n {vcm+0.005} 200.8n {vcm+0.005} 200.9n {vcm-0.005})
rinp inp_s inp 50
vinn inn_s 0 pwl(0 {vcm} 50.8n {vcm-0} 50.9n {vcm-0.3} 100.8n {vcm-0.3} 100.9n {vcm+0.3} 150.8n {vcm+0.3} 150.9n {vcm-0.005} 200.8n {vcm-0.005} 200.9n {vcm+0.005})
rinn inn_s inn 50
vin6p in6p_s 0 pwl(0 {vcm} 59.9n {vcm+0} 60n {vcm+0.3} 109.9n {vcm+0.3} 110n {vcm-0.3} 159.9n {vcm-0.3} 160n {vcm+0.005} 209.9n {vcm+0.005} 210n {vcm-0.005})
rin6p in6p_s in6p 50
vin6n in6n_s 0 pwl(0 {vcm} 59.9n {vcm-0} 60n {vcm-0.3} 109.9n {vcm-0.3} 110n {vcm+0.3} 159.9n {vcm+0.3} 160n {vcm-0.005} 209.9n {vcm-0.005} 210n {vcm+0.005})
rin6n in6n_s in6n 50

*------------------------------------------------------------ clocks
vph1e    ph1e_s 0 pulse(0 {dvdd} 1.2n 100p 100p 24n 50n)
rph1e    ph1e_s ph1e 50
vph1s    ph1s_s 0 pulse(0 {dvdd} 2.3n 100p 100p 23.3n 50n)
rph1s    ph1s_s ph1s 50
vpha1    pha1_s 0 pulse(0 {dvdd} 77.6n 100p 100p 23n 50n)
rpha1    pha1_s pha1 50
vra_en1  ra_en1_s 0 pulse(0 {dvdd} 77.6n 100p 100p 23n 50n)
rra_en1  ra_en1_s ra_en1 50
vclr1    clr1_s 0 pulse(0 {dvdd} 27.6n 100p 100p 23n 300n)
rclr1    clr1_s clr1 50
vph2e    ph2e_s 0 pulse(0 {dvdd} 26.2n 100p 100p 24n 50n)
rph2e    ph2e_s ph2e 50
vph2s    ph2s_s 0 pulse(0 {dvdd} 27.3n 100p 100p 23.3n 50n)
rph2s    ph2s_s ph2s 50
vpha2    pha2_s 0 pulse(0 {dvdd} 52.6n 100p 100p 23n 50n)
rpha2    pha2_s pha2 50
vra_en2  ra_en2_s 0 pulse(0 {dvdd} 52.6n 100p 100p 23n 50n)
rra_en2  ra_en2_s ra_en2 50
vclr2    clr2_s 0 pulse(0 {dvdd} 2.6n 100p 100p 23n 300n)
rclr2    clr2_s clr2 50
vlatch1  latch1_s 0 pulse(0 {dvdd} 25.8n 100p 100p 24.9n 50n)
rlatch1  latch1_s latch1 50
vlatch2  latch2_s 0 pulse(0 {dvdd} 0.8n 100p 100p 24.9n 50n)
rlatch2  latch2_s latch2 50
vra_fen  ra_fen_s 0 pwl(0 0 0.2n 0 0.3n {dvdd})
rra_fen  ra_fen_s ra_fen 50
ven      en_s 0 pwl(0 0 0.2n 0 0.3n {dvdd})
ren      en_s en 50

*---------------------------------------------------- dead-zone bias
xbias en ph1e ph2e dzp1 dzn1 dzp2 dzn2 vdda 0 bias

*----------------------------------------- stage 1 loaded by stage 2
xs1 inp inn o1p o1n vrp vrn ref_hi ref_lo dzp1 dzn1 ph1s ph1e pha1 latch1
+   ra_en1 ra_fen clr1 h1 l1 vdda vddd 0 stage
xs2 o1p o1n o2p o2n vrp vrn ref_hi ref_lo dzp2 dzn2 ph2s ph2e pha2 latch2
+   ra_en2 ra_fen clr2 h2 l2 vdda vddd 0 stage
xload2 o2p o2n 0 stageload

*------------------------------------------------------ stage 6 load
* An even stage driven from the input and loaded like stage 6: the flash and one
* dummy stage input, a lighter load than a full stage.
xs6 in6p in6n o6p o6n vrp vrn ref_hi ref_lo dzp2 dzn2 ph2s ph2e pha2 latch2
+   ra_en2 ra_fen clr2 h6 l6 vdda vddd 0 stage
xflash o6p o6n vrp vrn latch1 en f2 f1 f0 ref_hi6 ref_lo6 vdda 0 flash
xload6 o6p o6n 0 stageload

.options method=gear reltol=1e-4 rshunt=1e12
.save v(o1p) v(o1n) v(o2p) v(o2n) v(o6p) v(o6n)
.save v(xs1.xp) v(xs1.xn) v(xs2.xp) v(xs2.xn) v(xs6.xp) v(xs6.xn)

.control
set num_threads=1
tran 100p 300n 0 1n

*-------------------------------------------------------------- lock
* Drift is the output excursion over the last 5 ns of the 20 ns amplification.
* X is compared with its own value 0.1 ns before the refresh that preceded it ended.
meas tran mx1p1 max v(o1p) from=92.6n to=97.6n
meas tran mn1p1 min v(o1p) from=92.6n to=97.6n
meas tran xe1p1 find v(xs1.xp) at=97.6n
meas tran xz1p1 find v(xs1.xp) at=75.2n
let swing1p1 = (mx1p1 - mn1p1) * 1000
let offset1p1 = abs(xe1p1 - xz1p1) * 1000
meas tran mx1n1 max v(o1n) from=92.6n to=97.6n
meas tran mn1n1 min v(o1n) from=92.6n to=97.6n
meas tran xe1n1 find v(xs1.xn) at=97.6n
meas tran xz1n1 find v(xs1.xn) at=75.2n
let swing1n1 = (mx1n1 - mn1n1) * 1000
let offset1n1 = abs(xe1n1 - xz1n1) * 1000
meas tran mx2p1 max v(o2p) from=117.6n to=122.6n
meas tran mn2p1 min v(o2p) from=117.6n to=122.6n
meas tran xe2p1 find v(xs2.xp) at=122.6n
meas tran xz2p1 find v(xs2.xp) at=100.2n
let swing2p1 = (mx2p1 - mn2p1) * 1000
let offset2p1 = abs(xe2p1 - xz2p1) * 1000
meas tran mx2n1 max v(o2n) from=117.6n to=122.6n
meas tran mn2n1 min v(o2n) from=117.6n to=122.6n
meas tran xe2n1 find v(xs2.xn) at=122.6n
meas tran xz2n1 find v(xs2.xn) at=100.2n
let swing2n1 = (mx2n1 - mn2n1) * 1000
let offset2n1 = abs(xe2n1 - xz2n1) * 1000
meas tran mx6p1 max v(o6p) from=117.6n to=122.6n
meas tran mn6p1 min v(o6p) from=117.6n to=122.6n
meas tran xe6p1 find v(xs6.xp) at=122.6n
meas tran xz6p1 find v(xs6.xp) at=100.2n
let swing6p1 = (mx6p1 - mn6p1) * 1000
let offset6p1 = abs(xe6p1 - xz6p1) * 1000
meas tran mx6n1 max v(o6n) from=117.6n to=122.6n
meas tran mn6n1 min v(o6n) from=117.6n to=122.6n
meas tran xe6n1 find v(xs6.xn) at=122.6n
meas tran xz6n1 find v(xs6.xn) at=100.2n
let swing6n1 = (mx6n1 - mn6n1) * 1000
let offset6n1 = abs(xe6n1 - xz6n1) * 1000
meas tran mx1p2 max v(o1p) from=142.6n to=147.6n
meas tran mn1p2 min v(o1p) from=142.6n to=147.6n
meas tran xe1p2 find v(xs1.xp) at=147.6n
meas tran xz1p2 find v(xs1.xp) at=125.2n
let swing1p2 = (mx1p2 - mn1p2) * 1000
let offset1p2 = abs(xe1p2 - xz1p2) * 1000
meas tran mx1n2 max v(o1n) from=142.6n to=147.6n
meas tran mn1n2 min v(o1n) from=142.6n to=147.6n
meas tran xe1n2 find v(xs1.xn) at=147.6n
meas tran xz1n2 find v(xs1.xn) at=125.2n
let swing1n2 = (mx1n2 - mn1n2) * 1000
let offset1n2 = abs(xe1n2 - xz1n2) * 1000
meas tran mx2p2 max v(o2p) from=167.6n to=172.6n
meas tran mn2p2 min v(o2p) from=167.6n to=172.6n
meas tran xe2p2 find v(xs2.xp) at=172.6n
meas tran xz2p2 find v(xs2.xp) at=150.2n
let swing2p2 = (mx2p2 - mn2p2) * 1000
let offset2p2 = abs(xe2p2 - xz2p2) * 1000
meas tran mx2n2 max v(o2n) from=167.6n to=172.6n
meas tran mn2n2 min v(o2n) from=167.6n to=172.6n
meas tran xe2n2 find v(xs2.xn) at=172.6n
meas tran xz2n2 find v(xs2.xn) at=150.2n
let swing2n2 = (mx2n2 - mn2n2) * 1000
let offset2n2 = abs(xe2n2 - xz2n2) * 1000
meas tran mx6p2 max v(o6p) from=167.6n to=172.6n
meas tran mn6p2 min v(o6p) from=167.6n to=172.6n
meas tran xe6p2 find v(xs6.xp) at=172.6n
meas tran xz6p2 find v(xs6.xp) at=150.2n
let swing6p2 = (mx6p2 - mn6p2) * 1000
let offset6p2 = abs(xe6p2 - xz6p2) * 1000
meas tran mx6n2 max v(o6n) from=167.6n to=172.6n
meas tran mn6n2 min v(o6n) from=167.6n to=172.6n
meas tran xe6n2 find v(xs6.xn) at=172.6n
meas tran xz6n2 find v(xs6.xn) at=150.2n
let swing6n2 = (mx6n2 - mn6n2) * 1000
let offset6n2 = abs(xe6n2 - xz6n2) * 1000
meas tran mx1p3 max v(o1p) from=192.6n to=197.6n
meas tran mn1p3 min v(o1p) from=192.6n to=197.6n
meas tran xe1p3 find v(xs1.xp) at=197.6n
meas tran xz1p3 find v(xs1.xp) at=175.2n
let swing1p3 = (mx1p3 - mn1p3) * 1000
let offset1p3 = abs(xe1p3 - xz1p3) * 1000
meas tran mx1n3 max v(o1n) from=192.6n to=197.6n
meas tran mn1n3 min v(o1n) from=192.6n to=197.6n
meas tran xe1n3 find v(xs1.xn) at=197.6n
meas tran xz1n3 find v(xs1.xn) at=175.2n
let swing1n3 = (mx1n3 - mn1n3) * 1000
let offset1n3 = abs(xe1n3 - xz1n3) * 1000
meas tran mx2p3 max v(o2p) from=217.6n to=222.6n
meas tran mn2p3 min v(o2p) from=217.6n to=222.6n
meas tran xe2p3 find v(xs2.xp) at=222.6n
meas tran xz2p3 find v(xs2.xp) at=200.2n
let swing2p3 = (mx2p3 - mn2p3) * 1000
let offset2p3 = abs(xe2p3 - xz2p3) * 1000
meas tran mx2n3 max v(o2n) from=217.6n to=222.6n
meas tran mn2n3 min v(o2n) from=217.6n to=222.6n
meas tran xe2n3 find v(xs2.xn) at=222.6n
meas tran xz2n3 find v(xs2.xn) at=200.2n
let swing2n3 = (mx2n3 - mn2n3) * 1000
let offset2n3 = abs(xe2n3 - xz2n3) * 1000
meas tran mx6p3 max v(o6p) from=217.6n to=222.6n
meas tran mn6p3 min v(o6p) from=217.6n to=222.6n
meas tran xe6p3 find v(xs6.xp) at=222.6n
meas tran xz6p3 find v(xs6.xp) at=200.2n
let swing6p3 = (mx6p3 - mn6p3) * 1000
let offset6p3 = abs(xe6p3 - xz6p3) * 1000
meas tran mx6n3 max v(o6n) from=217.6n to=222.6n
meas tran mn6n3 min v(o6n) from=217.6n to=222.6n
meas tran xe6n3 find v(xs6.xn) at=222.6n
meas tran xz6n3 find v(xs6.xn) at=200.2n
let swing6n3 = (mx6n3 - mn6n3) * 1000
let offset6n3 = abs(xe6n3 - xz6n3) * 1000
meas tran mx1p4 max v(o1p) from=242.6n to=247.6n
meas tran mn1p4 min v(o1p) from=242.6n to=247.6n
meas tran xe1p4 find v(xs1.xp) at=247.6n
meas tran xz1p4 find v(xs1.xp) at=225.2n
let swing1p4 = (mx1p4 - mn1p4) * 1000
let offset1p4 = abs(xe1p4 - xz1p4) * 1000
meas tran mx1n4 max v(o1n) from=242.6n to=247.6n
meas tran mn1n4 min v(o1n) from=242.6n to=247.6n
meas tran xe1n4 find v(xs1.xn) at=247.6n
meas tran xz1n4 find v(xs1.xn) at=225.2n
let swing1n4 = (mx1n4 - mn1n4) * 1000
let offset1n4 = abs(xe1n4 - xz1n4) * 1000
meas tran mx2p4 max v(o2p) from=267.6n to=272.6n
meas tran mn2p4 min v(o2p) from=267.6n to=272.6n
meas tran xe2p4 find v(xs2.xp) at=272.6n
meas tran xz2p4 find v(xs2.xp) at=250.2n
let swing2p4 = (mx2p4 - mn2p4) * 1000
let offset2p4 = abs(xe2p4 - xz2p4) * 1000
meas tran mx2n4 max v(o2n) from=267.6n to=272.6n
meas tran mn2n4 min v(o2n) from=267.6n to=272.6n
meas tran xe2n4 find v(xs2.xn) at=272.6n
meas tran xz2n4 find v(xs2.xn) at=250.2n
let swing2n4 = (mx2n4 - mn2n4) * 1000
let offset2n4 = abs(xe2n4 - xz2n4) * 1000
meas tran mx6p4 max v(o6p) from=267.6n to=272.6n
meas tran mn6p4 min v(o6p) from=267.6n to=272.6n
meas tran xe6p4 find v(xs6.xp) at=272.6n
meas tran xz6p4 find v(xs6.xp) at=250.2n
let swing6p4 = (mx6p4 - mn6p4) * 1000
let offset6p4 = abs(xe6p4 - xz6p4) * 1000
meas tran mx6n4 max v(o6n) from=267.6n to=272.6n
meas tran mn6n4 min v(o6n) from=267.6n to=272.6n
meas tran xe6n4 find v(xs6.xn) at=272.6n
meas tran xz6n4 find v(xs6.xn) at=250.2n
let swing6n4 = (mx6n4 - mn6n4) * 1000
let offset6n4 = abs(xe6n4 - xz6n4) * 1000

* Every figure folds all its terms, so one failed measure leaves it unprinted.
* The lighter load of stage 6 counts in drift_mv as well.
let drift6_mv_0 = swing6p1
let drift6_mv_1 = (drift6_mv_0 + swing6n1 + abs(drift6_mv_0 - swing6n1)) / 2
let drift6_mv_2 = (drift6_mv_1 + swing6p2 + abs(drift6_mv_1 - swing6p2)) / 2
let drift6_mv_3 = (drift6_mv_2 + swing6n2 + abs(drift6_mv_2 - swing6n2)) / 2
let drift6_mv_4 = (drift6_mv_3 + swing6p3 + abs(drift6_mv_3 - swing6p3)) / 2
let drift6_mv_5 = (drift6_mv_4 + swing6n3 + abs(drift6_mv_4 - swing6n3)) / 2
let drift6_mv_6 = (drift6_mv_5 + swing6p4 + abs(drift6_mv_5 - swing6p4)) / 2
let drift6_mv_7 = (drift6_mv_6 + swing6n4 + abs(drift6_mv_6 - swing6n4)) / 2
let drift6_mv = drift6_mv_7
let drift_mv_0 = swing1p1
let drift_mv_1 = (drift_mv_0 + swing1n1 + abs(drift_mv_0 - swing1n1)) / 2
let drift_mv_2 = (drift_mv_1 + swing2p1 + abs(drift_mv_1 - swing2p1)) / 2
let drift_mv_3 = (drift_mv_2 + swing2n1 + abs(drift_mv_2 - swing2n1)) / 2
let drift_mv_4 = (drift_mv_3 + swing1p2 + abs(drift_mv_3 - swing1p2)) / 2
let drift_mv_5 = (drift_mv_4 + swing1n2 + abs(drift_mv_4 - swing1n2)) / 2
let drift_mv_6 = (drift_mv_5 + swing2p2 + abs(drift_mv_5 - swing2p2)) / 2
let drift_mv_7 = (drift_mv_6 + swing2n2 + abs(drift_mv_6 - swing2n2)) / 2
let drift_mv_8 = (drift_mv_7 + swing1p3 + abs(drift_mv_7 - swing1p3)) / 2
let drift_mv_9 = (drift_mv_8 + swing1n3 + abs(drift_mv_8 - swing1n3)) / 2
let drift_mv_10 = (drift_mv_9 + swing2p3 + abs(drift_mv_9 - swing2p3)) / 2
let drift_mv_11 = (drift_mv_10 + swing2n3 + abs(drift_mv_10 - swing2n3)) / 2
let drift_mv_12 = (drift_mv_11 + swing1p4 + abs(drift_mv_11 - swing1p4)) / 2
let drift_mv_13 = (drift_mv_12 + swing1n4 + abs(drift_mv_12 - swing1n4)) / 2
let drift_mv_14 = (drift_mv_13 + swing2p4 + abs(drift_mv_13 - swing2p4)) / 2
let drift_mv_15 = (drift_mv_14 + swing2n4 + abs(drift_mv_14 - swing2n4)) / 2
let drift_mv_16 = (drift_mv_15 + drift6_mv + abs(drift_mv_15 - drift6_mv)) / 2
let drift_mv = drift_mv_16
let x_error_mv_0 = offset1p1
let x_error_mv_1 = (x_error_mv_0 + offset1n1 + abs(x_error_mv_0 - offset1n1)) / 2
let x_error_mv_2 = (x_error_mv_1 + offset2p1 + abs(x_error_mv_1 - offset2p1)) / 2
let x_error_mv_3 = (x_error_mv_2 + offset2n1 + abs(x_error_mv_2 - offset2n1)) / 2
let x_error_mv_4 = (x_error_mv_3 + offset6p1 + abs(x_error_mv_3 - offset6p1)) / 2
let x_error_mv_5 = (x_error_mv_4 + offset6n1 + abs(x_error_mv_4 - offset6n1)) / 2
let x_error_mv_6 = (x_error_mv_5 + offset1p2 + abs(x_error_mv_5 - offset1p2)) / 2
let x_error_mv_7 = (x_error_mv_6 + offset1n2 + abs(x_error_mv_6 - offset1n2)) / 2
let x_error_mv_8 = (x_error_mv_7 + offset2p2 + abs(x_error_mv_7 - offset2p2)) / 2
let x_error_mv_9 = (x_error_mv_8 + offset2n2 + abs(x_error_mv_8 - offset2n2)) / 2
let x_error_mv_10 = (x_error_mv_9 + offset6p2 + abs(x_error_mv_9 - offset6p2)) / 2
let x_error_mv_11 = (x_error_mv_10 + offset6n2 + abs(x_error_mv_10 - offset6n2)) / 2
let x_error_mv_12 = (x_error_mv_11 + offset1p3 + abs(x_error_mv_11 - offset1p3)) / 2
let x_error_mv_13 = (x_error_mv_12 + offset1n3 + abs(x_error_mv_12 - offset1n3)) / 2
let x_error_mv_14 = (x_error_mv_13 + offset2p3 + abs(x_error_mv_13 - offset2p3)) / 2
let x_error_mv_15 = (x_error_mv_14 + offset2n3 + abs(x_error_mv_14 - offset2n3)) / 2
let x_error_mv_16 = (x_error_mv_15 + offset6p3 + abs(x_error_mv_15 - offset6p3)) / 2
let x_error_mv_17 = (x_error_mv_16 + offset6n3 + abs(x_error_mv_16 - offset6n3)) / 2
let x_error_mv_18 = (x_error_mv_17 + offset1p4 + abs(x_error_mv_17 - offset1p4)) / 2
let x_error_mv_19 = (x_error_mv_18 + offset1n4 + abs(x_error_mv_18 - offset1n4)) / 2
let x_error_mv_20 = (x_error_mv_19 + offset2p4 + abs(x_error_mv_19 - offset2p4)) / 2
let x_error_mv_21 = (x_error_mv_20 + offset2n4 + abs(x_error_mv_20 - offset2n4)) / 2
let x_error_mv_22 = (x_error_mv_21 + offset6p4 + abs(x_error_mv_21 - offset6p4)) / 2
let x_error_mv_23 = (x_error_mv_22 + offset6n4 + abs(x_error_mv_22 - offset6n4)) / 2
let x_error_mv = x_error_mv_23
echo "drift_mv = $&drift_mv"
echo "drift6_mv = $&drift6_mv"
echo "x_error_mv = $&x_error_mv"
.endc
.end

* sequencer.sp  Sequencer edge timing on kit transistors
* -----------------------------------------------------------------------------
.include build/netlist/sequencer.spice
.include sg13g2_stdcell.spice

.param period = 50n
.param tclk   = 10n
.param ton    = 62n
.param toff   = 362n

* ---------------------------------------------------------------- supplies and drive
* VDDD ramps from 0 V with RESET_N low and the transient starts from zero
* (uic), because the operating point of the latch loops fails at ss_cold.
vddd  vddd 0 pwl(0 0 2n {dvdd})
vclk  clk_s 0 pulse(0 {dvdd} {tclk} 100p 100p {period/2-100p} {period})
rclk  clk_s clk 50
ven   en_s 0 pwl(0 0 {ton} 0 {ton+100p} {dvdd} {toff} {dvdd} {toff+100p} 0)
ren   en_s enable 50
vrst  rst_s 0 pwl(0 0 4n 0 4.1n {dvdd})
rrst  rst_s reset_n 50

* ---------------------------------------------------------------- device
xdut clk enable reset_n ph1 ph2 ph1e ph2e ph1s ph2s latch1 latch2
+    ra_en1 ra_en2 clr1 clr2 ra_fen bias_en vddd 0 sequencer

* ---------------------------------------------------------------- converter load
* Estimates of gate and wire load per output: three stages (or twelve
* ringamps, or nine comparators) of the parity plus about 20 fF of routing.
cph1   ph1    0 60f
cph2   ph2    0 60f
cph1e  ph1e   0 60f
cph2e  ph2e   0 60f
cph1s  ph1s   0 60f
cph2s  ph2s   0 60f
clat1  latch1 0 100f
clat2  latch2 0 80f
cren1  ra_en1 0 40f
cren2  ra_en2 0 40f
cclr1  clr1   0 40f
cclr2  clr2   0 40f
cfen   ra_fen 0 60f
cbias  bias_en 0 10f

.options method=gear reltol=1e-4
.save v(vddd) v(clk) v(enable) v(ph1) v(ph2) v(ph1e) v(ph2e) v(ph1s) v(ph2s) v(latch1) v(latch2)
+     v(ra_en1) v(ra_en2) v(clr1) v(clr2) v(ra_fen) v(bias_en) i(vddd)

.control
set num_threads=1
tran 20p 480n 0 200p uic

meas tran vsup avg v(vddd) from=5n to=9n
let vh    = vsup / 2
let tp    = 50n
let t1    = 110n
let fails = 0

* ---------------------------------------------------------------- steady periods
* Periods that start at clocks 3 to 6 (t1 + 2 tp to t1 + 5 tp), clear of the
* clear slots of clock 1 and 2. Clock 7 is the power-down edge.
let gapv   = vector(8)
let earlyv = vector(8)
let saftv  = vector(8)
let ampv   = vector(8)
let winv   = vector(8)
let laev   = vector(8)
let holdv  = vector(8)
let n = 2
while n <= 5
  let tr = t1 + n * tp
  let tf = tr + tp / 2
  let tn = tr + tp
  let w0 = tr - 5n
  let w1 = tr + 15n
  let w2 = tf - 5n
  let w3 = tn - 5n

  let m = -1
  meas tran m when v(ph2)=$&vh fall=1 td=$&w0
  let ph2_fall = m
  let m = -1
  meas tran m when v(ph2e)=$&vh fall=1 td=$&w0
  let ph2e_fall = m
  let m = -1
  meas tran m when v(latch2)=$&vh rise=1 td=$&w0
  let lat2_rise = m
  let m = -1
  meas tran m when v(latch1)=$&vh fall=1 td=$&w0
  let lat1_fall = m
  let m = -1
  meas tran m when v(ph1e)=$&vh rise=1 td=$&w0
  let ph1e_rise = m
  let m = -1
  meas tran m when v(ph1s)=$&vh rise=1 td=$&w0
  let ph1s_rise = m
  let m = -1
  meas tran m when v(ph1)=$&vh rise=1 td=$&w0
  let ph1_rise = m
  let m = -1
  meas tran m when v(ph1)=$&vh fall=1 td=$&w1
  let ph1_fall = m
  let m = -1
  meas tran m when v(ph1e)=$&vh fall=1 td=$&w1
  let ph1e_fall = m
  let m = -1
  meas tran m when v(latch1)=$&vh rise=1 td=$&w2
  let lat1_rise = m
  let m = -1
  meas tran m when v(latch2)=$&vh fall=1 td=$&w2
  let lat2_fall = m
  let m = -1
  meas tran m when v(ph2e)=$&vh rise=1 td=$&w2
  let ph2e_rise = m
  let m = -1
  meas tran m when v(ph2s)=$&vh rise=1 td=$&w2
  let ph2s_rise = m
  let m = -1
  meas tran m when v(ph2)=$&vh rise=1 td=$&w2
  let ph2_rise = m
  let m = -1
  meas tran m when v(ph2e)=$&vh fall=1 td=$&w3
  let ph2e_next = m
  let m = -1
  meas tran m when v(ph1e)=$&vh fall=1 td=$&w1
  let ph1e_next = m

  let edges = vector(16)
  let edges[0] = ph2_fall
  let edges[1] = ph2e_fall
  let edges[2] = lat2_rise
  let edges[3] = lat1_fall
  let edges[4] = ph1e_rise
  let edges[5] = ph1s_rise
  let edges[6] = ph1_rise
  let edges[7] = ph1_fall
  let edges[8] = ph1e_fall
  let edges[9] = lat1_rise
  let edges[10] = lat2_fall
  let edges[11] = ph2e_rise
  let edges[12] = ph2s_rise
  let edges[13] = ph2_rise
  let edges[14] = ph2e_next
  let edges[15] = ph1e_next
  if vecmin(edges) lt 0
    let fails = fails + 1
  end

  let i = 2 * (n - 2)
  let j = i + 1
  let gapv[i]   = ph1_rise - ph2_fall
  let gapv[j]   = ph2_rise - ph1_fall
  let earlyv[i] = ph2_fall - ph2e_fall
  let earlyv[j] = ph1_fall - ph1e_fall
  let saftv[i]  = ph1s_rise - lat2_rise
  let saftv[j]  = ph2s_rise - lat1_rise
  let ampv[i]   = ph1_rise - lat2_rise
  let ampv[j]   = ph2_rise - lat1_rise
  let winv[i]   = ph1e_next - ph1_rise
  let winv[j]   = ph2e_next - ph2_rise
  let laev[i]   = lat2_rise - ph2e_fall
  let laev[j]   = lat1_rise - ph1e_fall
  let holdv[i]  = lat1_fall - ph2_fall
  let holdv[j]  = lat2_fall - ph1_fall
  let n = n + 1
end

* ---------------------------------------------------------------- switch and reset after RA_EN
* Clocks 1 to 6, both phases. A stage output floats until RA_EN (or CLR in
* the clear slot of clock 1) rises, so the next parity's PHxS rising and
* LATCHx falling are timed from that edge. LATCH1 has not risen before the
* first phase 1, and ENABLE falls 2 ns into clock 6.
let switchv = vector(12)
let resetv  = vector(12)
let n = 0
while n <= 5
  let k = 2 * n
  foreach phase 1 2
    if $phase eq 1
      let ts = t1 + n * tp
      set drive_node = ra_en2
      set clear_node = clr2
      set switch_node = ph1s
      set latch_node = latch1
    else
      let ts = t1 + n * tp + tp / 2
      set drive_node = ra_en1
      set clear_node = clr1
      set switch_node = ph2s
      set latch_node = latch2
    end
    let w0 = ts - 1n
    let wend = ts + 20n

    let m = -1
    meas tran m when v($drive_node)=$&vh rise=1 td=$&w0
    if m lt 0 or m gt wend
      let m = -1
      meas tran m when v($clear_node)=$&vh rise=1 td=$&w0
    end
    let drive_rise = m
    let m = -1
    meas tran m when v($switch_node)=$&vh rise=1 td=$&w0
    let switch_rise = m
    let m = -1
    meas tran m when v($latch_node)=$&vh fall=1 td=$&w0
    let reset_fall = m

    if drive_rise lt 0 or drive_rise gt wend or switch_rise lt 0 or switch_rise gt wend
      let fails = fails + 1
    end
    let switchv[k] = switch_rise - drive_rise
    let resetv[k] = 1u
    if reset_fall gt 0 and reset_fall lt wend
      let resetv[k] = reset_fall - drive_rise
    else
      if k gt 0
        let fails = fails + 1
      end
    end
    let k = k + 1
  end
  let n = n + 1
end

* ---------------------------------------------------------------- comparator clock after input switch
* Clocks 1 to 6, both phases. A StrongARM fired while its own input switch
* is still closed kicks the stage input, so LATCHx rises only after PHxS has
* fallen. PHxS in turn falls after PHxE. No PH2S pulse comes before the
* first LATCH2 in clock 1.
let latchv = vector(11)
let openv  = vector(11)
let k = 0
let n = 0
while n <= 5
  foreach phase 1 2
    if $phase eq 1
      let ts = t1 + n * tp
      set sample_node = ph2e
      set switch_node = ph2s
      set latch_node = latch2
    else
      let ts = t1 + n * tp + tp / 2
      set sample_node = ph1e
      set switch_node = ph1s
      set latch_node = latch1
    end
    if n gt 0 or $phase eq 2
      let w0 = ts - 1n
      let wend = ts + 5n

      let m = -1
      meas tran m when v($sample_node)=$&vh fall=1 td=$&w0
      let sample_fall = m
      let m = -1
      meas tran m when v($switch_node)=$&vh fall=1 td=$&w0
      let switch_fall = m
      let m = -1
      meas tran m when v($latch_node)=$&vh rise=1 td=$&w0
      let latch_rise = m

      if sample_fall lt 0 or sample_fall gt wend
        let fails = fails + 1
      end
      if switch_fall lt 0 or switch_fall gt wend or latch_rise lt 0 or latch_rise gt wend
        let fails = fails + 1
      end
      let latchv[k] = latch_rise - switch_fall
      let openv[k]  = switch_fall - sample_fall
      let k = k + 1
    end
  end
  let n = n + 1
end

* ---------------------------------------------------------------- enable and clear
* Clock 1: CLR2 replaces PH1 in phase 1 and CLR1 replaces PH2 in phase 2.
let c1a = t1 + 1n
let c1b = t1 + 24n
let c2a = t1 + 26n
let c2b = t1 + 49n
meas tran clr2_first max v(clr2) from=$&c1a to=$&c1b
meas tran ph1_first  max v(ph1)  from=$&c1a to=$&c1b
meas tran clr1_first max v(clr1) from=$&c2a to=$&c2b
meas tran ph2_first  max v(ph2)  from=$&c2a to=$&c2b
let c3a = t1 + tp + 5n
let c3b = t1 + 4 * tp
meas tran clr2_later max v(clr2) from=$&c3a to=$&c3b
meas tran clr1_later max v(clr1) from=$&c3a to=$&c3b
let clr_ok = (clr2_first gt vh) * (clr1_first gt vh) * (ph1_first lt 0.1 * vh) * (ph2_first lt 0.1 * vh)
let clr_ok = clr_ok * (clr2_later lt 0.1 * vh) * (clr1_later lt 0.1 * vh)

* ---------------------------------------------------------------- power-down
* Before clock 1, and from 2 ns after BIAS_EN falls at the end, every phase,
* latch and enable output stays low. BIAS_EN alone follows ENABLE up.
let pd_end = t1 - 1n
let bias_rise = -1
meas tran bias_rise when v(bias_en)=$&vh rise=1
let ton_v = 62n
let bias_lead_ns = (bias_rise - ton_v) * 1e9
let stop_edge = -1
meas tran stop_edge when v(ph2)=$&vh fall=1 td=410n
let bias_fall = -1
meas tran bias_fall when v(bias_en)=$&vh fall=1 td=410n
let bias_after_stop_ns = (bias_fall - stop_edge) * 1e9
let pd_start = bias_fall + 2n
let outs = vector(26)
let k = 0
foreach node ph1 ph2 ph1e ph2e ph1s ph2s latch1 latch2 ra_en1 ra_en2 clr1 clr2 ra_fen
  meas tran pdx max v($node) from=5n to=$&pd_end
  let outs[k] = pdx
  meas tran pdy max v($node) from=$&pd_start to=478n
  let outs[k+1] = pdy
  let k = k + 2
end
let pd_max_mv = vecmax(outs) * 1e3
if stop_edge lt 0
  let fails = fails + 1
end
if bias_rise lt 0
  let fails = fails + 1
end
if bias_fall lt 0
  let fails = fails + 1
end

* ---------------------------------------------------------------- supply
let sup_a = t1 + tp
let sup_b = t1 + 5 * tp
meas tran idd avg i(vddd) from=$&sup_a to=$&sup_b
let power_uw = -idd * vsup * 1e6

* ---------------------------------------------------------------- figures
let gap_min_ns             = vecmin(gapv) * 1e9
let gap_max_ns             = vecmax(gapv) * 1e9
let early_min_ns           = vecmin(earlyv) * 1e9
let early_max_ns           = vecmax(earlyv) * 1e9
let s_after_latch_min_ns   = vecmin(saftv) * 1e9
let amp_after_latch_min_ns = vecmin(ampv) * 1e9
let window_min_ns          = vecmin(winv) * 1e9
let latch_after_e_min_ns   = vecmin(laev) * 1e9
let latch_hold_min_ns      = vecmin(holdv) * 1e9
let s_after_ra_en_min_ns   = vecmin(switchv) * 1e9
let reset_after_ra_en_min_ns = vecmin(resetv) * 1e9
let latch_after_s_min_ns   = vecmin(latchv) * 1e9
let s_after_e_min_ns       = vecmin(openv) * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "early_max_ns = $&early_max_ns"
echo "s_after_latch_min_ns = $&s_after_latch_min_ns"
echo "amp_after_latch_min_ns = $&amp_after_latch_min_ns"
echo "window_min_ns = $&window_min_ns"
echo "latch_after_e_min_ns = $&latch_after_e_min_ns"
echo "latch_hold_min_ns = $&latch_hold_min_ns"
echo "s_after_ra_en_min_ns = $&s_after_ra_en_min_ns"
echo "reset_after_ra_en_min_ns = $&reset_after_ra_en_min_ns"
echo "latch_after_s_min_ns = $&latch_after_s_min_ns"
echo "s_after_e_min_ns = $&s_after_e_min_ns"
echo "clr_ok = $&clr_ok"
echo "pd_max_mv = $&pd_max_mv"
echo "bias_lead_ns = $&bias_lead_ns"
echo "bias_after_stop_ns = $&bias_after_stop_ns"
echo "power_uw = $&power_uw"
echo "measure_failures = $&fails"
.endc
.end

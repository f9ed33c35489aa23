* bias: constant-gm start-up from all nodes grounded and from the sleep state, with the real loads
.include bench/include/hzw_tank.spice

Vdd vdda 0 {vdd}
Vbias vdda_bias 0 {vdd}

* One run covers both starting states. It begins with every node grounded (uic) and BIAS_EN
* rising at once; BIAS_EN then falls at 3 us, and the 10 us of sleep that follow bring the
* circuit to the sleep state by a transient before the second rise at 13 us.
* TANK alone starts at VDDA: it hangs from the supply through the inductor, and grounding it
* would ring the tank and kick the detector's gate into NB_DET through its coupling capacitor.
Ven en_src 0 pwl(0 0 1n 0 3n {vdd} 3.001u {vdd} 3.003u 0 13.001u 0 13.003u {vdd})
Ren en_src en 1k

.ic v(tank)={vdd}

Xbias vdda_bias 0 en nb_rf nb_cas nb_det nb_cmp hzw_bias

* loads on the bias lines
Rrf rfin 0 50
Xrf vdda 0 rfin tank nb_rf nb_cas en hzw_rf
Xtank vdda tank hzw_tank
Xcore vdda 0 tank nb_det nb_cmp en en en 0 vdda 0 out det aout ref hzw_core
XLD out 0 0 vdda vdda load_y sky130_fd_sc_hd__buf_2

* loop check: once the second start has settled, 1 uA is drawn from NB_DET in a 10 ns step, and
* the replica's loop (diode through RG and Cc) must settle without ringing
Istep nb_det 0 pulse(0 1u 17u 10n 10n 1 1)

.save v(en) i(vbias) v(nb_rf) v(nb_cas) v(nb_det) v(nb_cmp) @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
.control
tran 0.5n 19u 0 2n uic
let unit = abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])
let high = v(en) gt (vecmax(v(en))/2)

* window 1: grounded start; window 2: start from sleep
let w1 = time lt 3e-6
let w2 = (time gt 12e-6)*(time lt 16.5e-6)
let t50_grounded = vecmin(time + 1 - high*w1)
let t50_sleep = vecmin(time + 1 - high*w2)
let end1 = (time gt 2.9e-6)*w1
let end2 = (time gt 15.9e-6)*(time lt 16.5e-6)
let on1 = (time ge t50_grounded)*w1
let on2 = (time ge t50_sleep)*w2

* unit current: last time outside 0.1% of its final value
let final1 = mean(unit*end1)/mean(end1)
let final2 = mean(unit*end2)/mean(end2)
let out1 = abs(unit - final1) gt (1e-3*final1)
let out2 = abs(unit - final2) gt (1e-3*final2)
let start_grounded_us = 1e6*(vecmax(time*out1*on1) - t50_grounded)
let start_sleep_us = 1e6*(vecmax(time*out2*on2) - t50_sleep)

* a core that never starts settles on its leakage, so it is given the whole window
if final1 < 1e-6
  let start_grounded_us = 1e6*(3e-6 - t50_grounded)
end
if final2 < 1e-6
  let start_sleep_us = 1e6*(16e-6 - t50_sleep)
end
let start_us = start_grounded_us
if start_sleep_us > start_us
  let start_us = start_sleep_us
end
echo "start_grounded_us = $&start_grounded_us"
echo "start_sleep_us = $&start_sleep_us"
echo "start_us = $&start_us"

* overshoot above the final value, current and every NB line, both windows
let overshoot_pct = 0
foreach line unit v(nb_rf) v(nb_cas) v(nb_det) v(nb_cmp)
  let wave = $line
  let f1 = mean(wave*end1)/mean(end1)
  let f2 = mean(wave*end2)/mean(end2)
  let o1 = 100*(vecmax(wave*on1) - f1)/f1
  let o2 = 100*(vecmax(wave*on2) - f2)/f2
  if o1 > overshoot_pct
    let overshoot_pct = o1
  end
  if o2 > overshoot_pct
    let overshoot_pct = o2
  end
end
echo "overshoot_pct = $&overshoot_pct"

* settled levels and currents
let i_unit_ua = 1e6*final2
let nb_rf_v = mean(v(nb_rf)*end2)/mean(end2)
let nb_cas_v = mean(v(nb_cas)*end2)/mean(end2)
let nb_det_v = mean(v(nb_det)*end2)/mean(end2)
let nb_cmp_v = mean(v(nb_cmp)*end2)/mean(end2)
let charge = integ(i(vbias)*end2)
let ibias_ua = -1e6*charge[length(charge) - 1]/0.6e-6
let charge = integ(i(vbias)*(time gt 12e-6)*(time lt 13e-6))
let isleep_bias_na = -1e9*charge[length(charge) - 1]/1e-6
echo "i_unit_ua = $&i_unit_ua"
echo "nb_rf_v = $&nb_rf_v"
echo "nb_cas_v = $&nb_cas_v"
echo "nb_det_v = $&nb_det_v"
echo "nb_cmp_v = $&nb_cmp_v"
echo "ibias_ua = $&ibias_ua"
echo "isleep_bias_na = $&isleep_bias_na"

* NB_DET's step: the peak excursion against the settled one
let before = (time gt 16.5e-6)*(time lt 17e-6)
let after = time gt 18.5e-6
let during = time gt 17e-6
let det0 = mean(v(nb_det)*before)/mean(before)
let det1 = mean(v(nb_det)*after)/mean(after)
let peak = vecmin(v(nb_det) + 10*(1 - during))
let det_step_mv = 1000*(det0 - det1)
let det_loop_overshoot_pct = 100*((det0 - peak) - (det0 - det1))/(det0 - det1)
echo "det_step_mv = $&det_step_mv"
echo "det_loop_overshoot_pct = $&det_loop_overshoot_pct"
.endc

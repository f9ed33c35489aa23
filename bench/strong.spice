strong: a -10 dBm burst from a close neighbour, one pulse and the RF stage's device voltages
.param pin_dbm = -10

.include spice/hzw_top.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}

* wake window through 1 kohm
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx bias_en 1k
VZERO zx 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx autozero 1k
VREL rx 0 pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx release 1k

* burst from 50 ohm, 1.5 to 2.0 us at the envelope's 50% points, 100 ns edges (10-90%)
VENV env 0 pwl(0 0 1.4375u 0 1.5625u 1 1.9375u 1 2.0625u 0)
VCAR carrier 0 sin(0 {2*sqrt(0.1*pow(10, pin_dbm/10))} 1.9g)
BRF rfx 0 V = v(env)*v(carrier)
RSRC rfx rfin 50

XTOP vdda 0 rfin tank bias_en zero autozero release vdda 0 out hzw_top
XTANK vdda tank hzw_tank
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

.save v(vdda) v(env) v(out) v(tank) v(xtop.det) v(xtop.aout) v(xtop.nb_cas) v(bias_en) v(xtop.xrf.g) v(xtop.xrf.d1) v(xtop.xrf.s1)

* At the default trtol of 7 the carrier gets 8 steps a cycle, and trapezoidal integration then
* detunes the Q 8 tank: TANK's peak came out 0.15 V high at ff_hot. trtol = 2 gives about 17 steps
* a cycle. Against trtol = 1 and 2 us bursts the delays agree within 5 ns at tt and ss_cold, and
* against bursts of 1 us the 0.5 us burst moves them by under 0.5 ns at tt and ss_cold. The
* stress figure is an RF peak sampled 17 to 21 times a cycle and moves with the step by up to
* 20 mV (3 mV at tt); at ff_hot the footer's VGS, the supply, sets it.
.option trtol=2 klu
.tran 10p 3.1u 0 10n
.control
run
let vhalf = v(vdda)[0]/2

* OUT's rises, glitches included
let high = v(out) gt vhalf
let steps = length(high)
let rises = high[1,steps - 1]*(1 - high[0,steps - 2])
let pulses = mean(rises)*(steps - 1)
echo "pulses = $&pulses"

* delays from the envelope's 50% points
meas tran t_start when v(env)=0.5 rise=1
meas tran t_end when v(env)=0.5 fall=1
meas tran t_rise when v(out)=vhalf rise=1
meas tran t_fall when v(out)=vhalf fall=last
let rise_us = (t_rise - t_start)*1e6
let fall_us = (t_fall - t_end)*1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"

* the gain stage after the burst: from DET's return to within 4 mV of its idle level (the lowest
* falling trip point, 18 mV, over a gain of 4.5) until AOUT is back within 18 mV of its own
meas tran det_idle avg v(xtop.det) from=1.3u to=1.4u
meas tran aout_idle avg v(xtop.aout) from=1.3u to=1.4u
meas tran aout_top max v(xtop.aout) from=1.5u to=2.0u
let det_back = det_idle - 0.004
let aout_back = aout_idle + 0.018
meas tran t_det_back when v(xtop.det)=det_back rise=last
meas tran t_aout_back when v(xtop.aout)=aout_back fall=last
let aout_return_us = (t_aout_back - t_det_back)*1e6
let det_return_us = (t_det_back - t_end)*1e6
let aout_limit_mv = (aout_top - aout_idle)*1000
echo "aout_return_us = $&aout_return_us"
echo "det_return_us = $&det_return_us"
echo "aout_limit_mv = $&aout_limit_mv"

* terminal voltages: M1 (D1 G S1), M2 (TANK NB_CAS D1), footer MF (S1 BIAS_EN VSS)
let m1_vds = v(xtop.xrf.d1) - v(xtop.xrf.s1)
let m1_vgs = v(xtop.xrf.g) - v(xtop.xrf.s1)
let m1_vdg = v(xtop.xrf.d1) - v(xtop.xrf.g)
let m2_vds = v(tank) - v(xtop.xrf.d1)
let m2_vgs = v(xtop.nb_cas) - v(xtop.xrf.d1)
let m2_vdg = v(tank) - v(xtop.nb_cas)
let mf_vds = v(xtop.xrf.s1)
let mf_vgs = v(bias_en) - v(xtop.xrf.s1)
let mf_vdg = v(xtop.xrf.s1) - v(bias_en)

* largest over the run, and over the burst and the microsecond after it
let burst = (time ge t_start - 0.1e-6)*(time le t_end + 1e-6)
let stress = vector(9)
let burst_stress = vector(9)
let index = 0
foreach name m1_vds m1_vgs m1_vdg m2_vds m2_vgs m2_vdg mf_vds mf_vgs mf_vdg
  let {$name}_max = vecmax(abs({$name}))
  let stress[index] = {$name}_max
  let burst_stress[index] = vecmax(abs({$name})*burst)
  print {$name}_max
  let index = index + 1
end
let rf_vmax = vecmax(stress)
let rf_burst_vmax = vecmax(burst_stress)
let tank_max_v = vecmax(v(tank))
print rf_vmax rf_burst_vmax tank_max_v
.endc
.end

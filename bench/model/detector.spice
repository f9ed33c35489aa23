model detector: RF stage and detector over three input levels, and the switch's injection
* Levels of -36, -30 and -24 dBm follow each other for 0.35 us each, with 100 ns envelope edges;
* each is read over its last 90 ns, after DET has settled for five of its time constants or more. ZERO falls at 0.1 us, and REF - DET before and after it gives
* the injection. The step is held to 50 ps, because 10 ns steps can sample the 1.9 GHz carrier at
* its zeros and miss a burst that starts from nothing.
* BIAS_EN and ZERO are high from the start and AUTOZERO low, so the run starts from the settled
* operating point, where the gain stage's gate sits at its reset level, and needs no wake, which at
* 50 ps steps took 45% of the run. DET is read before ZERO falls as well, and the model bench stops
* if it has moved: a start from a wrong operating point shows there.
.include header.spice
.include cells.spice
.include bench/include/hzw_tank.spice
.param emf1 = {2*sqrt(0.1*pow(10, -36/10))}
.param emf2 = {2*sqrt(0.1*pow(10, -30/10))}
.param emf3 = {2*sqrt(0.1*pow(10, -24/10))}

VDDA vdda 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k
VZERO zx 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
RZERO zx zero 1k
VREL rx 0 0
RREL rx rel 1k

* staircase of the burst's envelope, from 50 ohm
VENV env 0 pwl(0 0 0.2875u 0 0.4125u {emf1} 0.6375u {emf1} 0.7625u {emf2} 0.9875u {emf2} 1.1125u {emf3} 1.35u {emf3})
VCAR carrier 0 sin(0 1 1.9g)
BRF rfx 0 V = v(env)*v(carrier)
RSRC rfx rfin 50

XBIAS vdda 0 en nb_rf nb_cas nb_det nb_cmp hzw_bias
XRF vdda 0 rfin tank nb_rf nb_cas en hzw_rf
XTANK vdda tank hzw_tank
XCORE vdda 0 tank nb_det nb_cmp en zero 0 rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

* wire loads as in hzw_top
CW_TANK tank 0 20f
CW_RFIN rfin 0 10f
CW_NB_RF nb_rf 0 10f
CW_NB_CAS nb_cas 0 10f
CW_NB_DET nb_det 0 20f
CW_NB_CMP nb_cmp 0 15f
CW_EN en 0 30f
CW_ZERO zero 0 10f
CW_REL rel 0 10f
CW_OUT out 0 10f

.save v(xrf.g) v(tank) v(det) v(aout) v(ref) v(env)
.option klu
.tran 1n 1.35u 0 50p
.control
run
let refaout = v(ref) - v(aout)
meas tran refaout_before avg refaout from=0u to=0.09u
meas tran refaout_after avg refaout from=0.19u to=0.28u
meas tran det_start avg v(det) from=0u to=0.09u
meas tran det_idle avg v(det) from=0.19u to=0.28u
meas tran aout_idle avg v(aout) from=0.19u to=0.28u
let inj_mv = 1000*(refaout_after - refaout_before)
echo "det_idle_v = $&det_idle"
echo "det_start_v = $&det_start"
echo "injection_mv = $&inj_mv"
echo "aout_idle_v = $&aout_idle"

* amplitudes at M1's gate and TANK, DET's mean, at the end of each level
foreach level 1 2 3
  let stop = 0.2875u + $level*0.35u - 2.5n
  let start = stop - 90n
  meas tran gate_hi max v(xrf.g) from=$&start to=$&stop
  meas tran gate_lo min v(xrf.g) from=$&start to=$&stop
  meas tran tank_hi max v(tank) from=$&start to=$&stop
  meas tran tank_lo min v(tank) from=$&start to=$&stop
  meas tran det_mean avg v(det) from=$&start to=$&stop
  let early = start - 90n
  meas tran det_early avg v(det) from=$&early to=$&start
  meas tran emf_level avg v(env) from=$&start to=$&stop
  let gate_amp = (gate_hi - gate_lo)/2
  let tank_amp = (tank_hi - tank_lo)/2
  let det_drop = det_idle - det_mean
  let det_creep = det_early - det_mean
  echo "emf_v_$level = $&emf_level"
  echo "gate_v_$level = $&gate_amp"
  echo "tank_v_$level = $&tank_amp"
  echo "drop_v_$level = $&det_drop"
  echo "creep_v_$level = $&det_creep"
end
.endc
.end

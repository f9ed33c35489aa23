model burst: the transistors' detection delay, a -30 dBm burst of 0.5 us after one wake
* The burst's envelope starts at 1.5 us and ends at 2.0 us, at its 50% points, with 100 ns edges,
* as in tools/model_bench.py.
* The step is held to 200 ps, 2.6 samples a carrier cycle, so the burst is seen from its first
* cycle and the error control takes over. A 1 ns step missed its start and read the rise 45 ns
* late. Against 50 ps steps, 200 ps with trtol = 2 moves the rise and fall by under 0.5 ns and
* saves a quarter of the run.
.include header.spice
.include cells.spice
.include bench/include/hzw_tank.spice
.param pin_dbm = -30
.param emf = {2*sqrt(0.1*pow(10, pin_dbm/10))}

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx rel 1k

VENV env 0 pwl(0 0 1.4375u 0 1.5625u {emf} 1.9375u {emf} 2.0625u 0)
VCAR carrier 0 sin(0 1 1.9g)
BRF rfx 0 V = v(env)*v(carrier)
RSRC rfx rfin 50

XBIAS vdda 0 en nb_rf nb_cas nb_det nb_cmp hzw_bias
XRF vdda 0 rfin tank nb_rf nb_cas en hzw_rf
XTANK vdda tank hzw_tank
XCORE vdda 0 tank nb_det nb_cmp en zero az rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

CW_TANK tank 0 20f
CW_RFIN rfin 0 10f
CW_NB_RF nb_rf 0 10f
CW_NB_CAS nb_cas 0 10f
CW_NB_DET nb_det 0 20f
CW_NB_CMP nb_cmp 0 15f
CW_EN en 0 30f
CW_ZERO zero 0 10f
CW_AZ az 0 10f
CW_REL rel 0 10f
CW_OUT out 0 10f

.save v(out) v(det) v(ref) v(vdda)
.option klu trtol=2
.tran 1n 3.2u 0 200p
.control
run
let vhalf = v(vdda)[0]/2
meas tran t_rise when v(out) = vhalf rise=1
meas tran t_fall when v(out) = vhalf fall=1
meas tran det_before avg v(det) from=1.3u to=1.4u
meas tran det_during avg v(det) from=1.8u to=1.9u
let transistor_rise_us = 1e6*t_rise - 1.5
let transistor_fall_us = 1e6*t_fall - 2.0
let transistor_drop_mv = 1000*(det_before - det_during)
echo "transistor_delay_us = $&transistor_rise_us"
echo "transistor_fall_us = $&transistor_fall_us"
echo "transistor_drop_mv = $&transistor_drop_mv"
.endc
.end

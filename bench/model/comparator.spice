model comparator: trip points at the default code, and the response to a burst-sized step
* As in the trip bench, DET comes from the real detector and is pulled through 270 kohm of poly, and
* the gain stage takes it to AOUT: (AOUT - REF) rises to about +65 mV and falls back at about
* 1.1 mV/us, then DET steps by about 140 mV with 100 ns edges for 4 us, which drives AOUT to its
* limit. The step's waveform and OUT are written for the model's fit.
.include header.spice
.include cells.spice

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx rel 1k

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en zero az rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1
CW_OUT out 0 10f

VRAMP rampx 0 pwl(0 0.70 2u 0.70 62u 0.50 122u 0.70 125u 0.70 125.1u -1.30 129.1u -1.30 129.2u 0.70 134u 0.70)
XRAMP rampx det 0 sky130_fd_pr__res_high_po W=1 L=830

.save v(ref) v(aout) v(out) v(vdda)
.tran 20n 134u 0 20n
.control
run
let vhalf = v(vdda)[0]/2
let aoutref = v(aout) - v(ref)
meas tran vr find aoutref when v(out)=vhalf rise=1
meas tran vf find aoutref when v(out)=vhalf fall=1
meas tran step_top avg aoutref from=128.5u to=129u
let vr_mv = 1000*vr
let vf_mv = 1000*vf
let step_mv = 1000*step_top
echo "vr_mv = $&vr_mv"
echo "vf_mv = $&vf_mv"
echo "step_mv = $&step_mv"

* the step's crossings of the trip points, and OUT's
meas tran t_in_rise when aoutref = vr rise=1 from=124u
meas tran t_out_rise when v(out) = vhalf rise=1 from=124u
meas tran t_in_fall when aoutref = vf fall=1 from=129u
meas tran t_out_fall when v(out) = vhalf fall=1 from=129u
let rise_ns = 1e9*(t_out_rise - t_in_rise)
let fall_ns = 1e9*(t_out_fall - t_in_fall)
echo "cmp_rise_ns = $&rise_ns"
echo "cmp_fall_ns = $&fall_ns"

set wr_singlescale
linearize aoutref
wrdata comparator_step.txt aoutref
.endc
.end

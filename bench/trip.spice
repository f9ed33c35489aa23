trip: comparator trip points at the gain stage's output, through the sampled reference
* DET comes from the real detector and the ramp enters it through a 270 kohm poly resistor, so it
* reaches the comparator through the gain stage: DET's 20 kohm and the stage's gain of about 5 make
* 3.3 mV/us at the source about 1.1 mV/us at AOUT. The zero phase samples the ramp's static pull,
* so (AOUT - REF) starts from the injection offset. The run stops once the ramp down has passed VF.
.param hys = 1
.param h0 = {vdd*(hys - 2*floor(hys/2))}
.param h1 = {vdd*floor(hys/2)}

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx rel 1k
VH0 h0 0 {h0}
VH1 h1 0 {h1}

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en zero az rel h0 h1 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

* ramp of (AOUT - REF): up to about +65 mV, then down
VRAMP rampx 0 pwl(0 0.70 2u 0.70 62u 0.50 182u 0.90)
XRAMP rampx det 0 sky130_fd_pr__res_high_po W=1 L=830

.save v(ref) v(det) v(aout) v(out) v(vdda)
* A 100 ns step moves the ramp by 0.1 mV; against 20 ns steps the trip points agree within
* 0.15 mV at a third of the CPU time.
.tran 20n 120u 0 100n
.control
run
let vhalf = v(vdda)[0]/2
let diff = v(aout) - v(ref)
meas tran det_v avg v(det) from=1.3u to=1.9u
meas tran aout_v avg v(aout) from=1.3u to=1.9u
meas tran vr find diff when v(out)=vhalf rise=1
meas tran vf find diff when v(out)=vhalf fall=1
meas tran span_max max diff from=2u to=120u
meas tran span_min min diff from=2u to=120u
let vr_mv = vr*1000
let vf_mv = vf*1000
let window_mv = vr_mv - vf_mv
let span_max_mv = span_max*1000
let span_min_mv = span_min*1000
echo "vr_mv = $&vr_mv"
echo "vf_mv = $&vf_mv"
echo "window_mv = $&window_mv"
echo "ramp_max_mv = $&span_max_mv"
echo "ramp_min_mv = $&span_min_mv"
.endc
.end

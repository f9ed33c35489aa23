droop: the held reference over 200 us, idle and with DET at its burst level
* First 200 us of idle hold give the held error at the comparator's input: REF's own droop and the
* gain stage's gate droop times its gain. Then DET is pulled 140 mV down through 108 kohm of poly,
* which drives AOUT to its limit, and REF is held there for 200 us more.
* We do not drive the detector with a slow carrier: below about 30 MHz the carrier passes DET's
* filter and is rectified onto REF, which a 1.9 GHz burst never does.
VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 10n 0 12n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 10n 0 12n {vdd} 1.01u {vdd} 1.012u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 10n 0 12n {vdd} 0.76u {vdd} 0.762u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1.0725u 0 1.0745u {vdd})
RREL rx rel 1k
VPULL pullx 0 pwl(0 {vdd/2} 203u {vdd/2} 203.1u 0)
XPULL pullx det 0 sky130_fd_pr__res_high_po W=1 L=332

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en zero az rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

.save v(ref) v(det) v(aout) v(out) v(vdda)
.tran 10n 405u 0 100n
.control
run

* held error at the comparator's input, idle, over 200 us
let diff = v(aout) - v(ref)
meas tran held_start find diff at=2u
meas tran held_end find diff at=202u
let held_error_mv = (held_end - held_start)*1000
echo "held_error_mv = $&held_error_mv"

* the reference with AOUT at its burst level
meas tran det_idle avg v(det) from=202.5u to=203u
meas tran det_pulled avg v(det) from=204.5u to=205u
meas tran aout_idle avg v(aout) from=202.5u to=203u
meas tran aout_pulled avg v(aout) from=204.5u to=205u
meas tran ref_start find v(ref) at=205u
meas tran ref_end find v(ref) at=405u
let droop_mv = abs(ref_end - ref_start)*1000
let det_pull_mv = (det_idle - det_pulled)*1000
let aout_pull_mv = (aout_pulled - aout_idle)*1000
echo "droop_mv = $&droop_mv"
echo "det_pull_mv = $&det_pull_mv"
echo "aout_pull_mv = $&aout_pull_mv"
.endc
.end

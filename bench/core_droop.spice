core_droop: the drawn core's held reference over 200 us with DET at its burst level
* As in the droop bench, DET is pulled down through 108 kohm of poly from a DC source, because a
* slow carrier would ride through CV onto REF where 1.9 GHz never does. The pull (det_pull_mv,
* 150 to 180 mV over the corners) is deeper than the drop under a -30 dBm burst, which only adds to
* the switch's leakage. The bias stays schematic, and its lines to the core keep their wire loads.
.include ../spice/hzw_bias.spice

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 10n 0 12n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 10n 0 12n {vdd} 1.01u {vdd} 1.012u 0)
RZERO zx zero 1k
VREL rx 0 pwl(0 0 1.0725u 0 1.0745u {vdd})
RREL rx rel 1k
VPULL pullx 0 pwl(0 {vdd/2} 2u {vdd/2} 2.1u 0)
XPULL pullx det 0 sky130_fd_pr__res_high_po W=1 L=332

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
CW_NB_DET nbdet 0 20f
CW_NB_CMP nbcmp 0 15f
XCORE vdda 0 vdda nbdet nbcmp en zero rel vdda 0 out det ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

.save v(ref) v(det) v(out) v(vdda)
.tran 10n 204u 0 100n
.control
run
meas tran det_idle avg v(det) from=1.5u to=2u
meas tran det_pulled avg v(det) from=3.5u to=4u
meas tran ref_start find v(ref) at=4u
meas tran ref_end find v(ref) at=204u
let droop_mv = abs(ref_end - ref_start)*1000
let det_pull_mv = (det_idle - det_pulled)*1000
echo "droop_mv = $&droop_mv"
echo "det_pull_mv = $&det_pull_mv"
.endc
.end

refhold: zeroing error and injection over AOUT's window, from both ends of REF
* AOUT comes from the real gain stage and is pulled over its window through 27 kohm of poly.
* The operating point is the sleep state, with DET at VSS and REF held at its preset, and EN rises
* 10 ns later, so the sleep pull-down gets no time to help. A start with uic instead left the comparator's
* first stage at 0 V against REF at VDDA, which no sleep state gives.
.param vshift = 0
.param ref0 = 0

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 10n 0 12n {vdd})
REN enx en 1k
VZERO zx 0 pwl(0 0 10n 0 12n {vdd} 1.01u {vdd} 1.012u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 10n 0 12n {vdd} 0.76u {vdd} 0.762u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1.0725u 0 1.0745u {vdd})
RREL rx rel 1k
VSHIFT shiftx 0 {vshift}
XSHIFT shiftx aout 0 sky130_fd_pr__res_high_po W=1 L=83

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en zero az rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

.ic v(det)=0 v(ref)={ref0}
.save v(ref) v(aout) v(vdda)
.tran 2n 3u 0 5n
.control
let supply = @vdda[dc]
foreach shift 0 0.5 0.75
  foreach preset 0 1
    let vs = $shift * supply
    let r0 = $preset * supply
    alterparam vshift = $&vs
    alterparam ref0 = $&r0
    reset
    run
    meas tran aout_end avg v(aout) from=2.8u to=3u
    meas tran ref_zero find v(ref) at=1.01u
    meas tran ref_held find v(ref) at=1.5u
    let zero_error_mv = (ref_zero - aout_end)*1000
    let injection_mv = (ref_held - ref_zero)*1000
    echo "aout_v = $&aout_end"
    echo "zero_error_mv = $&zero_error_mv"
    echo "injection_mv = $&injection_mv"
  end
end
.endc
.end

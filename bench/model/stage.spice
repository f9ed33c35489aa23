model stage: the gain stage's small-signal gain and its limit, in hold
* The operating point is the hold state (AUTOZERO low), where the reset switch's well ties the gate
* to AOUT. DET is then pulled 0.5 V down through poly, which drives AOUT to its limit.
.include header.spice
.include cells.spice

VDDA vdda 0 {vdd}
VEN enx 0 dc {vdd} pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VZERO zx 0 dc 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 dc 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx az 1k
VREL rx 0 dc {vdd} pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx rel 1k

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en zero az rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1
CW_OUT out 0 10f

VPULL pullx 0 dc 0.6 pwl(0 0.6 3u 0.6 3.05u -0.9 4u -0.9 4.05u 0.6)
XPULL pullx det 0 sky130_fd_pr__res_high_po W=1 L=83
IDET 0 det dc 0 ac 1

.control
ac lin 1 100k 100k
let stage_gain = mag(v(aout)/v(det))
echo "stage_gain = $&stage_gain"

tran 2n 5u 0 5n
meas tran aout_held avg v(aout) from=2.5u to=3u
meas tran aout_top max v(aout) from=3u to=4u
let stage_limit_mv = (aout_top - aout_held)*1000
echo "stage_limit_mv = $&stage_limit_mv"
.endc
.end

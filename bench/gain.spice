gain: the gain stage from DET to AOUT in hold, its band, its current and its limit
* The core's own stage is measured in place. Its current is read from a schematic copy on a supply
* of its own, fed from the same bias and DET, because hzw_core shares one VDDA between its blocks.
.include spice/hzw_gain.spice

VDDA vdda 0 {vdd}
VDDG vddg 0 {vdd}

* control pins through 1 kohm: DC in hold for .op and .ac, waveforms for the transient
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
XCOPY vddg 0 det aoutc az nbcmp en hzw_gain
CCOPY aoutc 0 1p

* DET pulled 0.5 V down from 3 to 4 us through poly, for the limit; AC test current for the gain
VPULL pullx 0 dc 0.6 pwl(0 0.6 3u 0.6 3.05u -0.9 4u -0.9 4.05u 0.6)
XPULL pullx det 0 sky130_fd_pr__res_high_po W=1 L=83
IDET 0 det dc 0 ac 1

.control
op
let aout_idle_v = v(aout)
echo "aout_idle_v = $&aout_idle_v"

* gain and band
ac dec 40 10k 300meg
let gain = mag(v(aout)/v(det))
let low = gain[0]
let g100k = gain[40]
meas ac f3db when gain = g100k/sqrt(2) fall=1
let bw_mhz = f3db/1e6
meas ac g3m find gain at=3meg
let flat_3mhz_db = db(g3m/g100k)
echo "stage_gain = $&g100k"
echo "bw_mhz = $&bw_mhz"
echo "flat_3mhz_db = $&flat_3mhz_db"

* current of the copy, and AOUT's limit with DET pulled down
tran 2n 5u 0 5n
meas tran i_copy avg i(vddg) from=2u to=3u
meas tran aout_held avg v(aout) from=2.5u to=3u
meas tran aout_top max v(aout) from=3u to=4u
meas tran det_held avg v(det) from=2.5u to=3u
meas tran det_low min v(det) from=3u to=4u
let i_stage_ua = -i_copy*1e6
let limit_mv = (aout_top - aout_held)*1000
let det_pulled_mv = (det_held - det_low)*1000
echo "i_stage_ua = $&i_stage_ua"
echo "limit_mv = $&limit_mv"
echo "det_pulled_mv = $&det_pulled_mv"
.endc
.end

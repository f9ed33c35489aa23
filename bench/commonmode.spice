commonmode: comparator trip points against its input common mode, in the drawn core
* The gain stage drives AOUT, so a source through about 100 ohm of poly overrides it and sets the
* common mode, within the stage's current times that (printed as aout_v). AUTOZERO resets the
* stage's gate at wake, as the sequencer does, so that its current stays near its own. ZERO stays
* low, so REF is free, and it ramps at 1 mV/us through +-80 mV about the common mode, which covers
* the trip points where forcing leaves AOUT up to 20 mV off. The run stops once VF is passed.
.param cm = 0.75
.param hys = 1
.param h0 = {vdd*(hys - 2*floor(hys/2))}
.param h1 = {vdd*floor(hys/2)}

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx az 1k
VREL rx 0 pwl(0 0 1u 0 1.002u {vdd})
RREL rx rel 1k
VH0 h0 0 {h0}
VH1 h1 0 {h1}

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCORE vdda 0 vdda nbdet nbcmp en 0 az rel h0 h1 out det inp inn hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

* common mode on AOUT (INP), ramp on REF (INN)
VINP inpx 0 {cm}
XRINP inpx inp 0 sky130_fd_pr__res_high_po W=10 L=3
VINN innx 0 pwl(0 {cm} 2u {cm} 82u {cm-0.08} 242u {cm+0.08})
XRINN innx inn 0 sky130_fd_pr__res_high_po W=1 L=83

.save v(inp) v(inn) v(out) v(vdda)
* as in the trip bench: against 20 ns steps, 100 ns move the trip points by under 0.05 mV
.tran 20n 160u 0 100n
.control
run
let vhalf = v(vdda)[0]/2
let diff = v(inp) - v(inn)
meas tran vr find diff when v(out)=vhalf rise=1
meas tran vf find diff when v(out)=vhalf fall=1
meas tran aout_v avg v(inp) from=1.5u to=2u
let vr_mv = vr*1000
let vf_mv = vf*1000
echo "vr_mv = $&vr_mv"
echo "vf_mv = $&vf_mv"
echo "aout_v = $&aout_v"
.endc
.end

commonmode: comparator trip points and gain against its input common mode
.param cm = 0.75
.param hys = 1
.param h0 = {vdd*(hys - 2*floor(hys/2))}
.param h1 = {vdd*floor(hys/2)}

VDDA vdda 0 {vdd}
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx en 1k
VREL rx 0 pwl(0 0 1u 0 1.002u {vdd})
RREL rx rel 1k
VH0 h0 0 {h0}
VH1 h1 0 {h1}

XBIAS vdda 0 en nbrf nbcas nbdet nbcmp hzw_bias
XCMP vdda 0 inp inn out nbcmp en rel h0 h1 hzw_comp
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

* INN at the common mode through the detector's load; INP ramps through +-60 mV about it
VINN innx 0 {cm}
XRINN innx inn 0 sky130_fd_pr__res_high_po W=1 L=83
VINP inpx 0 pwl(0 {cm} 2u {cm} 62u {cm+0.06} 182u {cm-0.06} 242u {cm})
XRINP inpx inp 0 sky130_fd_pr__res_high_po W=1 L=83

.save v(inp) v(inn) v(out) v(vdda) v(xcmp.a) v(xcmp.b) v(xcmp.tail)
.tran 20n 242u
.control
run
let vhalf = v(vdda)[0]/2
let diff = v(inp) - v(inn)
let stage = v(xcmp.a) - v(xcmp.b)
meas tran vr find diff when v(out)=vhalf rise=1
meas tran vf find diff when v(out)=vhalf fall=1
meas tran t_lo when diff=-0.005 rise=1
meas tran t_hi when diff=0.005 rise=1
meas tran stage_lo find stage at=t_lo
meas tran stage_hi find stage at=t_hi
meas tran tail_v find v(xcmp.tail) at=t_lo
let vr_mv = vr*1000
let vf_mv = vf*1000
let gain_db = 20*log10(abs(stage_hi - stage_lo)/0.01)
echo "vr_mv = $&vr_mv"
echo "vf_mv = $&vf_mv"
echo "gain_db = $&gain_db"
echo "tail_v = $&tail_v"
.endc
.end

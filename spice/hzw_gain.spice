* hzw_gain: auto-zeroed inverting gain stage from DET to the comparator
.subckt hzw_gain VDDA VSS DET AOUT AUTOZERO NB_CMP BIAS_EN

* input coupling
* DET carries about 40 mV of carrier ripple under a -30 dBm burst. RF (4.5 kohm) and CX take it out
* before Cin, about 17 times at 1.9 GHz, while the envelope passes. Without them the ripple's large
* current through Cin left the floating gate's charge to the simulator's tolerance, and G came out
* of every burst a few mV higher in transient runs.
XRF DET X VSS sky130_fd_pr__res_high_po W=0.69 L=8
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9

* Cin (0.5 pF) is about five times G's own capacitance once M_IN's Miller share is counted, so G
* keeps about 82% of DET's swing. The finger ratio below makes up for it.
XCIN X G sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* supply feedforward
* NB_CMP rises about 0.6 mV for a 20 mV step on VDDA, which lifts the load current by 0.7% and
* would move AOUT by 3.3 to 4.3 mV. These 19 fF lift G by the matching amount, so M_IN takes the
* extra current and AOUT moves by under 1 mV. Resize it if NB_CMP's supply dependence changes.
XCFF VDDA G sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95

* input device: 14 fingers of the load's unit, 2.3 uA each at tt, gm/ID 15
* Same VGS, L and VDS as the load after the reset, so the gain is 14:2 times G's share of DET's
* swing, 5.1 to 5.4 over the corners.
XMINA AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINB AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINC AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIND AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINE AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINF AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMING AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINH AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINI AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINJ AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINK AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINL AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINM AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN AOUT G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diode load: two fingers, 2.3 uA each at tt, gm/ID 15
* 2.3 uA/um at L = 0.5, as in MD, puts AOUT's idle at one VGS, 0.69 to 0.75 V. With M_IN cut off
* by a strong burst AOUT clamps at the load's VGS at the full current, 155 to 255 mV above idle.
XMLA AOUT AOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLB AOUT AOUT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band limit
* Most of AOUT's noise is the bias's, white up to AOUT's pole. 0.5 pF brings the pole down to 12 to
* 24 MHz and the noise referred to DET from 0.34 to 0.28 mV rms at ff_hot.
XCL AOUT VSS sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6

* load current: one NB_CMP unit (9.3 uA at tt, gm/ID 10) into a PMOS diode, mirrored 1:4 (37 uA)
* The PMOS run at gm/ID 7.5. L = 1 rather than 2 halves PB's capacitance, so AOUT and G come up
* sooner at wake. With L = 2, DET was still 5.9 mV off its idle when AUTOZERO fell at ss_cold,
* against 2.5 mV now, and the gain after the wake fell to 3.8.
XMB PB NB_CMP FB VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBF FB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPD PB PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPA AOUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB AOUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC AOUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPE AOUT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switch and half-size dummy
* Both are lvt PMOS in one n-well tied to AOUT, so G carries only p+ junctions at zero bias in
* hold, and gmin ties G to AOUT in an operating point with AUTOZERO low. An NMOS beside the switch
* would help at wake, but its junction to VSS would leave G at half of AOUT in such an operating
* point. W = 2 (100 uS at tt, 62 uS at ss_cold) keeps G close behind AOUT at wake. The dummy turns
* on one inverter after the switch turns off and takes back its charge, which leaves a step of
* under 1 mV at AOUT; the switch alone gave 18 mV at ff_hot.
XIAN AZB AUTOZERO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIAP AZB AUTOZERO VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIBN AZT AZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIBP AZT AZB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRS G AZB AOUT AOUT sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRD G AZT G AOUT sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sleep: PB to VDDA, AOUT to VSS
XIEN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIEP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPU PB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPL AOUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hzw_gain

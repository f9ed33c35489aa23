* hzw_refhold: sampled reference on a 2 pF hold capacitor
.subckt hzw_refhold VDDA VSS DET REF ZERO BIAS_EN

* ZERO restored to VDDA
XIZ1N ZB ZERO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIZ1P ZB ZERO VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIZ2N ZG ZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIZ2P ZG ZB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch and half-size dummy
* lvt, L = 1: about 0.2 V of overdrive at ss_cold with DET at 0.72 V, Ron about 4 kohm
XMS DET ZG REF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDM REF ZB REF VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
* DET sits one VGS above VSS whatever the supply, so the hold capacitor returns to VSS too.
XCH REF VSS sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* sleep pull-down
* REF is held at VSS in sleep so that every zero starts from below DET, where the switch is strongest.
XIEN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIEP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* L = 2 for leakage: REF droops 0.57 mV in 200 us at ff_hot with every leak together
XMPD REF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hzw_refhold

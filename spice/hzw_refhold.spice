* hzw_refhold: sampled reference on a 2 pF hold capacitor
.subckt hzw_refhold VDDA VSS DET REF ZERO BIAS_EN

* ZERO restored to VDDA
* IZ2N is four times wider, so that ZG falls and the switch is off before ZB has turned the dummy
* on. With a minimum IZ2N the dummy took its charge from DET through the still-closed switch, and
* the 8 um switch then pushed REF down by 2.7 mV at ff_hot.
XIZ1N ZB ZERO VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIZ1P ZB ZERO VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIZ2N ZG ZB VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
XIZ2P ZG ZB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* switch and half-size dummy
* lvt, L = 1: about 0.2 V of overdrive at ss_cold with DET at 0.72 V, Ron about 1.5 kohm there.
* W = 8, because with the comparator's three-unit tail the first stage settles early in zero and
* no longer drags REF and DET together at its end: from REF at VDDA with DET at 0.81 V, a 4 um
* switch left 1.1 mV at ss_cold.
XMS DET ZG REF VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDM REF ZB REF VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

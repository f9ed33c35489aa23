* hzw_envdet: square-law envelope detector
.subckt hzw_envdet VDDA VSS TANK DET NB_DET BIAS_EN

* input coupling and gate bias
* Cc, 0.5 pF, is 15 times MD's gate (33 fF). RG stays at 4 kohm because its noise reaches DET
* multiplied by gm*RL, and a low RG keeps the gate's band wide against DET's.
XCC TANK G sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
XRG NB_DET G VSS sky130_fd_pr__res_high_po W=0.69 L=7.4

* The carrier that RG lets through would be rectified by the bias replica and cancel MD's own.
XCB NB_DET VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* detector, copied by the bias replica (2 uA/um, gm/ID 16, L = 0.5 as in the replica)
XMD1 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* footer, bypassed at RF (a few mV at 40 uA)
XMF S BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCS S VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* load and filter
* RL and its header copy the bias replica, so I*RL = VDDA - VGS(replica). The header is always on.
XMH H VSS VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRL H DET VSS sky130_fd_pr__res_high_po W=1 L=83

* CV, 1 pF from VDDA, is DET's filter: a VDDA step pushes Cc + CCR (bias) worth of current into
* NB_DET, which MD copies, and CV pushes the same into DET. About 30 ns with RL in hold, and 90 ns
* with the hold capacitor and the comparator's inputs while ZERO is high.
XCV DET VDDA sky130_fd_pr__cap_mim_m3_1 W=22 L=22
.ends hzw_envdet

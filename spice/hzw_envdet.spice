* hzw_envdet: square-law envelope detector
.subckt hzw_envdet VDDA VSS TANK DET NB_DET BIAS_EN

* input coupling and gate bias
* Cc, 0.8 pF, is 2.4 times MD's gate (0.33 pF): CV below must equal Cc and the replica's CCR, and
* DET's return after a strong burst follows RL times CV. RG is 2 kohm: its thermal noise reaches
* DET multiplied by gm*RL, and the replica's loop needs its pole above crossover with the larger gate.
XCC TANK G sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7
XRG NB_DET G VSS sky130_fd_pr__res_high_po W=0.69 L=3.2

* The carrier that RG lets through would be rectified by the bias replica and cancel MD's own.
XCB NB_DET VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* detector, copied by the bias replica: 12 fingers of 5/1 (60 um2) for flicker noise, 55 uA at tt
* (0.9 uA/um), gm/ID 17
XMD1 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD5 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD6 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD7 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD8 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD9 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD10 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD11 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD12 DET G S VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* footer, bypassed at RF
XMF S BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XCS S VSS sky130_fd_pr__cap_mim_m3_1 W=39.4 L=39.4

* load
* The header follows BIAS_EN, as the replica's does, and the bias replica's RL is 62 squares. Here RL
* is 6% longer, which is
* 1/(gm*RL): the replica's current, (VDDA - VGS)/RL, grows with VDDA, and the longer RL takes the
* extra drop, so DET idles about 60 mV below the replica's VGS and no longer moves with VDDA.
XMH H ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRL H DET VSS sky130_fd_pr__res_high_po W=1 L=66

* filter
* A VDDA step pushes (Cc + CCR)*dV/dt into NB_DET through RG and the replica's RGR, which MD copies
* onto DET a few ns late, through the replica's loop. CV from VDDA pushes the same charge into DET,
* and RV delays it by as much, so a 20 mV step in 100 ns moves DET by under 0.1 mV. CL keeps DET's
* high-frequency filter, which RV would otherwise open. RL (CV + CL) is about 33 ns at tt.
XRV DET DV VSS sky130_fd_pr__res_high_po W=1 L=4
XCV DV VDDA sky130_fd_pr__cap_mim_m3_1 W=26.3 L=26.3
XCL DET VSS sky130_fd_pr__cap_mim_m3_1 W=9.9 L=9.9

* sleep: header off and DET at VSS
* DET then rises about 0.6 V at wake instead of falling 1.2 V from VDDA. The gain stage's floating
* gate follows DET through Cin, so it wakes near its own operating point, and the gain stage no
* longer kicks DET by 100 mV or more through Cin while the reference is being zeroed.
XIEN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIEP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPD DET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends hzw_envdet

* hzw_comp: two-stage comparator with cross-coupled loads
.subckt hzw_comp VDDA VSS INP INN OUT NB_CMP BIAS_EN RELEASE HYS0 HYS1

* tail, one bias unit (8.7 uA at tt, gm/ID 10), and footer
XMT TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTF FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair: lvt for headroom at ss_cold, 25 um2 each for offset, weak inversion (gm/ID 22)
XM1 A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1.25 ad=5.8 as=5.8 pd=40.58 ps=40.58

* first-stage loads, 24 um2 diodes at gm/ID 16
* Trip points, both on the REF side of zero: VF = -nUT ln(M4/M3) and VR = nUT ln(M5/M6), so
* M4 = 0.57 M3 puts VF near 26 mV and M5 = 2.45 M6 puts VR near 38 mV at tt.
XM3 A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM6 B B VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4 B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=13.7 L=1 ad=3.973 as=3.973 pd=27.98 ps=27.98
XM5 A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=58.7 L=1 ad=17.023 as=17.023 pd=117.98 ps=117.98

* hysteresis code: HYS0 and HYS1 add 2% and 4% to M5, about 1.5 and 3 mV on VR
XMH0 A B H0 VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMS0 H0 HYS0B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMH1 A B H1 VDDA sky130_fd_pr__pfet_01v8 W=2.4 L=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMS1 H1 HYS1B VDDA VDDA sky130_fd_pr__pfet_01v8 W=2.4 L=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
XIH0N HYS0B HYS0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH0P HYS0B HYS0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH1N HYS1B HYS1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH1P HYS1B HYS1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage: copies of the diodes into an NMOS mirror, single-ended at C
XM7 D A VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM8 C B VDDA VDDA sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM9 D D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 C D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep clamp: C floats once the tail is off
XMCL C ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIENN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIENP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gate: OUT = RELEASE and not C, buffered
XIRN RELB RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIRP RELB RELEASE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA1 OB C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2 OB RELB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP1 N1 C VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNP2 OB RELB N1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO1N OBB OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIO1P OBB OB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO2N OUT OBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO2P OUT OBB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends hzw_comp

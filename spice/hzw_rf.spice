* hzw_rf: cascoded common-source stage into the 1.9 GHz tank
.subckt hzw_rf VDDA VSS RFIN TANK NB_RF NB_CAS BIAS_EN

* 50 ohm termination, head resistance included
XRT RFIN VSS VSS sky130_fd_pr__res_high_po W=20 L=1.78

* Cin 0.98 pF, 13x M1's gate (75 fF); RG 20 kohm, about 25 ns with Cin at wake
XCIN RFIN G sky130_fd_pr__cap_mim_m3_1 W=22 L=22
XRG NB_RF G VSS sky130_fd_pr__res_high_po W=0.69 L=42

* M1: 53 fingers of the NB_RF replica, 0.86 mA at 8.1 uA/um, gm/ID 14.3, gm 12.3 mS at tt.
* L = 0.15 for fT, about 25 GHz here. M2 shares the finger, at gm/ID 15.
XM1 D1 G S1 VSS sky130_fd_pr__nfet_01v8 W=106 L=0.15 nf=53 ad=15.66 as=15.66 pd=16.82 ps=16.82
XM2 TANK NB_CAS D1 VSS sky130_fd_pr__nfet_01v8 W=106 L=0.15 nf=53 ad=15.66 as=15.66 pd=16.82 ps=16.82

* RF ground for M2's gate
XCK NB_CAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* footer: 106 fingers of 4 um, 4 mV; bypass 9.8 pF, 8.5 ohm at 1.9 GHz
XMF S1 BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=424 L=0.5 nf=106 ad=62.06 as=62.64 pd=31.03 ps=35.32
XCS S1 VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* tank: the external 8 nH part (series R = wL/Q = 11.9 ohm, Q = 8), lumped and ideal
LT VDDA TL 8n
RT TL TANK 11.9

* 0.74 pF resonates at 1.9 GHz at tt with M2's drain, the detector's input and 20 fF of wiring
XCT TANK VDDA sky130_fd_pr__cap_mim_m3_1 W=19.15 L=19.15
.ends hzw_rf

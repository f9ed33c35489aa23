* hzw_rf: cascoded common-source stage into the 1.9 GHz tank
.subckt hzw_rf VDDA VSS RFIN TANK NB_RF NB_CAS BIAS_EN

* 50 ohm termination, head resistance included
XRT RFIN VSS VSS sky130_fd_pr__res_high_po W=20 L=1.78

* Cin 1.6 pF, 9x M1's gate; RG 20 kohm, about 35 ns with Cin at wake
XCIN RFIN G sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XRG NB_RF G VSS sky130_fd_pr__res_high_po W=0.69 L=42

* M1: 90 fingers of the NB_RF replica at 5 uA/um, gm/ID 15, 0.95 mA and 15 mS at tt.
* L = 0.15 for fT, about 18 GHz here. M2, 45 fingers, runs at twice the density, as in the replica.
XM1 D1 G S1 VSS sky130_fd_pr__nfet_01v8 W=180 L=0.15 nf=90 ad=26.1 as=26.1 pd=27.3 ps=27.3
XM2 TANK NB_CAS D1 VSS sky130_fd_pr__nfet_01v8 W=90 L=0.15 nf=45 ad=13.05 as=13.05 pd=13.8 ps=13.8

* RF ground for M2's gate
XCK NB_CAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* footer: 106 fingers of 4 um, 4 mV; bypass 9.8 pF, 8.5 ohm at 1.9 GHz
XMF S1 BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=424 L=0.5 nf=106 ad=62.06 as=62.64 pd=31.03 ps=35.32
XCS S1 VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* 0.69 pF with M2's drain, the core's input and 20 fF of wiring peaks at 1.94 GHz at tt,
* 1.84 GHz at ss_cold (MIM high) and 2.05 GHz at ff_hot (MIM low), centred on the worse two
XCT TANK VDDA sky130_fd_pr__cap_mim_m3_1 W=15.9 L=15.9
.ends hzw_rf

* hzw_rf: cascoded common-source stage into the 1.9 GHz tank
.subckt hzw_rf VDDA VSS RFIN TANK NB_RF NB_CAS BIAS_EN

* 50 ohm termination, head resistance included
XRT RFIN VSS VSS sky130_fd_pr__res_high_po W=20 L=1.78

* Cin 3.5 pF, 13 times M1's Cgg (0.27 pF); RG 10 kohm, about 35 ns with Cin at wake
XCIN RFIN G sky130_fd_pr__cap_mim_m3_1 W=41.5 L=41.5
XRG NB_RF G VSS sky130_fd_pr__res_high_po W=0.69 L=21

* M1: 144 fingers of the NB_RF replica at 2.1 uA/um, gm/ID 18.5, 0.62 mA and 11.4 mS at tt.
* L = 0.2 for the replica's matching; fT is about 7 GHz here (19 GHz at L = 0.15 and gm/ID 15).
* M2, 48 fingers, runs at three times the density (gm/ID 16), as in the replica.
XM1 D1 G S1 VSS sky130_fd_pr__nfet_01v8 W=288 L=0.2 nf=144 ad=41.76 as=42.34 pd=41.76 ps=46.34
XM2 TANK NB_CAS D1 VSS sky130_fd_pr__nfet_01v8 W=96 L=0.15 nf=48 ad=13.92 as=14.5 pd=13.92 ps=18.5

* RF ground for M2's gate
XCK NB_CAS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* footer: 106 fingers of 4 um, 3 mV; bypass 9.8 pF, 8.5 ohm at 1.9 GHz
XMF S1 BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=424 L=0.5 nf=106 ad=62.06 as=62.64 pd=31.03 ps=35.32
XCS S1 VSS sky130_fd_pr__cap_mim_m3_1 W=70 L=70

* 0.5 pF with M2's drain, the core's input and 20 fF of wiring peaks at 1.94 GHz at tt,
* 1.86 GHz at ss_cold (MIM high) and 2.02 GHz at ff_hot (MIM low), centred on the worse two
XCT TANK VDDA sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6
.ends hzw_rf

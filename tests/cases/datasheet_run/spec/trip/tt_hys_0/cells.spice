* The cells of bench trip
* hzw_core, extracted by Magic
.subckt hzw_core VDDA VSS TANK DET
.ends
* hzw_bias
.subckt hzw_bias VDDA VSS BIAS_EN
.ends
* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends

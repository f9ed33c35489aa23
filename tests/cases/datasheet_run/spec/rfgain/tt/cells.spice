* The cells of bench rfgain
* hzw_core, extracted by Magic
.subckt hzw_core VDDA VSS TANK DET
.ends
* hzw_bias
.subckt hzw_bias VDDA VSS BIAS_EN
.ends
* hzw_rf
.subckt hzw_rf VDDA VSS RFIN TANK
.ends

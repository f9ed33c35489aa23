* hzw_core: the drawn detector core, envelope detector, gain stage, sampled reference and comparator
.subckt hzw_core VDDA VSS TANK NB_DET NB_CMP BIAS_EN ZERO AUTOZERO RELEASE HYS0 HYS1 OUT DET AOUT REF
XENV VDDA VSS TANK DET NB_DET BIAS_EN hzw_envdet
XGAIN VDDA VSS DET AOUT AUTOZERO NB_CMP BIAS_EN hzw_gain
XREF VDDA VSS AOUT REF ZERO BIAS_EN hzw_refhold

* The stage inverts, so the comparator takes AOUT on INP and REF on INN, and both trip points stay
* on the signal side.
XCMP VDDA VSS AOUT REF OUT NB_CMP BIAS_EN RELEASE HYS0 HYS1 hzw_comp
.ends hzw_core

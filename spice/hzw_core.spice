* hzw_core: the drawn detector core, envelope detector, sampled reference and comparator
.subckt hzw_core VDDA VSS TANK NB_DET NB_CMP BIAS_EN ZERO RELEASE HYS0 HYS1 OUT DET REF
XENV VDDA VSS TANK DET NB_DET BIAS_EN hzw_envdet
XREF VDDA VSS DET REF ZERO BIAS_EN hzw_refhold
XCMP VDDA VSS REF DET OUT NB_CMP BIAS_EN RELEASE HYS0 HYS1 hzw_comp
.ends hzw_core

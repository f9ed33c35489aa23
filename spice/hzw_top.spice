* hzw_top: the analog top, the bias, the RF stage and the drawn core, with the wire loads between them
.subckt hzw_top VDDA VSS RFIN TANK BIAS_EN ZERO AUTOZERO RELEASE HYS0 HYS1 OUT
XBIAS VDDA VSS BIAS_EN NB_RF NB_CAS NB_DET NB_CMP hzw_bias
XRF VDDA VSS RFIN TANK NB_RF NB_CAS BIAS_EN hzw_rf
XCORE VDDA VSS TANK NB_DET NB_CMP BIAS_EN ZERO AUTOZERO RELEASE HYS0 HYS1 OUT DET AOUT REF hzw_core

* estimated wire loads (0.1 fF/um on metal 2 and 3 over the floorplan's lengths)
* TANK runs 150 um from the RF stage to the core; the tank's tuning takes it in. DET, AOUT and REF
* lie inside the drawn core, whose extraction carries their wiring.
CW_TANK TANK VSS 20f
CW_RFIN RFIN VSS 10f
CW_NB_RF NB_RF VSS 10f
CW_NB_CAS NB_CAS VSS 10f
CW_NB_DET NB_DET VSS 20f
CW_NB_CMP NB_CMP VSS 15f
CW_BIAS_EN BIAS_EN VSS 30f
CW_ZERO ZERO VSS 10f
CW_AUTOZERO AUTOZERO VSS 10f
CW_RELEASE RELEASE VSS 10f
CW_OUT OUT VSS 10f
.ends hzw_top

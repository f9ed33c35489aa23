* hzw_tank: the external 8 nH tank inductor, lumped, between the supply and the TANK pin
* Q = 8 at 1.9 GHz, so its series resistance is wL/Q = 11.9 ohm.
.subckt hzw_tank VDDA TANK
LT VDDA TL 8n
RT TL TANK 11.9
.ends hzw_tank

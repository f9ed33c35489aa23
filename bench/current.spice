current: the macro's active current at rest, awake with no input, from a transient
* No burst and no sequencer, so a run takes seconds and mismatch samples are cheap. Gear damps the
* tank's ring at wake, which trapezoidal steps far longer than its period would carry on.
.include spice/hzw_top.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}

* one wake through 1 kohm, as the sequencer gives it
VEN enx 0 pwl(0 0 50n 0 52n {vdd})
REN enx bias_en 1k
VZERO zx 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx autozero 1k
VREL rx 0 pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx release 1k

* no input: RFIN sees its 50 ohm source at rest
RSRC rfin 0 50

XTOP vdda 0 rfin tank bias_en zero autozero release vdda 0 out hzw_top
XTANK vdda tank hzw_tank
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

.ic v(tank)={vdd}
.save i(vdda) v(out)
.option method=gear
.tran 5n 3u 0 10n
.control
run
meas tran iawake avg i(vdda) from=2u to=3u
let iactive_ma = -iawake*1e3
echo "iactive_ma = $&iactive_ma"
.endc
.end

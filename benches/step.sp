ABORD full-scale step from code 0 to 255 and back, each level held 5 us, into 500 ohm and 2 pF
.param lsb_ua=2
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/spice/abord_core.spice
.include $ROOT/spice/abord_bias.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 1p
vrq rqs 0 {lsb_ua > 1 ? vdd : 0}
rrq rqs rq 1k
xbias vdd 0 iref rq vbn vbc vrefd abord_bias

* the sequencer's outputs in conversion, every load line stepping together
* levels and 100 ps edges as its output bridges give them
vcode code 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0)
vls lsbn 0 {lsb_ua}
vlo lo 0 0
vhi hi 0 {vdd}
xlsb vdd 0 vbn vbc iout in code code code code abord_lsb
xcore vdd 0 vbn vbc vrefd iout in err code code code code lo lo lo lo lo lo lo lo
+ lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi abord_core

* load, with the pad's wiring
vmeas iout_m iout 0
rload vdd iout_m 500
cload vdd iout_m 2p
* wire load of the output rail to the pad, as in abord
cwo iout 0 200f

.save v(iout) v(code) v(lsbn) v(vdd)
* a largest step of 2 ns reads the settling 0.16 ns earlier than 0.5 ns does and the tail within 0.001 LSB
* (29.50 against 29.67 ns, ss_cold, 2 uA range), in 51 s against 126 s
.tran 0.1n 11u 0 2n

* each level is judged against its own final level, the mean of the last 0.5 us of its hold; the mean of the
* window 1 us earlier is printed beside it (drift) to show that the level had settled there
.control
set filetype=binary
run

* load current in LSB, as offsets from the end of each hold, so that the printed means resolve 1e-4 LSB
let level_lsb = (v(vdd) - v(iout))/(v(lsbn)[0]*1e-6*500)
meas tran full_ref find level_lsb at=5.99u
meas tran zero_ref find level_lsb at=10.99u
let rise_offset = level_lsb - full_ref
let fall_offset = level_lsb - zero_ref

* final levels and the earlier windows
meas tran rise_final avg rise_offset from=5.5u to=6u
meas tran rise_early avg rise_offset from=4.5u to=5u
meas tran fall_final avg fall_offset from=10.5u to=11u
meas tran fall_early avg fall_offset from=9.5u to=10u
let rise_drift_lsb = rise_early - rise_final
let fall_drift_lsb = fall_early - fall_final
let full_scale_lsb = (full_ref + rise_final) - (zero_ref + fall_final)

* settling to 0.5 LSB, from the middle of each code edge
let rise_error = abs(rise_offset - rise_final)
let fall_error = abs(fall_offset - fall_final)
meas tran t_rise when rise_error=0.5 cross=last from=1u to=6u
meas tran t_fall when fall_error=0.5 cross=last from=6u to=11u
let rise_ns = (t_rise - 1.00005e-6)*1e9
let fall_ns = (t_fall - 6.00005e-6)*1e9
let settle_ns = max(rise_ns, fall_ns)

* tail, from 1 us after each edge to the end of its hold
meas tran rise_tail_lsb max rise_error from=2.00005u to=6u
meas tran fall_tail_lsb max fall_error from=7.00005u to=11u
let tail_lsb = max(rise_tail_lsb, fall_tail_lsb)

let points = length(time)
print rise_ns fall_ns settle_ns rise_drift_lsb fall_drift_lsb
print rise_tail_lsb fall_tail_lsb tail_lsb full_scale_lsb points
write step.raw v(iout) v(code) v(lsbn) v(vdd)
.endc

ABORD full-scale step from code 0 to 255 held 7 us into 500 ohm and 2 pF, for the slow tail of the bias lines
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
vcode code 0 pwl(0 0 1u 0 1.0001u {vdd})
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

.save v(iout) v(code) v(lsbn) i(vmeas)
.tran 0.1n 8u 0 1n

* the final level is the last 0.5 us of the hold; a window 1 us earlier shows that it has settled
* errors are of the load current, in LSB, positive above the final level
.control
set filetype=binary
run
let lsb_v = v(lsbn)[0]*1e-6*500
let last = length(time) - 1
* levels as offsets from the last point, so that the measures' seven printed digits resolve 1e-4 LSB
let offset_lsb = (v(iout)[last] - v(iout))/lsb_v
meas tran zero_lsb avg offset_lsb from=0.9u to=0.98u
meas tran final_lsb avg offset_lsb from=7.5u to=8u
meas tran early_lsb avg offset_lsb from=6.5u to=7u
let final_window_drift_lsb = early_lsb - final_lsb
let full_scale_lsb = final_lsb - zero_lsb
let error_lsb = offset_lsb - final_lsb
let error_abs = abs(error_lsb)
meas tran t_settle when error_abs=0.5 cross=last from=1u to=8u
let settle_to_final_ns = (t_settle - 1.00005e-6)*1e9
meas tran tail_lsb_at_100ns find error_lsb at=1.10005u
meas tran tail_lsb_at_300ns find error_lsb at=1.30005u
meas tran tail_lsb_at_1us find error_lsb at=2.00005u
meas tran tail_lsb_at_2us find error_lsb at=3.00005u
meas tran tail_lsb_at_5us find error_lsb at=6.00005u
meas tran tail_max_lsb_from_20ns max error_abs from=1.02005u to=7.5u
meas tran tail_max_lsb_from_1us max error_abs from=2.00005u to=7.5u
print settle_to_final_ns final_window_drift_lsb full_scale_lsb
write step_hold.raw v(iout) v(code) v(lsbn) i(vmeas)
.endc

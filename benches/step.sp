ABORD full-scale step from code 0 to 255 and back into 500 ohm and 2 pF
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
vcode code 0 pwl(0 0 1u 0 1.0001u {vdd} 1.5u {vdd} 1.5001u 0)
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

.save v(iout) v(code) v(in) v(lsbn)
.tran 0.1n 2u 0 1n

* steps at 1 us and 1.5 us, settling judged against the level held at the end of each step
.control
run
meas tran v_full avg v(iout) from=1.4u to=1.48u
meas tran v_zero_end avg v(iout) from=1.9u to=1.98u
let band = 0.5*v(lsbn)[0]*1e-6*500
let rise_error = abs(v(iout) - v_full)
let fall_error = abs(v(iout) - v_zero_end)
meas tran t_rise when rise_error=band cross=last from=1u to=1.48u
meas tran t_fall when fall_error=band cross=last from=1.5u to=1.98u
let settle_rise_ns = (t_rise - 1.00005e-6)*1e9
let settle_fall_ns = (t_fall - 1.50005e-6)*1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
let full_scale_lsb = (v_zero_end - v_full)/500/(v(lsbn)[0]*1e-6)
print settle_rise_ns settle_fall_ns settle_ns full_scale_lsb
.endc

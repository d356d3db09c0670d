ABORD untrimmed MSB shortfall against the reference that calibration rebuilds for it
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

* REF and bits 0 to 3 on the addition rail, their current through a 0 V source
xlsb vdd 0 vbn vbc load addl lo lo lo lo abord_lsb
vaddl in addl 0

* every 5 us one more MSB stands alone on the load rail, which is held at the input node's voltage
* trim codes and half-steps stay at 0
* a transient, because dc sweeps of this circuit jumped to false solutions
* the controls are PWL sources with 1 ns edges, because a behavioural source that jumps as a selector
* crosses a threshold stopped the run on the extracted core
vml0 ml0 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vml1 ml1 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0)
vml2 ml2 0 pwl(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
vml3 ml3 0 pwl(0 0 15u 0 15.001u {vdd})
vlo lo 0 0
xcore vdd 0 vbn vbc vrefd load in err ml3 ml2 ml1 ml0 lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo abord_core
eload loadr 0 in 0 1
vload loadr load 0

.save i(vaddl) i(vload) v(in)
.tran 10n 20u
.meas tran ref16 avg i(vaddl) from=4u to=5u
.meas tran msb4 avg i(vload) from=4u to=5u
.meas tran msb5 avg i(vload) from=9u to=10u
.meas tran msb6 avg i(vload) from=14u to=15u
.meas tran msb7 avg i(vload) from=19u to=20u
.meas tran in_node_v avg v(in) from=4u to=5u

* shortfall of bit k in LSB of the reference: 2^k - 16 I(k) / I(REF + bits 0..3)
.meas tran shortfall4_lsb param='16 - 16*msb4/ref16'
.meas tran shortfall5_lsb param='32 - 16*msb5/ref16'
.meas tran shortfall6_lsb param='64 - 16*msb6/ref16'
.meas tran shortfall7_lsb param='128 - 16*msb7/ref16'
.meas tran min_lsb param='min(min(shortfall4_lsb, shortfall5_lsb), min(shortfall6_lsb, shortfall7_lsb))'
.meas tran max_lsb param='max(max(shortfall4_lsb, shortfall5_lsb), max(shortfall6_lsb, shortfall7_lsb))'

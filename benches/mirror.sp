ABORD summing-mirror gain at the 128-LSB comparison and match at the 16-LSB point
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

* REF and bits 0 to 3 on the addition rail, through a 0 V source
xlsb vdd 0 vbn vbc load addl lo lo lo lo abord_lsb
vaddl in addl 0

* one state every 5 us, a transient because dc sweeps of this circuit jumped to false solutions
* each cell is measured at the drain voltage that it has in its comparison
* 1: search of bit 7, error node held at the input node
* 2: bit 7 alone on the load rail, the rest on the addition rail
* 3: bits 4 to 6 on the load rail, bit 7 on the addition rail
* 4: search of bit 4, error node held at the input node
* 5: bit 4 on the load rail, bits 5 to 7 on the held error node
vml0 ml0 0 pwl(0 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0 20u 0 20.001u {vdd})
vml1 ml1 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
vml2 ml2 0 pwl(0 0 10u 0 10.001u {vdd} 20u {vdd} 20.001u 0)
vml3 ml3 0 pwl(0 0 5u 0 5.001u {vdd} 10u {vdd} 10.001u 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
vms0 ms0 0 pwl(0 0 15u 0 15.001u {vdd} 20u {vdd} 20.001u 0)
vms1 ms1 0 pwl(0 0 20u 0 20.001u {vdd})
vms2 ms2 0 pwl(0 0 20u 0 20.001u {vdd})
vms3 ms3 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vlo lo 0 0
vhi hi 0 {vdd}

* every trim at code 15, half-steps off, reset and dump-join open
xcore vdd 0 vbn vbc vrefd load in err ml3 ml2 ml1 ml0 ms3 ms2 ms1 ms0 lo lo lo lo
+ lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo lo abord_core
eload loadr 0 in 0 1
vload loadr load 0
eerr errr 0 in 0 1
verr errr err 0

.save i(verr) i(vaddl) i(vload) v(in)
.tran 10n 25u
.meas tran err1 avg i(verr) from=4u to=5u
.meas tran lsbs1 avg i(vaddl) from=4u to=5u
.meas tran bit7 avg i(vload) from=9u to=10u
.meas tran bits456 avg i(vload) from=14u to=15u
.meas tran err4 avg i(verr) from=19u to=20u
.meas tran lsbs4 avg i(vaddl) from=19u to=20u
.meas tran bit4 avg i(vload) from=24u to=25u
.meas tran in_node_v avg v(in) from=19u to=20u
.meas tran in_node_128_v avg v(in) from=4u to=5u

* the output half carries what the subtraction rail draws less what the held error node supplies
.meas tran gain_error_lsb param='((bit7 - err1)/(lsbs1 + bits456) - 1)*128'
.meas tran half_mismatch_pct param='((bit4 - err4)/lsbs4 - 1)*100'

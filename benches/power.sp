ABORD supply power in conversion at code 255, output current included
.param lsb_ua=2
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/benches/clock_1mhz.inc
.include $ROOT/spice/abord_core.spice
.include $ROOT/spice/abord_bias.spice
.include $ROOT/spice/abord_comp.spice

* every block on the one supply, whose current is measured
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 1p
vrq rqs 0 {lsb_ua > 1 ? vdd : 0}
rrq rqs rq 1k
xbias vdd 0 iref rq vbn vbc vrefd abord_bias

* the sequencer's outputs in conversion at code 255: every cell on load, trims at 15,
* half-steps off, dump-join closed, comparator not clocked
vlo lo 0 0
vhi hi 0 {vdd}
xlsb vdd 0 vbn vbc iout in hi hi hi hi abord_lsb
xcore vdd 0 vbn vbc vrefd iout in err hi hi hi hi lo lo lo lo lo lo lo lo
+ lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi abord_core

* the clock keeps running into the comparator block, which makes CLKD from it
xclk clks 0 abord_clock_1mhz
rclk clks clk 1k
cclkpad clk 0 50f
xcomp vdd 0 err in clk lo cmp clkd abord_comp
cclkd clkd 0 20f

vmeas iout_m iout 0
rload vdd iout_m 500
cload vdd iout_m 2p

.save i(vdd) i(vmeas)
.tran 1n 12u
.meas tran supply_ma avg i(vdd) from=2u to=12u
.meas tran output_ua avg i(vmeas) from=2u to=12u
.meas tran supply_mw param='-supply_ma*vdd*1e3'

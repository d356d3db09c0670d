ABORD start-up of the bias lines and the mirror from a supply ramp
.param lsb_ua=2
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/benches/clock_1mhz.inc
.include $ROOT/spice/abord_core.spice
.include $ROOT/spice/abord_bias.spice
.include $ROOT/spice/abord_comp.spice

* supply and reference ramp from 0 in 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
riref vdd iref 10meg
ciref vdd iref 1p

* while RST_N is low the sequencer holds the bit 4 search steering, closes the dump join, enables the
* comparator and drives the reset switch with CLKD (reset = clkd and not ready); its outputs follow the supply
brq rqs 0 v={lsb_ua > 1 ? 1 : 0}*v(vdd)
rrq rqs rq 1k
bhi hi 0 v=v(vdd)
vlo lo 0 0
xbias vdd 0 iref rq vbn vbc vrefd abord_bias
xlsb vdd 0 vbn vbc iout in lo lo lo lo abord_lsb
xcore vdd 0 vbn vbc vrefd iout in err hi hi hi lo lo lo lo hi lo lo lo hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo clkd hi abord_core
xclk clks 0 abord_clock_1mhz
rclk clks clk 1k
cclkpad clk 0 50f
xcomp vdd 0 err in clk hi cmp clkd abord_comp
cclkd clkd 0 20f

vmeas iout_m iout 0
rload vdd iout_m 500
cload vdd iout_m 2p

.save v(vbn) v(vbc) v(vrefd) v(in) v(vdd)
.tran 5n 20u

* the final level is the average from 16 to 20 us; the level from 12 to 16 us is printed beside it
* (drift_pct, the largest difference of the four lines), to show that the lines had settled there;
* settled means within 1 percent of the final level, measured from the start of the ramp
.control
run
meas tran vbn_end avg v(vbn) from=16u to=20u
meas tran vbc_end avg v(vbc) from=16u to=20u
meas tran vrefd_end avg v(vrefd) from=16u to=20u
meas tran in_end avg v(in) from=16u to=20u
meas tran vbn_early avg v(vbn) from=12u to=16u
meas tran vbc_early avg v(vbc) from=12u to=16u
meas tran vrefd_early avg v(vrefd) from=12u to=16u
meas tran in_early avg v(in) from=12u to=16u
let drift_pct = 100*abs(vbn_early/vbn_end - 1)
if 100*abs(vbc_early/vbc_end - 1) > drift_pct
  let drift_pct = 100*abs(vbc_early/vbc_end - 1)
end
if 100*abs(vrefd_early/vrefd_end - 1) > drift_pct
  let drift_pct = 100*abs(vrefd_early/vrefd_end - 1)
end
if 100*abs(in_early/in_end - 1) > drift_pct
  let drift_pct = 100*abs(in_early/in_end - 1)
end
let vbn_error = abs(v(vbn)/vbn_end - 1)
let vbc_error = abs(v(vbc)/vbc_end - 1)
let vrefd_error = abs(v(vrefd)/vrefd_end - 1)
let in_error = abs(v(in)/in_end - 1)
meas tran t_vbn when vbn_error=0.01 cross=last from=0 to=16u
meas tran t_vbc when vbc_error=0.01 cross=last from=0 to=16u
meas tran t_vrefd when vrefd_error=0.01 cross=last from=0 to=16u
meas tran t_in when in_error=0.01 cross=last from=0 to=16u
let vbn_us = t_vbn*1e6
let vbc_us = t_vbc*1e6
let vrefd_us = t_vrefd*1e6
let in_us = t_in*1e6
let settle_us = vbn_us
if vbc_us > settle_us
  let settle_us = vbc_us
end
if vrefd_us > settle_us
  let settle_us = vrefd_us
end
if in_us > settle_us
  let settle_us = in_us
end
print vbn_us vbc_us vrefd_us in_us settle_us drift_pct
.endc

ABORD whole DAC from a supply ramp: calibration, then conversion at the major transitions
.param lsb_ua=2
.param trel=11.3u
.include $ROOT/spice/abord.spice
.include $ROOT/benches/clock_1mhz.inc

* supply and reference, valid after 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)
riref vdd iref 10meg
ciref vdd iref 1p

* pins through 1 kohm with 200 ps edges; the clock is a PWL of every edge (benches/make_clock.py)
* reset is held 10 us past the supply, so the bias and the mirror have started before the first search
xclk clks 0 abord_clock_1mhz
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {trel} 0 {trel+200p} {vdd})
rrst rsts rst_n 1k
vrange ranges 0 pwl(0 0 1u {lsb_ua > 1 ? vdd : 0})
rrange ranges range 1k

* test host: after READY it presents codes 0 15 16 31 32 63 64 127 128 255 for two clocks each,
* changing D on the falling edge of CLK so that D is stable around every rising edge
ahin [%vd(clks 0) %vd(ready 0)] [host_clk host_ready] host_in
.model host_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
ahclk host_clk host_clkb host_inv
.model host_inv d_inverter rise_delay=100p fall_delay=100p
ahzero host_zero host_low
.model host_low d_pulldown
ahost [host_ready] host_clkb host_zero [hd7 hd6 hd5 hd4 hd3 hd2 hd1 hd0 host_mark host_done] host
.model host d_state state_file="$ROOT/benches/host.state" clk_delay=100p reset_delay=100p
ahout [hd7 hd6 hd5 hd4 hd3 hd2 hd1 hd0 host_mark host_done]
+ [%vd(d7s 0) %vd(d6s 0) %vd(d5s 0) %vd(d4s 0) %vd(d3s 0) %vd(d2s 0) %vd(d1s 0) %vd(d0s 0) %vd(mark 0) %vd(done 0)] host_out
.model host_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
rd7 d7s d7 1k
rd6 d6s d6 1k
rd5 d5s d5 1k
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k

xdac vdd 0 iout iref clk rst_n range d7 d6 d5 d4 d3 d2 d1 d0 ready calfail abord

* load, its current through a 0 V source
vmeas iout_m iout 0
rload vdd iout_m 500
cload vdd iout_m 2p
cready ready 0 20f
ccalfail calfail 0 20f

.save v(rst_n) v(ready) v(calfail) v(vdd) i(vmeas) v(clk) v(mark) v(done) v(half) v(lsbn)
.save v(xdac.err) v(xdac.in) v(xdac.cmp) v(xdac.reset) v(xdac.clkd)
.save v(xdac.trim4_0) v(xdac.trim4_1) v(xdac.trim4_2) v(xdac.trim4_3) v(xdac.trim4_4) v(xdac.trim5_0) v(xdac.trim5_1) v(xdac.trim5_2) v(xdac.trim5_3) v(xdac.trim5_4) v(xdac.trim6_0) v(xdac.trim6_1) v(xdac.trim6_2) v(xdac.trim6_3) v(xdac.trim6_4) v(xdac.trim7_0) v(xdac.trim7_1) v(xdac.trim7_2) v(xdac.trim7_3) v(xdac.trim7_4)
bhalf half 0 v=v(vdd)/2
vlsb lsbn 0 {lsb_ua}
.tran 50n 175u

* each code is averaged over the low half of CLK in both clocks of its hold, from 0.15 us after
* the falling edge (past CLKD's fall) to 50 ns before the rising edge. the bias lines still
* recover from the code change in the first clock, so the level is taken from the second window
* and the first only shows how far it still moves. the run stops a clock after the last window
.control
set filetype=binary
stop when v(done) > 0.5
run
meas tran t_release when v(rst_n)=v(half) rise=1
meas tran t_ready when v(ready)=v(half) rise=1
meas tran t_first when v(mark)=v(half) rise=1
let t_hold = t_first - 0.2u
meas tran v_ready find v(ready) at=$&t_hold
meas tran v_calfail find v(calfail) at=$&t_hold
meas tran v_supply find v(vdd) at=$&t_hold
meas tran v_trim4_0 find v(xdac.trim4_0) at=$&t_hold
meas tran v_trim4_1 find v(xdac.trim4_1) at=$&t_hold
meas tran v_trim4_2 find v(xdac.trim4_2) at=$&t_hold
meas tran v_trim4_3 find v(xdac.trim4_3) at=$&t_hold
meas tran v_trim4_4 find v(xdac.trim4_4) at=$&t_hold
meas tran v_trim5_0 find v(xdac.trim5_0) at=$&t_hold
meas tran v_trim5_1 find v(xdac.trim5_1) at=$&t_hold
meas tran v_trim5_2 find v(xdac.trim5_2) at=$&t_hold
meas tran v_trim5_3 find v(xdac.trim5_3) at=$&t_hold
meas tran v_trim5_4 find v(xdac.trim5_4) at=$&t_hold
meas tran v_trim6_0 find v(xdac.trim6_0) at=$&t_hold
meas tran v_trim6_1 find v(xdac.trim6_1) at=$&t_hold
meas tran v_trim6_2 find v(xdac.trim6_2) at=$&t_hold
meas tran v_trim6_3 find v(xdac.trim6_3) at=$&t_hold
meas tran v_trim6_4 find v(xdac.trim6_4) at=$&t_hold
meas tran v_trim7_0 find v(xdac.trim7_0) at=$&t_hold
meas tran v_trim7_1 find v(xdac.trim7_1) at=$&t_hold
meas tran v_trim7_2 find v(xdac.trim7_2) at=$&t_hold
meas tran v_trim7_3 find v(xdac.trim7_3) at=$&t_hold
meas tran v_trim7_4 find v(xdac.trim7_4) at=$&t_hold
let from = t_first + 1.15u
let to = t_first + 1.45u
meas tran iout_early_0 avg i(vmeas) from=$&from to=$&to
let from = t_first + 2.15u
let to = t_first + 2.45u
meas tran iout_0 avg i(vmeas) from=$&from to=$&to
let from = t_first + 3.15u
let to = t_first + 3.45u
meas tran iout_early_15 avg i(vmeas) from=$&from to=$&to
let from = t_first + 4.15u
let to = t_first + 4.45u
meas tran iout_15 avg i(vmeas) from=$&from to=$&to
let from = t_first + 5.15u
let to = t_first + 5.45u
meas tran iout_early_16 avg i(vmeas) from=$&from to=$&to
let from = t_first + 6.15u
let to = t_first + 6.45u
meas tran iout_16 avg i(vmeas) from=$&from to=$&to
let from = t_first + 7.15u
let to = t_first + 7.45u
meas tran iout_early_31 avg i(vmeas) from=$&from to=$&to
let from = t_first + 8.15u
let to = t_first + 8.45u
meas tran iout_31 avg i(vmeas) from=$&from to=$&to
let from = t_first + 9.15u
let to = t_first + 9.45u
meas tran iout_early_32 avg i(vmeas) from=$&from to=$&to
let from = t_first + 10.15u
let to = t_first + 10.45u
meas tran iout_32 avg i(vmeas) from=$&from to=$&to
let from = t_first + 11.15u
let to = t_first + 11.45u
meas tran iout_early_63 avg i(vmeas) from=$&from to=$&to
let from = t_first + 12.15u
let to = t_first + 12.45u
meas tran iout_63 avg i(vmeas) from=$&from to=$&to
let from = t_first + 13.15u
let to = t_first + 13.45u
meas tran iout_early_64 avg i(vmeas) from=$&from to=$&to
let from = t_first + 14.15u
let to = t_first + 14.45u
meas tran iout_64 avg i(vmeas) from=$&from to=$&to
let from = t_first + 15.15u
let to = t_first + 15.45u
meas tran iout_early_127 avg i(vmeas) from=$&from to=$&to
let from = t_first + 16.15u
let to = t_first + 16.45u
meas tran iout_127 avg i(vmeas) from=$&from to=$&to
let from = t_first + 17.15u
let to = t_first + 17.45u
meas tran iout_early_128 avg i(vmeas) from=$&from to=$&to
let from = t_first + 18.15u
let to = t_first + 18.45u
meas tran iout_128 avg i(vmeas) from=$&from to=$&to
let from = t_first + 19.15u
let to = t_first + 19.45u
meas tran iout_early_255 avg i(vmeas) from=$&from to=$&to
let from = t_first + 20.15u
let to = t_first + 20.45u
meas tran iout_255 avg i(vmeas) from=$&from to=$&to
let lsb_nominal_ua = v(lsbn)[0]
print lsb_nominal_ua
* run cost: accepted time points a clock, over the whole run
let points_a_clock = length(time) / (time[length(time) - 1] / 1e-6)
print points_a_clock
write calibrate.raw
.endc

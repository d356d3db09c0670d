abord_comp CLKD delay over 60 clocks
.param step_max=50n
.include $ROOT/benches/clock_1mhz.inc

vdd vdd 0 {vdd}

* pins and the comparator idle at the middle of its input range
xclk clksrc 0 abord_clock_1mhz
rclk clksrc clk 1k
cclk clk 0 50f
ven en 0 0
vcm cm 0 {vdd/2}
xcomp vdd 0 cm cm clk en cmp clkd abord_comp
ccmp cmp 0 20f

* sequencer clock input and its wire
cclkd clkd 0 20f

* the largest step is swept by hand (--at step_max=...): a run that stops shows a timestep failure
.tran 1n 60.5u 0 {step_max}

.control
run
let half = v(vdd)[0]/2
meas tran clkd_rise trig v(clk) val=$&half rise=30 targ v(clkd) val=$&half rise=30
meas tran clkd_fall trig v(clk) val=$&half fall=30 targ v(clkd) val=$&half fall=30
let clkd_rise_ns = clkd_rise*1e9
let clkd_fall_ns = clkd_fall*1e9
let points_a_clock = length(time)/60
print clkd_rise_ns clkd_fall_ns points_a_clock
.endc

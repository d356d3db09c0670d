abord_comp block testbench
* the two common modes, the ends of the range that the comparator must cover; set per corner from
* the input node that the mirror bench prints (--at cm_low=... --at cm_high=...)
.param cm_low=0.40
.param cm_high=1.26
.include $ROOT/benches/clock_1mhz.inc

vdd vdd 0 {vdd}

* clock and enable from the pads
xclk clksrc 0 abord_clock_1mhz
rclk clksrc clk 1k
ven ensrc 0 pwl(0 {vdd} 15.6u {vdd} 15.6002u 0 16.6u 0 16.6002u {vdd})
ren ensrc en 1k

* error node reset, closed for most of the time that clkd is high in the dac
vreset reset 0 pulse(1 0 0.1u 1n 1n 0.6u 1u)
.model swreset sw vt=0.5 vh=0.1 ron=10k roff=1t

* threshold search, one halving step after each firing from the second to the thirteenth
vstep step 0 pwl(0 0
+ 1.7u 0 1.701u 102.4m 1.8u 102.4m 1.801u 0
+ 2.7u 0 2.701u 51.2m 2.8u 51.2m 2.801u 0
+ 3.7u 0 3.701u 25.6m 3.8u 25.6m 3.801u 0
+ 4.7u 0 4.701u 12.8m 4.8u 12.8m 4.801u 0
+ 5.7u 0 5.701u 6.4m 5.8u 6.4m 5.801u 0
+ 6.7u 0 6.701u 3.2m 6.8u 3.2m 6.801u 0
+ 7.7u 0 7.701u 1.6m 7.8u 1.6m 7.801u 0
+ 8.7u 0 8.701u 0.8m 8.8u 0.8m 8.801u 0
+ 9.7u 0 9.701u 0.4m 9.8u 0.4m 9.801u 0
+ 10.7u 0 10.701u 0.2m 10.8u 0.2m 10.801u 0
+ 11.7u 0 11.701u 0.1m 11.8u 0.1m 11.801u 0
+ 12.7u 0 12.701u 0.05m 12.8u 0.05m 12.801u 0)

* overdrive about the threshold for the firings at 13.5, 14.5, 15.5, 16.5 and 17.5 us
vod od 0 pwl(0 0 12.85u 0 12.851u -1m 13.85u -1m 13.851u 1m 14.85u 1m 14.851u -1m 15.85u -1m 15.851u 1m)

* low common mode
vcm_low cm_low 0 {cm_low}
sreset_low cm_low inp_low reset 0 swreset
rdc_low cm_low inp_low 1g
cerr_low inp_low 0 0.5p
vkick_low inp_low inpin_low 0
binn_low innsrc_low 0 v = {cm_low} - v(od) + v(acc_low)
rinn_low innsrc_low inn_low 1k
cinn_low inn_low 0 100p
bsearch_low 0 acc_low i = 10u * v(step) * (v(cmp_low) > {vdd/2} ? 1 : -1)
cacc_low acc_low 0 1p
racc_low acc_low 0 1t
xlow vdd 0 inpin_low inn_low clk en cmp_low clkd_low abord_comp
cclkd_low clkd_low 0 20f

* high common mode, above vdd at tt and ss_cold but kept as the specified range
vcm_high cm_high 0 {cm_high}
sreset_high cm_high inp_high reset 0 swreset
rdc_high cm_high inp_high 1g
cerr_high inp_high 0 0.5p
vkick_high inp_high inpin_high 0
binn_high innsrc_high 0 v = {cm_high} - v(od) + v(acc_high)
rinn_high innsrc_high inn_high 1k
cinn_high inn_high 0 100p
bsearch_high 0 acc_high i = 10u * v(step) * (v(cmp_high) > {vdd/2} ? 1 : -1)
cacc_high acc_high 0 1p
racc_high acc_high 0 1t
xhigh vdd 0 inpin_high inn_high clk en cmp_high clkd_high abord_comp
cclkd_high clkd_high 0 20f

* noise copies, clocked only for the .noise operating point
vclkn clknsrc 0 0
rclkn clknsrc clkn 1k
renn vdd enn 1k
* the clock gate's latch has no defined state at a dc point with clk high, so it is held here
venl_low xnlow.enl 0 {vdd}
venl_high xnhigh.enl 0 {vdd}
vnlow inpn_low 0 {cm_low} ac 1
vnlowref innn_low 0 {cm_low}
xnlow vdd 0 inpn_low innn_low clkn enn cmpn_low clkdn_low abord_comp
cclkdn_low clkdn_low 0 20f
vnhigh inpn_high 0 {cm_high} ac 1
vnhighref innn_high 0 {cm_high}
xnhigh vdd 0 inpn_high innn_high clkn enn cmpn_high clkdn_high abord_comp
cclkdn_high clkdn_high 0 20f

.control
save vdd clk cmp_low cmp_high clkd_low inp_low inn_low inp_high inn_high i(vkick_low) i(vkick_high)
tran 0.2n 18u
define larger(a, b) (a + b + abs(a - b)) / 2
let half = v(vdd)[0]/2

* decision time, 1 mV either side of the threshold
meas tran rise_low trig v(clk) val=$&half rise=15 targ v(cmp_low) val=$&half rise=1 td=14.4u
meas tran fall_low trig v(clk) val=$&half rise=16 targ v(cmp_low) val=$&half fall=1 td=15.4u
meas tran rise_high trig v(clk) val=$&half rise=15 targ v(cmp_high) val=$&half rise=1 td=14.4u
meas tran fall_high trig v(clk) val=$&half rise=16 targ v(cmp_high) val=$&half fall=1 td=15.4u
let t_dec_low_ns = larger(rise_low, fall_low) * 1e9
let t_dec_high_ns = larger(rise_high, fall_high) * 1e9

* every firing must land on the right side, and none while en is low
meas tran c14l find v(cmp_low) at=13.9u
meas tran c15l find v(cmp_low) at=14.9u
meas tran c16l find v(cmp_low) at=15.9u
meas tran c17l find v(cmp_low) at=16.9u
meas tran c18l find v(cmp_low) at=17.9u
meas tran c14h find v(cmp_high) at=13.9u
meas tran c15h find v(cmp_high) at=14.9u
meas tran c16h find v(cmp_high) at=15.9u
meas tran c17h find v(cmp_high) at=16.9u
meas tran c18h find v(cmp_high) at=17.9u
let decision_errors = (c14l gt half) + (c15l lt half) + (c16l gt half) + (c17l gt half) + (c18l lt half)
let decision_errors = decision_errors + (c14h gt half) + (c15h lt half) + (c16h gt half) + (c17h gt half) + (c18h lt half)

* offset, midway between the two overdrives as they stood at the pins
let diff_low = v(inp_low) - v(inn_low)
let diff_high = v(inp_high) - v(inn_high)
meas tran above_low find diff_low at=14.499u
meas tran below_low find diff_low at=15.499u
meas tran above_high find diff_high at=14.499u
meas tran below_high find diff_high at=15.499u
let offset_low_mv = (above_low + below_low) * 500
let offset_high_mv = (above_high + below_high) * 500
let offset_mv = larger(abs(offset_low_mv), abs(offset_high_mv))

* kickback, from the clock edge to the rise of clkd when the dac reset closes
meas tran clkd15_low when v(clkd_low)=$&half rise=15
meas tran clkd16_low when v(clkd_low)=$&half rise=16
let charge_low = integ(i(vkick_low))
let charge_high = integ(i(vkick_high))
meas tran q15l_start find charge_low at=14.499u
meas tran q15l_end find charge_low at=$&clkd15_low
meas tran q15l_max max charge_low from=14.499u to=$&clkd15_low
meas tran q15l_min min charge_low from=14.499u to=$&clkd15_low
meas tran q16l_start find charge_low at=15.499u
meas tran q16l_end find charge_low at=$&clkd16_low
meas tran q16l_max max charge_low from=15.499u to=$&clkd16_low
meas tran q16l_min min charge_low from=15.499u to=$&clkd16_low
meas tran q15h_start find charge_high at=14.499u
meas tran q15h_end find charge_high at=$&clkd15_low
meas tran q15h_max max charge_high from=14.499u to=$&clkd15_low
meas tran q15h_min min charge_high from=14.499u to=$&clkd15_low
meas tran q16h_start find charge_high at=15.499u
meas tran q16h_end find charge_high at=$&clkd16_low
meas tran q16h_max max charge_high from=15.499u to=$&clkd16_low
meas tran q16h_min min charge_high from=15.499u to=$&clkd16_low
let kick_low_fc = larger(abs(q15l_end - q15l_start), abs(q16l_end - q16l_start)) * 1e15
let kick_high_fc = larger(abs(q15h_end - q15h_start), abs(q16h_end - q16h_start)) * 1e15
let kick_fc = larger(kick_low_fc, kick_high_fc)
let peak_low = larger(larger(q15l_max - q15l_start, q15l_start - q15l_min), larger(q16l_max - q16l_start, q16l_start - q16l_min))
let peak_high = larger(larger(q15h_max - q15h_start, q15h_start - q15h_min), larger(q16h_max - q16h_start, q16h_start - q16h_min))
let kick_peak_fc = larger(peak_low, peak_high) * 1e15

* clkd, taken while en is low
meas tran clkd_rise trig v(clk) val=$&half rise=17 targ v(clkd_low) val=$&half rise=17
meas tran clkd_fall trig v(clk) val=$&half fall=17 targ v(clkd_low) val=$&half fall=17
let clkd_delay_ns = clkd_rise * 1e9
let clkd_fall_ns = clkd_fall * 1e9

* noise is an estimate from .noise, because ngspice has no periodic noise analysis
* the copies sit at the balance point of the latch with clk high and equal inputs, and the
* input-referred density is integrated from 10 kHz, below which it stays put through a
* calibration like offset, up to 1/(2 t), with t the decision time found above
* a mismatch sample has no such point at equal inputs, and its latch settles to one side, so
* the estimate is printed only where the operating point is balanced
let band_low = 0.5 / larger(rise_low, fall_low)
let band_high = 0.5 / larger(rise_high, fall_high)
set band_low = $&band_low
set band_high = $&band_high
let high_level = v(vdd)[0]
alter vclkn dc = $&high_level
save all
op
let split_low = abs(v(xnlow.x) - v(xnlow.y))
let split_high = abs(v(xnhigh.x) - v(xnhigh.y))
noise v(xnlow.x, xnlow.y) vnlow dec 20 10k $band_low
noise v(xnhigh.x, xnhigh.y) vnhigh dec 20 10k $band_high
setplot tran1
let balanced = (op1.split_low lt 0.01) * (op1.split_high lt 0.01)
let noise_low_est_dotnoise_uv = noise2.inoise_total * 1e6
let noise_high_est_dotnoise_uv = noise4.inoise_total * 1e6
let noise_est_dotnoise_uv = larger(noise_low_est_dotnoise_uv, noise_high_est_dotnoise_uv)

print t_dec_low_ns t_dec_high_ns decision_errors
print offset_mv offset_low_mv offset_high_mv
print kick_fc kick_low_fc kick_high_fc kick_peak_fc
print clkd_delay_ns clkd_fall_ns
if balanced
  print noise_est_dotnoise_uv noise_low_est_dotnoise_uv noise_high_est_dotnoise_uv
else
  echo no noise estimate because the latch settled to one side at the operating point
end
.endc
.end

abord_comp block testbench
* the two common modes span the input node over calibration at all three corners (0.44 V at ss_cold to
* 1.07 V at ff_hot, from the calibrate bench's runs), so each corner is held over more than its own range
.param cm_low=0.44
.param cm_high=1.07
.include $ROOT/benches/clock_1mhz.inc

* ngspice sets trtol=1 in decks with XSPICE devices; this deck has none, and the comparator's
* regeneration and the clkd detector's switching stopped it with 'timestep too small' at the default
* tolerance (7), so it is set to 1 here as in the whole-DAC deck. KLU in place of SPARSE takes
* about a tenth less time with the same figures
.option trtol=1 klu
.include $ROOT/spice/abord_mirror.spice

vdd vdd 0 {vdd}

* clock and enable from the pads
xclk clksrc 0 abord_clock_1mhz
rclk clksrc clk 1k
cclk clk 0 50f
ven ensrc 0 pwl(0 {vdd} 11.6u {vdd} 11.6002u 0 12.6u 0 12.6002u {vdd})
ren ensrc en 1k
cen en 0 20f

* threshold search, one halving step after each firing from the third to the ninth; it spans
* +-1.6 mV, above the offset limit, to 0.0125 mV. An offset beyond the span ends the search near
* its end, above the limit, so the row still fails on it. The first firing is left out, because
* the storage before it starts from the operating point, not from a clock's reset.
vstep step 0 pwl(0 0
+ 2.7u 0 2.701u 0.8m 2.8u 0.8m 2.801u 0
+ 3.7u 0 3.701u 0.4m 3.8u 0.4m 3.801u 0
+ 4.7u 0 4.701u 0.2m 4.8u 0.2m 4.801u 0
+ 5.7u 0 5.701u 0.1m 5.8u 0.1m 5.801u 0
+ 6.7u 0 6.701u 0.05m 6.8u 0.05m 6.801u 0
+ 7.7u 0 7.701u 0.025m 7.8u 0.025m 7.801u 0
+ 8.7u 0 8.701u 0.0125m 8.8u 0.0125m 8.801u 0)

* overdrive about the threshold for the firings at 9.5, 10.5, 11.5, 12.5 and 13.5 us
vod od 0 pwl(0 0 8.85u 0 8.851u -1m 9.85u -1m 9.851u 1m 10.85u 1m 10.851u -1m 11.85u -1m 11.851u 1m)

* The error node is loaded as in the core: the mirror's reset and dump-join switch cells (the join
* open, its bleed off), and the output cascode's drain and wiring. The error node's swing per unit
* of current in the model's decks gives 1.9 to 4.1 pF over the corners, so 2 pF in all is taken,
* where a switch's charge moves the node most. The DAC's error current flows into it throughout,
* through the reset to the input node while CLKD is high and onto the node as a ramp once the
* reset opens. The test current is 4.5 nA a mV of search, so that at 2 pF it moves the error node
* by about that much over the 0.44 us from the reset's opening to the decision. The threshold is
* read as the error node less the input node at the decision, as the calibrate bench reads the swing.
* The reset follows the copy's clkd while en is high, as the sequencer drives it (about 2 ns later).

* low common mode
vcm_low cm_low 0 {cm_low}
rinn_low cm_low inn_low 1k
cinn_low inn_low 0 100p
xreset_low vdd 0 rst_low err_low inn_low abord_mirror_reset
xjoin_low vdd 0 0 0 0 err_low inn_low abord_mirror_join
cerr_low err_low 0 1.7p
brst_low rstsrc_low 0 v = v(clkd_low) * v(ensrc) / {vdd}
rrst_low rstsrc_low rst_low 1k
crst_low rst_low 0 2p
bsig_low 0 err_low i = 4.5u * (v(od) - v(acc_low))
bsearch_low 0 acc_low i = 10u * v(step) * (v(cmp_low) > {vdd/2} ? 1 : -1)
cacc_low acc_low 0 1p
racc_low acc_low 0 1t
vkick_low err_low inp_low 0
xlow vdd 0 inp_low inn_low clk en cmp_low clkd_low abord_comp
cclkd_low clkd_low 0 20f

* high common mode
vcm_high cm_high 0 {cm_high}
rinn_high cm_high inn_high 1k
cinn_high inn_high 0 100p
xreset_high vdd 0 rst_high err_high inn_high abord_mirror_reset
xjoin_high vdd 0 0 0 0 err_high inn_high abord_mirror_join
cerr_high err_high 0 1.7p
brst_high rstsrc_high 0 v = v(clkd_high) * v(ensrc) / {vdd}
rrst_high rstsrc_high rst_high 1k
crst_high rst_high 0 2p
bsig_high 0 err_high i = 4.5u * (v(od) - v(acc_high))
bsearch_high 0 acc_high i = 10u * v(step) * (v(cmp_high) > {vdd/2} ? 1 : -1)
cacc_high acc_high 0 1p
racc_high acc_high 0 1t
vkick_high err_high inp_high 0
xhigh vdd 0 inp_high inn_high clk en cmp_high clkd_high abord_comp
cclkd_high clkd_high 0 20f

.control
save vdd clk en cmp_low cmp_high clkd_low clkd_high err_low inn_low err_high inn_high rst_low rst_high i(vkick_low) i(vkick_high) i(vdd)
tran 20n 14u
define larger(a, b) (a + b + abs(a - b)) / 2
let half = v(vdd)[0]/2

* decision time, 1 mV either side of the threshold
meas tran rise_low trig v(clk) val=$&half rise=11 targ v(cmp_low) val=$&half rise=1 td=10.4u
meas tran fall_low trig v(clk) val=$&half rise=12 targ v(cmp_low) val=$&half fall=1 td=11.4u
meas tran rise_high trig v(clk) val=$&half rise=11 targ v(cmp_high) val=$&half rise=1 td=10.4u
meas tran fall_high trig v(clk) val=$&half rise=12 targ v(cmp_high) val=$&half fall=1 td=11.4u
let t_dec_low_ns = larger(rise_low, fall_low) * 1e9
let t_dec_high_ns = larger(rise_high, fall_high) * 1e9

* every firing must land on the right side, and none while en is low
meas tran c14l find v(cmp_low) at=9.9u
meas tran c15l find v(cmp_low) at=10.9u
meas tran c16l find v(cmp_low) at=11.9u
meas tran c17l find v(cmp_low) at=12.9u
meas tran c18l find v(cmp_low) at=13.9u
meas tran c14h find v(cmp_high) at=9.9u
meas tran c15h find v(cmp_high) at=10.9u
meas tran c16h find v(cmp_high) at=11.9u
meas tran c17h find v(cmp_high) at=12.9u
meas tran c18h find v(cmp_high) at=13.9u
let decision_errors = (c14l gt half) + (c15l lt half) + (c16l gt half) + (c17l gt half) + (c18l lt half)
let decision_errors = decision_errors + (c14h gt half) + (c15h lt half) + (c16h gt half) + (c17h gt half) + (c18h lt half)

* threshold, midway between the two overdrives as they stood on the error node at the decisions
let diff_low = v(err_low) - v(inn_low)
let diff_high = v(err_high) - v(inn_high)
meas tran above_low find diff_low at=10.499u
meas tran below_low find diff_low at=11.499u
meas tran above_high find diff_high at=10.499u
meas tran below_high find diff_high at=11.499u
let offset_low_mv = (above_low + below_low) * 500
let offset_high_mv = (above_high + below_high) * 500
let offset_mv = larger(abs(offset_low_mv), abs(offset_high_mv))

* kickback, from the clock edge to the rise of the copy's own clkd, when the dac reset closes
meas tran clkd15_low when v(clkd_low)=$&half rise=11
meas tran clkd16_low when v(clkd_low)=$&half rise=12
meas tran clkd15_high when v(clkd_high)=$&half rise=11
meas tran clkd16_high when v(clkd_high)=$&half rise=12
let charge_low = integ(i(vkick_low))
let charge_high = integ(i(vkick_high))
meas tran q15l_start find charge_low at=10.499u
meas tran q15l_end find charge_low at=$&clkd15_low
meas tran q15l_max max charge_low from=10.499u to=$&clkd15_low
meas tran q15l_min min charge_low from=10.499u to=$&clkd15_low
meas tran q16l_start find charge_low at=11.499u
meas tran q16l_end find charge_low at=$&clkd16_low
meas tran q16l_max max charge_low from=11.499u to=$&clkd16_low
meas tran q16l_min min charge_low from=11.499u to=$&clkd16_low
meas tran q15h_start find charge_high at=10.499u
meas tran q15h_end find charge_high at=$&clkd15_high
meas tran q15h_max max charge_high from=10.499u to=$&clkd15_high
meas tran q15h_min min charge_high from=10.499u to=$&clkd15_high
meas tran q16h_start find charge_high at=11.499u
meas tran q16h_end find charge_high at=$&clkd16_high
meas tran q16h_max max charge_high from=11.499u to=$&clkd16_high
meas tran q16h_min min charge_high from=11.499u to=$&clkd16_high
let kick_low_fc = larger(abs(q15l_end - q15l_start), abs(q16l_end - q16l_start)) * 1e15
let kick_high_fc = larger(abs(q15h_end - q15h_start), abs(q16h_end - q16h_start)) * 1e15
let kick_fc = larger(kick_low_fc, kick_high_fc)
let peak_low = larger(larger(q15l_max - q15l_start, q15l_start - q15l_min), larger(q16l_max - q16l_start, q16l_start - q16l_min))
let peak_high = larger(larger(q15h_max - q15h_start, q15h_start - q15h_min), larger(q16h_max - q16h_start, q16h_start - q16h_min))
let kick_peak_fc = larger(peak_low, peak_high) * 1e15

* clkd, taken while en is low
meas tran clkd_rise trig v(clk) val=$&half rise=13 targ v(clkd_low) val=$&half rise=13
meas tran clkd_fall trig v(clk) val=$&half fall=13 targ v(clkd_low) val=$&half fall=13
let clkd_delay_ns = clkd_rise * 1e9
let clkd_fall_ns = clkd_fall * 1e9

* supply current of one copy, enabled and clocked, and disabled with the clock running
meas tran supply_both avg i(vdd) from=8u to=9u
meas tran idle_both avg i(vdd) from=12u to=12.5u
let supply_ua = -supply_both * 0.5e6
let idle_ua = -idle_both * 0.5e6

print t_dec_low_ns t_dec_high_ns decision_errors
print offset_mv offset_low_mv offset_high_mv
print kick_fc kick_low_fc kick_high_fc kick_peak_fc
print clkd_delay_ns clkd_fall_ns
print supply_ua idle_ua
.endc
.end

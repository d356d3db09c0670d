abord_seq smoke test through d_cosim with a behavioural comparator

.param vdd=1.2 first=15 second=30
.include $ROOT/spice/abord_seq.spice

vdd vdd 0 {vdd}

* clocks, CLKD 100 ns after CLK
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {0.5u-200p} 1u)
rclk clk_src clk 1k
vclkd clkd_src 0 pulse(0 {vdd} 100n 200p 200p {0.5u-200p} 1u)
rclkd clkd_src clkd 1k

* Pin edges land 10 ns after a CLKD edge, the worst phase for the count.
vrst_n rst_n_src 0 pwl(0 0 10.11u 0 10.1102u {vdd} 240.11u {vdd} 240.1102u 0 245.11u 0 245.1102u {vdd})
rrst_n rst_n_src rst_n 1k
vrange range_src 0 pwl(0 {vdd} 100.11u {vdd} 100.1102u 0 310.11u 0 310.1102u {vdd})
rrange range_src range 1k

* code 0xa5, then 0x3c from 95 us
vd7 d7_src 0 pwl(0 {vdd} 95u {vdd} 95.0002u 0)
vd6 d6_src 0 0
vd5 d5_src 0 {vdd}
vd4 d4_src 0 pwl(0 0 95u 0 95.0002u {vdd})
vd3 d3_src 0 pwl(0 0 95u 0 95.0002u {vdd})
vd2 d2_src 0 {vdd}
vd1 d1_src 0 0
vd0 d0_src 0 pwl(0 {vdd} 95u {vdd} 95.0002u 0)
rd7 d7_src d7 1k
rd6 d6_src d6 1k
rd5 d5_src d5 1k
rd4 d4_src d4 1k
rd3 d3_src d3 1k
rd2 d2_src d2 1k
rd1 d1_src d1 1k
rd0 d0_src d0 1k

xseq vdd 0 clkd rst_n range cmp d7 d6 d5 d4 d3 d2 d1 d0
+ lsb_load3 lsb_load2 lsb_load1 lsb_load0 msb_load3 msb_load2 msb_load1 msb_load0
+ msb_sub3 msb_sub2 msb_sub1 msb_sub0 half3 half2 half1 half0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0
+ reset join comp_en range_q ready calfail abord_seq

* Target code of each MSB in the four runs of the search: release with
* RANGE high, RANGE low, release with bit 5 flipping at code 0, and RANGE
* high with bit 6 never flipping (a target of 32).
vtarget4 target4 0 pwl(0 {first} 100u {first} 100.01u {second} 240u {second} 240.01u 15)
vtarget5 target5 0 pwl(0 {first} 100u {first} 100.01u {second} 240u {second} 240.01u 0 310u 0 310.01u 15)
vtarget6 target6 0 pwl(0 {first} 100u {first} 100.01u {second} 240u {second} 240.01u 15 310u 15 310.01u 32)
vtarget7 target7 0 pwl(0 {first} 100u {first} 100.01u {second} 240u {second} 240.01u 15)

* decoded outputs
.func on(x) = u(x - {vdd/2})
.func code(b4, b3, b2, b1, b0) = 16*on(b4) + 8*on(b3) + 4*on(b2) + 2*on(b1) + on(b0)
bcode4 code4 0 v = code(v(trim4_4), v(trim4_3), v(trim4_2), v(trim4_1), v(trim4_0))
bcode5 code5 0 v = code(v(trim5_4), v(trim5_3), v(trim5_2), v(trim5_1), v(trim5_0))
bcode6 code6 0 v = code(v(trim6_4), v(trim6_3), v(trim6_2), v(trim6_1), v(trim6_0))
bcode7 code7 0 v = code(v(trim7_4), v(trim7_3), v(trim7_2), v(trim7_1), v(trim7_0))
bload load 0 v = 16*code(0, v(msb_load3), v(msb_load2), v(msb_load1), v(msb_load0))
+ + code(0, v(lsb_load3), v(lsb_load2), v(lsb_load1), v(lsb_load0))
bsub sub 0 v = code(0, v(msb_sub3), v(msb_sub2), v(msb_sub1), v(msb_sub0))
bhalf half 0 v = code(0, v(half3), v(half2), v(half1), v(half0))

* comparator stand-in, short while the code under test is below its target
bshort short 0 v = {vdd} * (on(v(msb_sub0)) * (v(code4) < v(target4))
+ + on(v(msb_sub1)) * (v(code5) < v(target5))
+ + on(v(msb_sub2)) * (v(code6) < v(target6))
+ + on(v(msb_sub3)) * (v(code7) < v(target7)))
ain [short clk] [short_bit clk_bit] stand_in_in
.model stand_in_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
alatch short_bit clk_bit NULL NULL cmp_bit NULL stand_in_latch
.model stand_in_latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
aout [cmp_bit] [cmp_src] stand_in_out
.model stand_in_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
rcmp cmp_src cmp 1k

.control
tran 5n 410u

* release with RANGE high
meas tran pin_release when v(rst_n)=0.6 rise=1
meas tran ready_release when v(ready)=0.6 rise=1
meas tran range_q_in_reset find v(range_q) at=9u
meas tran code4_release find v(code4) at=90u
meas tran code5_release find v(code5) at=90u
meas tran code6_release find v(code6) at=90u
meas tran code7_release find v(code7) at=90u
meas tran calfail_release find v(calfail) at=90u

* steering in reset and during each search
meas tran load_reset find v(load) at=5u
meas tran sub_reset find v(sub) at=5u
meas tran half_reset find v(half) at=5u
meas tran load_bit4 find v(load) at=20u
meas tran sub_bit4 find v(sub) at=20u
meas tran half_bit4 find v(half) at=20u
meas tran load_bit5 find v(load) at=45u
meas tran sub_bit5 find v(sub) at=45u
meas tran half_bit5 find v(half) at=45u
meas tran load_bit6 find v(load) at=60u
meas tran sub_bit6 find v(sub) at=60u
meas tran half_bit6 find v(half) at=60u
meas tran load_bit7 find v(load) at=80u
meas tran sub_bit7 find v(sub) at=80u
meas tran half_bit7 find v(half) at=80u
meas tran comp_en_search find v(comp_en) at=80u

* conversion
meas tran load_a5 find v(load) at=94.5u
meas tran load_3c find v(load) at=96.5u
meas tran sub_conversion find v(sub) at=94.5u
meas tran half_conversion find v(half) at=94.5u
meas tran join_conversion find v(join) at=94.5u
meas tran comp_en_conversion find v(comp_en) at=94.5u
meas tran reset_conversion max v(reset) from=85u to=100u

* RANGE falls in conversion
meas tran pin_range when v(range)=0.6 fall=1
meas tran ready_drop when v(ready)=0.6 fall=1
meas tran range_q_drop when v(range_q)=0.6 fall=1
meas tran ready_range when v(ready)=0.6 rise=2
meas tran code4_range find v(code4) at=238u
meas tran code5_range find v(code5) at=238u
meas tran code6_range find v(code6) at=238u
meas tran code7_range find v(code7) at=238u
meas tran calfail_range find v(calfail) at=238u

* release with bit 5 flipping at code 0
meas tran pin_low when v(rst_n)=0.6 rise=2
meas tran ready_low when v(ready)=0.6 rise=3
meas tran code4_low find v(code4) at=308u
meas tran code5_low find v(code5) at=308u
meas tran code6_low find v(code6) at=308u
meas tran code7_low find v(code7) at=308u
meas tran calfail_low find v(calfail) at=308u

* RANGE rises with bit 6 never flipping
meas tran pin_high when v(range)=0.6 rise=1
meas tran calfail_clear when v(calfail)=0.6 fall=1
meas tran ready_high when v(ready)=0.6 rise=4
meas tran code4_high find v(code4) at=408u
meas tran code5_high find v(code5) at=408u
meas tran code6_high find v(code6) at=408u
meas tran code7_high find v(code7) at=408u
meas tran calfail_high find v(calfail) at=408u

* Clocks are counted from the CLKD edge that the pin just missed.
let release_to_ready_us = (ready_release - pin_release) / 1u
let clocks_release = (ready_release - pin_release + 10n) / 1u
let clocks_range = (ready_range - pin_range + 10n) / 1u
let clocks_low = (ready_low - pin_low + 10n) / 1u
let clocks_high = (ready_high - pin_high + 10n) / 1u
let ready_drop_clocks = (ready_drop - pin_range + 10n) / 1u
let range_q_after_ready_ns = (range_q_drop - ready_drop) / 1n
let calfail_clear_clocks = (calfail_clear - pin_high + 10n) / 1u
print range_q_in_reset release_to_ready_us
print clocks_release code4_release code5_release code6_release code7_release calfail_release
print load_reset sub_reset half_reset load_bit4 sub_bit4 half_bit4 load_bit5 sub_bit5 half_bit5
print load_bit6 sub_bit6 half_bit6 load_bit7 sub_bit7 half_bit7 comp_en_search
print load_a5 load_3c sub_conversion half_conversion join_conversion comp_en_conversion reset_conversion
print ready_drop_clocks range_q_after_ready_ns
print clocks_range code4_range code5_range code6_range code7_range calfail_range
print clocks_low code4_low code5_low code6_low code7_low calfail_low
print calfail_clear_clocks clocks_high code4_high code5_high code6_high code7_high calfail_high
.endc
.end

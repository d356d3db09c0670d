.subckt abord_seq VDD VSS CLKD RST_N RANGE CMP D7 D6 D5 D4 D3 D2 D1 D0
+ LSB_LOAD3 LSB_LOAD2 LSB_LOAD1 LSB_LOAD0 MSB_LOAD3 MSB_LOAD2 MSB_LOAD1 MSB_LOAD0
+ MSB_SUB3 MSB_SUB2 MSB_SUB1 MSB_SUB0 HALF3 HALF2 HALF1 HALF0
+ TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0
+ TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0
+ RESET JOIN COMP_EN RANGE_Q READY CALFAIL

* estimated wire and gate load at the inputs
cclkd CLKD VSS 5f
crst_n RST_N VSS 5f
crange RANGE VSS 5f
ccmp CMP VSS 5f
cd7 D7 VSS 5f
cd6 D6 VSS 5f
cd5 D5 VSS 5f
cd4 D4 VSS 5f
cd3 D3 VSS 5f
cd2 D2 VSS 5f
cd1 D1 VSS 5f
cd0 D0 VSS 5f

* input bridges
ain [%vd(CLKD VSS) %vd(RST_N VSS) %vd(RANGE VSS) %vd(CMP VSS)
+ %vd(D7 VSS) %vd(D6 VSS) %vd(D5 VSS) %vd(D4 VSS) %vd(D3 VSS) %vd(D2 VSS) %vd(D1 VSS) %vd(D0 VSS)]
+ [clkd_bit rst_n_bit range_bit cmp_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer
aseq [clkd_bit rst_n_bit range_bit cmp_bit d7_bit d6_bit d5_bit d4_bit d3_bit d2_bit d1_bit d0_bit]
+ [lsb_load3_bit lsb_load2_bit lsb_load1_bit lsb_load0_bit msb_load3_bit msb_load2_bit msb_load1_bit msb_load0_bit
+ msb_sub3_bit msb_sub2_bit msb_sub1_bit msb_sub0_bit half3_bit half2_bit half1_bit half0_bit
+ trim4_4_bit trim4_3_bit trim4_2_bit trim4_1_bit trim4_0_bit trim5_4_bit trim5_3_bit trim5_2_bit trim5_1_bit trim5_0_bit
+ trim6_4_bit trim6_3_bit trim6_2_bit trim6_1_bit trim6_0_bit trim7_4_bit trim7_3_bit trim7_2_bit trim7_1_bit trim7_0_bit
+ reset_bit join_bit comp_en_bit range_q_bit ready_bit calfail_bit] seq_logic
* output delay: the clock-to-output delay of the routed sequencer at the slow corner (flow bench, 1.98 ns)
.model seq_logic d_cosim simulation="ivlng" delay=2n sim_args=["$ROOT/build/abord_seq.vvp"]

* output drivers
aout [lsb_load3_bit lsb_load2_bit lsb_load1_bit lsb_load0_bit msb_load3_bit msb_load2_bit msb_load1_bit msb_load0_bit
+ msb_sub3_bit msb_sub2_bit msb_sub1_bit msb_sub0_bit half3_bit half2_bit half1_bit half0_bit
+ trim4_4_bit trim4_3_bit trim4_2_bit trim4_1_bit trim4_0_bit trim5_4_bit trim5_3_bit trim5_2_bit trim5_1_bit trim5_0_bit
+ trim6_4_bit trim6_3_bit trim6_2_bit trim6_1_bit trim6_0_bit trim7_4_bit trim7_3_bit trim7_2_bit trim7_1_bit trim7_0_bit
+ reset_bit join_bit comp_en_bit range_q_bit ready_bit calfail_bit]
+ [%vd(LSB_LOAD3 VSS) %vd(LSB_LOAD2 VSS) %vd(LSB_LOAD1 VSS) %vd(LSB_LOAD0 VSS)
+ %vd(MSB_LOAD3 VSS) %vd(MSB_LOAD2 VSS) %vd(MSB_LOAD1 VSS) %vd(MSB_LOAD0 VSS)
+ %vd(MSB_SUB3 VSS) %vd(MSB_SUB2 VSS) %vd(MSB_SUB1 VSS) %vd(MSB_SUB0 VSS)
+ %vd(HALF3 VSS) %vd(HALF2 VSS) %vd(HALF1 VSS) %vd(HALF0 VSS)
+ %vd(TRIM4_4 VSS) %vd(TRIM4_3 VSS) %vd(TRIM4_2 VSS) %vd(TRIM4_1 VSS) %vd(TRIM4_0 VSS)
+ %vd(TRIM5_4 VSS) %vd(TRIM5_3 VSS) %vd(TRIM5_2 VSS) %vd(TRIM5_1 VSS) %vd(TRIM5_0 VSS)
+ %vd(TRIM6_4 VSS) %vd(TRIM6_3 VSS) %vd(TRIM6_2 VSS) %vd(TRIM6_1 VSS) %vd(TRIM6_0 VSS)
+ %vd(TRIM7_4 VSS) %vd(TRIM7_3 VSS) %vd(TRIM7_2 VSS) %vd(TRIM7_1 VSS) %vd(TRIM7_0 VSS)
+ %vd(RESET VSS) %vd(JOIN VSS) %vd(COMP_EN VSS) %vd(RANGE_Q VSS) %vd(READY VSS) %vd(CALFAIL VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends

.include spice/abord_bias.spice
.include spice/abord_lsb.spice
.include spice/abord_core.spice
.include spice/abord_comp.spice
.include spice/abord_seq.spice

.subckt abord VDD VSS IOUT IREF CLK RST_N RANGE D7 D6 D5 D4 D3 D2 D1 D0 READY CALFAIL

xbias VDD VSS IREF range_q vbn vbc vrefd abord_bias

xlsb VDD VSS vbn vbc IOUT in lsb_load3 lsb_load2 lsb_load1 lsb_load0 abord_lsb

xcore VDD VSS vbn vbc vrefd IOUT in err
+ msb_load3 msb_load2 msb_load1 msb_load0 msb_sub3 msb_sub2 msb_sub1 msb_sub0 half3 half2 half1 half0
+ trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 reset join abord_core

xcomp VDD VSS err in CLK comp_en cmp clkd abord_comp

xseq VDD VSS clkd RST_N RANGE cmp D7 D6 D5 D4 D3 D2 D1 D0
+ lsb_load3 lsb_load2 lsb_load1 lsb_load0 msb_load3 msb_load2 msb_load1 msb_load0
+ msb_sub3 msb_sub2 msb_sub1 msb_sub0 half3 half2 half1 half0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0
+ reset join comp_en range_q READY CALFAIL abord_seq

* estimated wire load of the output rail to the pad
cwo IOUT VSS 200f
* estimated pad wiring of the clock and control pins
cwclk CLK VSS 50f
cwrst RST_N VSS 50f
cwrange RANGE VSS 50f
.ends

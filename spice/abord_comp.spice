.subckt abord_comp VDD VSS INP INN CLK EN CMP CLKD

* clock and enable buffers
xckb_n ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, minimum length
xckb_p ckb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for a centred threshold
xck_n ck ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xck_p ck ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
cck ck VSS 5f ; estimated wire load
xenb_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenb_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xen_n en enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xen_p en enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; also feeds the tail bias, a few mV drop at 5 uA

* clock gate
* en is latched while clk is low, so an en edge in the high half (the sequencer moves en on clkd)
* starts no firing and cuts none short.
xtgi_n en ckb enl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xtgi_p en ck enl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenlb_n enlb enl VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenlb_p enlb enl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xenlf_n enlf enlb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xenlf_p enlf enlb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xtgf_n enlf ck enl VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xtgf_p enlf ckb enl VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic

* firing, from the rise of clk to the rise of clkd
* the latch resets as clkd rises, early in the offset storage, so its reset kick on the last stage
* settles before the storage opens.
xfireb_na fireb ck fireb_n VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stack of three at 1.5 times the inverter width
xfireb_nb fireb_n enl fireb_m VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stack of three at 1.5 times the inverter width
xfireb_nc fireb_m st VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stack of three at 1.5 times the inverter width
xfireb_pa fireb ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xfireb_pb fireb enl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xfireb_pc fireb st VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xfire_n fire fireb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the tail switch and the resets in about 0.1 ns
xfire_p fire fireb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
cfire fire VSS 5f ; estimated wire load

* offset storage, while clk and clkd are both high, and throughout while en is low
* it opens as clk falls, 54 to 84 ns before the dac's reset opens on the fall of clkd (comparator bench over
* the three corners), so the
* switches' charge lands while the error node is still tied to the input node.
xazb_na azb ck azb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair at twice the inverter width
xazb_nb azb_n CLKD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair at twice the inverter width
xazb_nc azb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xazb_pa azb_p ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xazb_pb azb_p CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xazb_pc azb enb azb_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
cazb azb VSS 5f ; estimated wire load

* bias, off while en is low
xbias_r en vb VSS rhigh w=0.5u l=135u ; about 400 kohm, 1.5 to 5 uA over the corners
xbias_d vb vb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same w and l as the stage tails, 1:1

* preamplifier
* the dac's reset ties INP to INN while clkd is high, a true zero each clock, so the offset is stored
* there: each stage's inputs are tied to its own outputs, and the coupling capacitors keep what the
* stages differ by. a pair that reached 1.2 mV alone would need some hundreds of um2.
* stage 1
xc1a g1a INP cap_cmim w=14u l=14u ; 0.3 pF, its sampled kT/C is the larger part of the noise
xc1b g1b INN cap_cmim w=14u l=14u ; matches xc1a
xm1a d1a g1a t1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; w/l of 2 in weak inversion, l=1u for its output resistance, small gate against xc1a
xm1b d1b g1b t1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xm1a
xt1 t1 vb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same as the bias diode, about 2 uA at tt
xr1a VDD d1a VSS rhigh w=0.5u l=190u ; about 570 kohm, a drop of 0.4 to 0.7 V; rhigh like the bias resistor, so the drop follows vdd less a vgs
xr1b VDD d1b VSS rhigh w=0.5u l=190u ; matches xr1a
xs1a d1a azb g1a VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum pmos, passes the stored point of 0.6 to 0.7 V; its charge injection is residual offset
xs1b d1b azb g1b VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; matches xs1a

* stage 2
xc2a g2a d1a cap_cmim w=8.2u l=8.2u ; 0.1 pF, 0.82 to 0.86 of the swing reaches the next gate
xc2b g2b d1b cap_cmim w=8.2u l=8.2u ; matches xc2a
xm2a d2a g2a t2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm1a
xm2b d2b g2b t2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm1a
xt2 t2 vb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xt1
xr2a VDD d2a VSS rhigh w=0.5u l=190u ; as xr1a
xr2b VDD d2b VSS rhigh w=0.5u l=190u ; as xr1a
xs2a d2a azb g2a VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xs1a
xs2b d2b azb g2b VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xs1a

* stage 3
xc3a g3a d2a cap_cmim w=8.2u l=8.2u ; as xc2a
xc3b g3b d2b cap_cmim w=8.2u l=8.2u ; as xc2a
xm3a d3a g3a t3 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm1a
xm3b d3b g3b t3 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as xm1a
xt3 t3 vb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xt1
xr3a VDD d3a VSS rhigh w=0.5u l=190u ; as xr1a
xr3b VDD d3b VSS rhigh w=0.5u l=190u ; as xr1a
xs3a d3a azb g3a VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xs1a
xs3b d3b azb g3b VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; as xs1a

* strongarm
* p and q have no reset of their own. they charge to vdd - vt through the latch nmos while fire
* is low, so the latch nmos conduct from the start of a firing and the latch decides sooner.
xtail tail vb tailm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the bias diode
xtailsw tailm fire VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wide, a few mV at the pair's current
xin_p p d3b tail VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2, its offset is divided by the preamplifier's gain of 150 or more
xin_n q d3a tail VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xin_p
xlat_np x y p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, for little load on x and y
xlat_nq y x q VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xlat_np
xlat_px x y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, for little load on x and y
xlat_py y x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xlat_px
xrst_x x fire VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; resets x well within the low half
xrst_y y fire VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; matches xrst_x
cx x VSS 1f ; estimated wire load
cy y VSS 1f ; matches cx
cp p VSS 0.5f ; estimated wire load
cq q VSS 0.5f ; matches cp
ctail tail VSS 0.5f ; estimated wire load

* latch outputs
* x and y see only equal inverters, because a load that follows the held state gives the
* comparator a memory of its last decision.
xxb_n xb x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold a little below vdd/2
xxb_p xb x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold a little below vdd/2
xyb_n yb y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xxb_n
xyb_p yb y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xxb_p

* sr latch
xholdb_na holdb xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xholdb_nb holdb hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xholdb_pa holdb_p xb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xholdb_pb holdb hold holdb_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xhold_na hold yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xhold_nb hold holdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xhold_pa hold_p yb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xhold_pb hold holdb hold_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xcmp_n CMP holdb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sequencer input and its wire
xcmp_p CMP holdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos

* clkd delay
xdrv_n drv ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, the resistor is a light load
xdrv_p drv ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xres drv rc VSS rppd w=0.5u l=350u ; about 180 kohm, rppd for its small spread over process and temperature
xcap rc VSS cap_cmim w=17.3u l=17.3u ; 0.45 pF, linear so both edges match, 80 ns time constant at tt
* threshold detector: an inverter chain, so the ramp meets no regenerative fold (design notes, "Timestep
* failure at a CLKD edge" and "Stops in the CLKD detector's kick loop"). In place of hysteresis, a filter
* after the second stage: supply bounce as the chain switches can only make the second stage chatter for
* about a nanosecond while the ramp is within a few mV of the first threshold, and 3 ns of RC holds that
* below the third stage's threshold; the filtered edge (about 0.2 V/ns) is some 25 times steeper than
* the ramp, so no bounce of a few mV brings the third stage back
xdet1_n deta rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, limits the crowbar current of the slow input
xdet1_p deta rc VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 times the nmos puts the threshold near vdd/2
xdet2_n detb deta VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, sharpens the edge
xdet2_p detb deta VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xflt_r detb detf VSS rppd w=0.5u l=39u ; about 20 kohm, with xflt_c the 3 ns filter
xflt_c detf VSS cap_cmim w=10u l=10u ; about 0.15 pF
xdet3_n st detf VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xdet3_p st detf VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xclkd_n CLKD st VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sequencer clock input and its wire
xclkd_p CLKD st VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
cclkd CLKD VSS 5f ; estimated wire load
.ends

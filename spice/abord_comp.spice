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
xfireb_na fireb ck fireb_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair at twice the inverter width
xfireb_nb fireb_n enl VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pair at twice the inverter width
xfireb_pa fireb ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xfireb_pb fireb enl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xfire_n fire fireb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the tail switch and the resets in about 0.1 ns
xfire_p fire fireb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
cfire fire VSS 5f ; estimated wire load

* tail bias, off while en is low
xbias_r en vb VSS rhigh w=0.5u l=135u ; about 400 kohm, 1.5 to 5 uA over the corners
xbias_d vb vb VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; same l as the tail for a 1:2 mirror

* strongarm
* the tail is a current source. at the low common mode it stays in triode and the pair sets the
* current. at the high common mode it holds the pair to about 4 uA, so the tail node falls slowly
* and the pair draws little charge from INP before the latch decides.
xtail tail vb tailm VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the bias diode
xtailsw tailm fire VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; wide, a few mV at the pair's current
xin_p p INP tail VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u ; 0.2 um2 of gate for kickback, l=0.5u for its lower vt at 0.40 V
xin_n q INN tail VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u ; matches xin_p
* the dummies have source and drain on done. they hold an inversion layer until the latch has
* decided and then give it back, which cancels the charge that the pair goes on drawing while
* its drain and source fall to VSS.
xkick_p done INP done VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u ; same gate as the pair, so the charges track
xkick_n done INN done VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.14p ad=0.14p ps=1.48u pd=1.48u ; keeps the two inputs alike
* p and q have no reset of their own. they charge to vdd - vt through the latch nmos while fire
* is low, so the latch nmos conduct from the start of a firing and the latch decides sooner.
xlat_np x y p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, for little load on x and y
xlat_nq y x q VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xlat_np
xlat_px x y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, for little load on x and y
xlat_py y x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xlat_px
xrst_x x fire VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; resets x well within the low half
xrst_y y fire VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.10p ad=0.10p ps=1.28u pd=1.28u ; matches xrst_x

* latch outputs
* x and y see only equal inverters, because a load that follows the held state gives the
* comparator a memory of its last decision.
xxb_n xb x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold a little below vdd/2
xxb_p xb x VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; threshold a little below vdd/2
xyb_n yb y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xxb_n
xyb_p yb y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xxb_p

* decision flag
xdoneb_na doneb xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xdoneb_nb doneb yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xdoneb_pa doneb_p xb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xdoneb_pb doneb yb doneb_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter width
xdone_n done doneb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xdone_p done doneb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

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
* failure at a CLKD edge"); xkick is the hysteresis: once the chain switches it pushes rc about 45 mV
* past the threshold, so supply bounce from the switching cannot bring the first stage back
xdet1_n deta rc VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, limits the crowbar current of the slow input
xdet1_p deta rc VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 times the nmos puts the threshold near vdd/2
xdet2_n detb deta VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic, sharpens the edge
xdet2_p detb deta VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xkick detb rc cap_cmim w=3.6u l=3.6u ; about 20 fF, 20 fF over 0.47 pF of vdd is the 45 mV kick
xdet3_n st detb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xdet3_p st detb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic
xclkd_n CLKD st VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sequencer clock input and its wire
xclkd_p CLKD st VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the nmos
cclkd CLKD VSS 5f ; estimated wire load
.ends

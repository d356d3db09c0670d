.subckt abord_bias VDD VSS IREF RANGE_Q VBN VBC VREFD
xlines VDD VSS IREF RANGE_Q VBN VBC VREFD abord_bias_lines
xamp VDD VSS IREF VBN abord_bias_amp
.ends

* reference cell, bias lines and drain reference; the loop bench joins them to the amplifier through its probe
.subckt abord_bias_lines VDD VSS IREF RANGE_Q VBN VBC VREFD

* range select drivers
xrp1 rsb RANGE_Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 rsb RANGE_Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 rs rsb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 rs rsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference cell, 5 units always in
* units and cascodes as in the array, gates on the line itself, so the unit drain sits where the array's does.
* the drain is the IREF pin, which the amplifier below holds at 0.59 to 0.76 V, above the cascode's saturation at
* every corner; a unit whose gate came from its cascode's drain put that cascode in triode at ff_hot
xd5 sd5 VBN VSS VSS sg13_lv_nmos w=16u l=3.75u ng=5 as=2.88p ad=3.04p ps=22.4u pd=19.8u
xc5 IREF VBC sd5 VSS sg13_lv_nmos w=16u l=1u ng=5 as=2.88p ad=3.04p ps=22.4u pd=19.8u
* 15 more units in the 0.5 uA range
* the switch sits above the cascode, where its drop only lowers the pin
xd15 sd15 VBN VSS VSS sg13_lv_nmos w=48u l=3.75u ng=15 as=8.8p ad=9.2p ps=64u pd=60u
xc15 cd15 VBC sd15 VSS sg13_lv_nmos w=48u l=1u ng=15 as=8.8p ad=9.2p ps=64u pd=60u
xs15 cd15 rsb IREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* loop compensation
* the pin integrates the difference between IREF and the reference cell, and this capacitor keeps the loop's
* crossing (0.3 to 0.4 MHz) below the pole of the VBN line; it is mim because every mos gate on the pin leaks
* out of the reference current (8 nA per 100 um2 of nmos gate at ff_hot)
* about 5 kohm, a zero that adds phase at ss_cold
xrz IREF cz VSS rhigh w=0.5u l=2u
* about 12 pF
xcx cz VSS cap_cmim w=90u l=90u

* bias line bank
* diode-connected units hold VBN at 1/gm of 100 uA, against the 10 uA of the reference diode
* alone, which took 0.8 us to pull the line back after the kick of a full-scale step
xbank VBN VBN VSS VSS sg13_lv_nmos w=160u l=3.75u ng=50 as=58p ad=58p ps=390u pd=390u
* 150 more units in the 0.5 uA range keep the bank at 100 uA and the pin at the same level
xbank3 bk3 VBN VSS VSS sg13_lv_nmos w=480u l=3.75u ng=150 as=174p ad=174p ps=1170u pd=1170u
xsbk bk3 rsb VBN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.7p ad=1.5p ps=17.4u pd=8.8u

* cascode bias
* four units sink four LSB through a pmos mirror of 1 to 16 into a diode and a resistor
* no cascode in this leg, so that vbc cannot hold itself at zero
* four LSB rather than one, so that the cascode gate line charges within the start-up time in the 0.5 uA range
xbn1 pb1 VBN VSS VSS sg13_lv_nmos w=12.8u l=3.75u ng=4 as=2.4p ad=2.4p ps=18.8u pd=18.8u
* four more units in the 0.5 uA range keep half the current rather than a quarter, because in weak inversion a
* quarter of the current would take 60 mV off VBC and leave the units at the edge of saturation at ss_cold
xbn12 pb12 VBN VSS VSS sg13_lv_nmos w=12.8u l=3.75u ng=4 as=2.4p ad=2.4p ps=18.8u pd=18.8u
xsbn pb1 rsb pb12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 pb1 pb1 VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=1.5p ad=1.5p ps=10u pd=10u
* 128 uA in the 2 uA range: at a full-scale step every cell's common node moves by 30 to 40 mV and kicks VBC
* through the cascodes' gate capacitance, and with 8 uA its diode took 400 ns to pull the line back (190 ns to
* settle at ss_cold, 6.8 ns with VBC held by a source)
xbp2 VBC pb1 VDD VDD sg13_lv_pmos w=128u l=4u ng=32 as=24.4p ad=24.4p ps=144.2u pd=144.2u
* VBC must fall slightly with temperature, because the cascodes' vgs falls faster than the units' vdss rises.
* A long diode alone rose 0.1 V from -40 to 125 C and took the cascodes out of saturation on the input node at
* 1.08 V and 125 C; with this short diode in moderate inversion the line falls about 40 mV, and about 0.11 V of
* rppd, whose temperature coefficient is small, sets the level that leaves units and cascodes 16 mV or more at
* every crossing
xbd vbd vbd VSS VSS sg13_lv_nmos w=51.2u l=2u ng=32 as=9.7p ad=9.7p ps=64u pd=64u
xrbd VBC vbd VSS rppd w=2u l=5u

* mirror drain reference
* VREFD sits 0.42 of a replica main device's vsg below VDD, so the drop follows the main devices' vsg at the
* smallest mirror current (code 255) and not a resistor's corner; a fixed 75 kohm drop exceeded that vsg at
* ff_wcs_hot in the 0.5 uA range and opened both regulation loops
* four units and cascodes, 8 or 2 uA with the range
xvs sv VBN VSS VSS sg13_lv_nmos w=12.8u l=3.75u ng=4 as=2.4p ad=2.4p ps=18.8u pd=18.8u
xvc pv VBC sv VSS sg13_lv_nmos w=12.8u l=1u ng=4 as=2.4p ad=2.4p ps=18.8u pd=18.8u
* 50 um fingers and 7.5 um as the main devices are drawn, at 1.1 to 1.4 times the density of a half at code 255
xvr pv pv VDD VDD sg13_lv_pmos w=400u l=7.5u ng=8 as=88p ad=88p ps=484u pd=484u
* a ratio of two rhigh resistors, about 1 Mohm in all, so that the divider takes a quarter of the sink at most
xr1 VDD VREFD VSS rhigh w=0.5u l=300u
xr2 VREFD pv VSS rhigh w=0.5u l=420u

* decoupling
* about 50 pF on VBN, sized with the bank to the kick of a full-scale step (14 ns to settle at ss_cold in the 2 uA
* range, 19 ns with the bank alone)
xcvbn VSS VBN VSS VSS sg13_lv_nmos w=480u l=10u ng=24 as=82p ad=82p ps=500u pd=500u
* about 20 pF on VBC beside the cascode gates: at a full-scale step every cell's common node moves at once and
* kicks VBC through the cascodes' gate-drain capacitance, and the unit drains follow it (1.3 mV at ss, 1.08 V,
* 125 C in the 2 uA range)
xcvbc VSS VBC VSS VSS sg13_lv_nmos w=200u l=10u ng=10 as=34p ad=34p ps=210u pd=210u
xcvr VDD VREFD VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=1.7p ad=1.7p ps=12u pd=12u
.ends

* the pin's regulation amplifier, driving the line
.subckt abord_bias_amp VDD VSS SENSE VBN
* 10 uA sets the pin 0.59 V (ff_hot) to 0.76 V (ss_cold); 50 um2 of gate leaks 4 nA at ff_hot
xa ga SENSE sa VSS sg13_lv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* degeneration, so that the loop's gain into the line and the capacitor it needs are halved
xrs sa VSS VSS rhigh w=0.5u l=3.6u
xl ga ga VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.7p ad=2.7p ps=17u pd=17u
* ten times the amplifier's current into the bank
xp VBN ga VDD VDD sg13_lv_pmos w=80u l=1u ng=10 as=15p ad=15p ps=96u pd=96u
.ends

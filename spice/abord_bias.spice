.subckt abord_bias VDD VSS IREF RANGE_Q VBN VBC VREFD

* range select drivers
xrp1 rsb RANGE_Q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 rsb RANGE_Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrp2 rs rsb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn2 rs rsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference diode, 5 units always in
* same unit as every source: 1.6u x 7.5u, 12 um2 of gate
xd5 sd5 IREF VSS VSS sg13_lv_nmos w=8u l=7.5u ng=5 as=1.44p ad=1.52p ps=11.2u pd=9.9u
xc5 IREF VBC sd5 VSS sg13_lv_nmos w=8u l=1u ng=5 as=1.44p ad=1.52p ps=11.2u pd=9.9u
* 15 more units in the 0.5 uA range
* the switch sits above the cascode, where its drop only lifts VBN's node
xd15 sd15 IREF VSS VSS sg13_lv_nmos w=24u l=7.5u ng=15 as=4.4p ad=4.6p ps=32u pd=30u
xc15 cd15 VBC sd15 VSS sg13_lv_nmos w=24u l=1u ng=15 as=4.4p ad=4.6p ps=32u pd=30u
xs15 cd15 rsb IREF VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* strap from the pin to the bias line
* no rc filter here: with the trim arrays VBN carries about 100 pF, and 10 kohm held its start-up past 10 us
xrf IREF VBN VSS rsil w=2u l=2u

* cascode bias
* four units sink four LSB through a pmos mirror of 1 to 16 into a long diode that sits one overdrive above a unit's vgs
* no cascode in this leg, so that vbc cannot hold itself at zero
* four LSB rather than one, so that the cascode gate line charges within the start-up time in the 0.5 uA range
xbn1 pb1 VBN VSS VSS sg13_lv_nmos w=6.4u l=7.5u ng=4 as=1.2p ad=1.2p ps=9.4u pd=9.4u
* four more units in the 0.5 uA range keep half the current rather than a quarter, because in weak inversion a
* quarter of the current would take 60 mV off VBC and leave the units at the edge of saturation at ss_cold
xbn12 pb12 VBN VSS VSS sg13_lv_nmos w=6.4u l=7.5u ng=4 as=1.2p ad=1.2p ps=9.4u pd=9.4u
xsbn pb1 rsb pb12 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1 pb1 pb1 VDD VDD sg13_lv_pmos w=8u l=4u ng=2 as=1.5p ad=1.5p ps=10u pd=10u
* 128 uA in the 2 uA range: at a full-scale step every cell's common node moves by 30 to 40 mV and kicks VBC
* through the cascodes' gate capacitance, and with 8 uA its diode took 400 ns to pull the line back (190 ns to
* settle at ss_cold, 6.8 ns with VBC held by a source)
xbp2 VBC pb1 VDD VDD sg13_lv_pmos w=128u l=4u ng=32 as=24.4p ad=24.4p ps=144.2u pd=144.2u
* sixteen times the width of the first diode, so that VBC keeps its level at sixteen times the current
xbd VBC VBC VSS VSS sg13_lv_nmos w=102.4u l=25u ng=64 as=19.2p ad=19.2p ps=128u pd=128u

* mirror drain reference, 2 uA in either range through 75 kohm
xr1 VDD VREFD VSS rhigh w=0.5u l=27u
xf1 sf1 VBN VSS VSS sg13_lv_nmos w=1.6u l=7.5u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u
xg1 VREFD VBC sf1 VSS sg13_lv_nmos w=1.6u l=1u ng=1 as=0.54p ad=0.54p ps=3.9u pd=3.9u
xf3 sf3 VBN VSS VSS sg13_lv_nmos w=4.8u l=7.5u ng=3 as=0.9p ad=0.9p ps=6.8u pd=6.8u
xg3 gf3 VBC sf3 VSS sg13_lv_nmos w=4.8u l=1u ng=3 as=0.9p ad=0.9p ps=6.8u pd=6.8u
xs3 gf3 rsb VREFD VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decoupling
* the cascode gates of every cell already hold VBC
xcvbn VSS VBN VSS VSS sg13_lv_nmos w=20u l=10u ng=2 as=3.4p ad=3.4p ps=24u pd=24u
xcvr VDD VREFD VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=1.7p ad=1.7p ps=12u pd=12u
.ends

.include spice/abord_mirror.spice

.subckt abord_core VDD VSS VBN VBC VREFD LOAD IN ERR
+ MSB_LOAD3 MSB_LOAD2 MSB_LOAD1 MSB_LOAD0 MSB_SUB3 MSB_SUB2 MSB_SUB1 MSB_SUB0 HALF3 HALF2 HALF1 HALF0
+ TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0
+ TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 RESET JOIN

* msb cells, 2^k - 3 units each
* the addition rail is the mirror's input node
x4 VDD VSS VBN VBC LOAD IN ERR MSB_LOAD0 MSB_SUB0 HALF0 TRIM4_4 TRIM4_3 TRIM4_2 TRIM4_1 TRIM4_0 abord_msb units=13 wsw=3u ngsw=1
x5 VDD VSS VBN VBC LOAD IN ERR MSB_LOAD1 MSB_SUB1 HALF1 TRIM5_4 TRIM5_3 TRIM5_2 TRIM5_1 TRIM5_0 abord_msb units=29 wsw=6u ngsw=1
x6 VDD VSS VBN VBC LOAD IN ERR MSB_LOAD2 MSB_SUB2 HALF2 TRIM6_4 TRIM6_3 TRIM6_2 TRIM6_1 TRIM6_0 abord_msb units=61 wsw=12u ngsw=2
x7 VDD VSS VBN VBC LOAD IN ERR MSB_LOAD3 MSB_SUB3 HALF3 TRIM7_4 TRIM7_3 TRIM7_2 TRIM7_1 TRIM7_0 abord_msb units=125 wsw=24u ngsw=4

* summing mirror
xm VDD VSS VBN VBC VREFD IN ERR RESET JOIN abord_mirror
.ends

.subckt abord_msb VDD VSS VBN VBC LOAD ADD SUB ML MS HF T4 T3 T2 T1 T0 units=13 wsw=3u ngsw=1

* source and cascode
* same unit as the lower bits, so every cell matches the reference it is trimmed against
xs s VBN VSS VSS sg13_lv_nmos w={units*3.2u} l=3.75u ng={units} as={units*1.16p} ad={units*1.16p} ps={units*7.1u} pd={units*7.1u}
xc c VBC s VSS sg13_lv_nmos w={units*3.2u} l=1u ng={units} as={units*1.16p} ad={units*1.16p} ps={units*7.1u} pd={units*7.1u}

* triple-path switch
* about 10 uA per um, fingers of 6 um at most: at ss, 1.08 V, 125 C the input node sits at 0.49 V, and the switch's
* drop there and its ceiling on the load rail (VDD less its vgs) set what is left for the cascode; at this width
* the common node sits 0.41 to 0.43 V on the input node and 0.46 to 0.49 V under the load at that corner
xl LOAD gl c VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={wsw/ngsw*(0.36u+floor(ngsw/2)*0.38u)} ad={wsw/ngsw*(ngsw>1 ? ceil(ngsw/2)*0.38u : 0.36u)} ps={2*(floor(ngsw/2)+1)*wsw/ngsw+0.72u+floor(ngsw/2)*0.76u} pd={2*ceil(ngsw/2)*wsw/ngsw+(ngsw>1 ? ceil(ngsw/2)*0.76u : 0.72u)}
xa ADD ga c VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={wsw/ngsw*(0.36u+floor(ngsw/2)*0.38u)} ad={wsw/ngsw*(ngsw>1 ? ceil(ngsw/2)*0.38u : 0.36u)} ps={2*(floor(ngsw/2)+1)*wsw/ngsw+0.72u+floor(ngsw/2)*0.76u} pd={2*ceil(ngsw/2)*wsw/ngsw+(ngsw>1 ? ceil(ngsw/2)*0.76u : 0.72u)}
xu SUB gs c VSS sg13_lv_nmos w={wsw} l=0.13u ng={ngsw} as={wsw/ngsw*(0.36u+floor(ngsw/2)*0.38u)} ad={wsw/ngsw*(ngsw>1 ? ceil(ngsw/2)*0.38u : 0.36u)} ps={2*(floor(ngsw/2)+1)*wsw/ngsw+0.72u+floor(ngsw/2)*0.76u} pd={2*ceil(ngsw/2)*wsw/ngsw+(ngsw>1 ? ceil(ngsw/2)*0.76u : 0.72u)}

* path drivers
* last stages pull up hard and down slowly for make-before-break
xl1p mlb ML VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xl1n mlb ML VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xl2p gl mlb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xl2n gl mlb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xs1p msb MS VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xs1n msb MS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xs2p gs msb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xs2n gs msb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xo1p no1 ML VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.43p ad=0.43p ps=3.1u pd=3.1u
xo2p nadd MS no1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.43p ad=0.43p ps=3.1u pd=3.1u
xo1n nadd ML VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xo2n nadd MS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xa1p naddb nadd VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xa1n naddb nadd VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xa2p ga naddb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xa2n ga naddb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u

* trim array, 0.2 LSB elements
* a little under a fifth of the unit's w/l at twice its length: 0.20 to 0.21 LSB over the corners in the 2 uA range (0.22 to 0.23
* at 0.5 uA), where an element five units long carried 0.20 to 0.28 LSB, its threshold drifting from the unit's
xt0 VDD VSS VBN VBC c T0 abord_trim elements=1
xt1 VDD VSS VBN VBC c T1 abord_trim elements=2
xt2 VDD VSS VBN VBC c T2 abord_trim elements=4
xt3 VDD VSS VBN VBC c T3 abord_trim elements=8
xt4 VDD VSS VBN VBC c T4 abord_trim elements=16

* half-step onto the subtraction rail during this cell's search only
* 0.38 to 0.45 of a trim step, not a half: the cells lose 0.01 to 0.08 LSB against the bits below them between
* the comparison and the load rail (drain voltage, design notes), and the shorter step gives that back to
* every die
xhs hs VBN VSS VSS sg13_lv_nmos w=0.8u l=15u ng=1 as=0.29p ad=0.29p ps=2.3u pd=2.3u
xhc hc VBC hs VSS sg13_lv_nmos w=0.8u l=1u ng=1 as=0.29p ad=0.29p ps=2.3u pd=2.3u
xhon SUB hon hc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xhof VDD hof hc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xh1p hof HF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xh1n hof HF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xh2p hon hof VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xh2n hon hof VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
.ends

* an element that is off goes to the dump at VDD, so it has settled when it is switched in
* 1 um switches, so that the 16-element source (6.4 uA) drops about what the cell's own switch drops
.subckt abord_trim VDD VSS VBN VBC CELL T elements=1
xs s VBN VSS VSS sg13_lv_nmos w={elements*1.2u} l=7.5u ng={elements} as={elements*0.44p} ad={elements*0.44p} ps={elements*3.1u} pd={elements*3.1u}
xc drain VBC s VSS sg13_lv_nmos w={elements*1.2u} l=1u ng={elements} as={elements*0.44p} ad={elements*0.44p} ps={elements*3.1u} pd={elements*3.1u}
xon CELL on drain VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xof VDD off drain VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xi1p off T VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xi1n off T VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xi2p on off VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xi2n on off VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
.ends

.subckt abord_lsb VDD VSS VBN VBC LOAD ADD LSB_LOAD3 LSB_LOAD2 LSB_LOAD1 LSB_LOAD0

* reference unit, always on add
* its switch is held on so that it drops what the other cells' switches drop
xsr sr VBN VSS VSS sg13_lv_nmos w=3.2u l=3.75u ng=1 as=1.16p ad=1.16p ps=7.1u pd=7.1u
xcr cr VBC sr VSS sg13_lv_nmos w=3.2u l=1u ng=1 as=1.16p ad=1.16p ps=7.1u pd=7.1u
xar ADD VDD cr VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.32p ad=0.32p ps=2.5u pd=2.5u

* bits 0 to 3
xb0 VDD VSS VBN VBC LOAD ADD LSB_LOAD0 abord_lsb_bit units=1 wsw=0.9u
xb1 VDD VSS VBN VBC LOAD ADD LSB_LOAD1 abord_lsb_bit units=2 wsw=0.9u
xb2 VDD VSS VBN VBC LOAD ADD LSB_LOAD2 abord_lsb_bit units=4 wsw=0.9u
xb3 VDD VSS VBN VBC LOAD ADD LSB_LOAD3 abord_lsb_bit units=8 wsw=2.4u

* estimated wire loads
cwv VBN VSS 60f
cwc VBC VSS 60f
.ends

* the lower bits never go to the subtraction rail, so they have two paths only
.subckt abord_lsb_bit VDD VSS VBN VBC LOAD ADD SEL units=1 wsw=0.9u

* source and cascode
* 3.2u x 3.75u unit, 12 um2: its vdss at 2 uA, ss, 125 C is 0.20 V, where 1.6u x 7.5u needed 0.30 V and left
* the cascode no room on a 0.49 V input node; the higher gm/id spreads bit 7's current 1.4 times as much at
* 0.5 uA and 1.7 times at 2 uA (ss_cold)
xs s VBN VSS VSS sg13_lv_nmos w={units*3.2u} l=3.75u ng={units} as={units*1.16p} ad={units*1.16p} ps={units*7.1u} pd={units*7.1u}
xc c VBC s VSS sg13_lv_nmos w={units*3.2u} l=1u ng={units} as={units*1.16p} ad={units*1.16p} ps={units*7.1u} pd={units*7.1u}

* steering
* 0.9 um, and 2.4 um for bit 3, whose drop at 1.5 um left its cascode the least headroom on the input node
xl LOAD gl c VSS sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.36u} ad={wsw*0.36u} ps={2*wsw+0.72u} pd={2*wsw+0.72u}
xa ADD ga c VSS sg13_lv_nmos w={wsw} l=0.13u ng=1 as={wsw*0.36u} ad={wsw*0.36u} ps={2*wsw+0.72u} pd={2*wsw+0.72u}

* drivers
* the last stage pulls up hard and down slowly, so the new path is on before the old one opens
xi1p selb SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xi1n selb SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xi2p sel2 selb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.22p ad=0.22p ps=1.9u pd=1.9u
xi2n sel2 selb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xdlp gl selb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xdln gl selb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
xdap ga sel2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.36p ad=0.36p ps=2.7u pd=2.7u
xdan ga sel2 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.11p ad=0.11p ps=1.3u pd=1.3u
.ends

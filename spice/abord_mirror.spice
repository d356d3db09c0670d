.subckt abord_mirror_half VDD GATE CASC DRAIN OUT
* main devices
* 18,750 um2 of gate, because the kit gives a gm/I near 27 /V at 64 uA and -40 C, where 12,500 um2 left a gain sigma of 0.08 %
* ten devices rather than one, so that the kit draws ten length errors as an array would
* fingers of 50 um as drawn: the kit's PSP gives 15.6 um fingers 95 mV less Vsg at 0.8 uA and 125 C, less than
* the drain drop, which left the cascodes no headroom and railed both amplifiers at ff_hot
xm1 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm2 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm3 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm4 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm5 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm6 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm7 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm8 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm9 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u
xm10 DRAIN GATE VDD VDD sg13_lv_pmos w=250u l=7.5u ng=5 as=55p ad=55p ps=302.2u pd=302.2u

* cascode, in its own well tied to its source, so that it passes 256 uA at ss_cold with its gate near 0.12 V
xcasc OUT CASC DRAIN DRAIN sg13_lv_pmos w=2000u l=1u ng=128 as=380p ad=380p ps=2049u pd=2049u
.ends

.subckt abord_mirror_amp VDD VSS VBN INP INN OUT width=4u
* tail of one unit
* no cascode, so that its drain sits near the sink's and the two stages stay balanced at ff_hot
xtail src VBN VSS VSS sg13_lv_nmos w=3.2u l=3.75u ng=1 as=1.088p ad=1.088p ps=7.76u pd=7.76u

* input pair and loads
* the pair is long, so that its vgs stays above the loads' vsg at ff_hot
xinn fb INN src VSS sg13_lv_nmos w={width} l=16u ng=1 as={width*0.34u} ad={width*0.34u} ps={2*width+0.68u} pd={2*width+0.68u}
xinp first INP src VSS sg13_lv_nmos w=4u l=16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadn fb fb VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xloadp first fb VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage
* the drive runs at the loads' current density, and the sink has no cascode because the output must reach 0.12 V
xdrive OUT first VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=12.16p ad=12.16p ps=67.04u pd=67.04u
xsink OUT VBN VSS VSS sg13_lv_nmos w=12.8u l=3.75u ng=4 as=3.392p ad=2.432p ps=23.44u pd=15.84u

* compensation, about 1.9 pF
xcomp first OUT cap_cmim w=36u l=36u
.ends

.subckt abord_mirror_reset VDD VSS RESET ERR IN
* buffers
xbufp1 rb RESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn1 rb RESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufp2 r rb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufn2 r rb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch
* both nodes sit near 0.45 to 0.6 V, where at 1.08 V and -40 C a 0.6u and 1.2u gate left 200 kohm and the
* error node kept part of the last clock's swing; this one is 19 kohm there and about 1 fC of net feedthrough
xsn ERR r IN VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsp ERR rb IN VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends

.subckt abord_mirror_join VDD VSS VBN VBC JOIN ERR IN
* buffers
xbufp1 jb JOIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufn1 jb JOIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbufp2 j jb VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbufn2 j jb VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switch
* the nmos carries 256 uA with the input node near 0.45 V at ss_cold
* the pmos is kept small, because its well leaks into the error node at ff_hot
xsn ERR j IN VSS sg13_lv_nmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xsp ERR jb IN VDD sg13_lv_pmos w=40u l=0.13u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bleed of 16 units, into the input node while joined and into vdd otherwise
* at code 255 only one unit is left on the add rail, and at ff_hot the main devices would then
* need less vsg than the drain drop, which rails both regulation amplifiers
xbleed bmid VBN VSS VSS sg13_lv_nmos w=51.2u l=3.75u ng=8 as=10.9p ad=9.7p ps=65.5u pd=57.7u
xbleedc btop VBC bmid VSS sg13_lv_nmos w=51.2u l=1u ng=8 as=10.9p ad=9.7p ps=65.5u pd=57.7u
* on switches of 8 and 16 um, so that the bleed's cascode keeps its headroom on the input node at 125 C
xbon IN j btop VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbonp IN jb btop VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=17.52u
xboff VDD jb btop VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends

.subckt abord_mirror VDD VSS VBN VBC VREFD IN ERR RESET JOIN
* halves
xin VDD IN cin din IN abord_mirror_half
xout VDD IN cout dout ERR abord_mirror_half

* regulation
* the input half's amplifier is twice as wide on its drain input, which holds that drain 50 to 90 mV below vrefd.
* vrefd alone leaves the main devices 0.11 V at ff_hot, in triode, where each mV of the output amplifier's
* offset costs 0.2 LSB of gain at the 128-LSB point
xain VDD VSS VBN VREFD din cin abord_mirror_amp width=8u
xaout VDD VSS VBN din dout cout abord_mirror_amp

* switches
xreset VDD VSS RESET ERR IN abord_mirror_reset
xjoin VDD VSS VBN VBC JOIN ERR IN abord_mirror_join
.ends

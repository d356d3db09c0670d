ABORD cell stacks' headroom, every cell on the input node (code 0) and on the load rail (code 255)
* an operating point of the bias, the lower bits and the core, as abord connects them, with each cascode's
* drain-source voltage less the kit's saturation voltage (PSP's vdss), in volts: positive is headroom.
* k0_ at code 0, where every cell dumps into the input node as a search puts it there; k1_ at code 255
* under 500 ohm to VDD. uc7, uc4: bits 7 and 4; uc3: bit 3; ucr: the reference unit; uct: a trim element
* that is on (bit 7's 1-element at code 0, its 16-element at code 255); ucb: the bleed; us7 to usb: the units
* below the same cascodes
.param lsb_ua=2
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/spice/abord_core.spice
.include $ROOT/spice/abord_bias.spice
vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
vrq rq 0 {lsb_ua > 1 ? vdd : 0}
xbias vdd 0 iref rq vbn vbc vrefd abord_bias
vcode code 0 0
vlo lo 0 0
vhi hi 0 {vdd}
xlsb vdd 0 vbn vbc iout in code code code code abord_lsb
* every trim code at 15, half-steps off, the mirror's reset and dump join open
xcore vdd 0 vbn vbc vrefd iout in err code code code code lo lo lo lo lo lo lo lo
+ lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi hi hi hi lo hi abord_core
rload vdd iout 500
.control
op
let k0_vbc = v(vbc)
let k0_in = v(in)
let k0_us7 = v(xcore.x7.s) - @n.xcore.x7.xs.nsg13_lv_nmos[vdss]
let k0_us4 = v(xcore.x4.s) - @n.xcore.x4.xs.nsg13_lv_nmos[vdss]
let k0_us3 = v(xlsb.xb3.s) - @n.xlsb.xb3.xs.nsg13_lv_nmos[vdss]
let k0_usr = v(xlsb.sr) - @n.xlsb.xsr.nsg13_lv_nmos[vdss]
let k0_ust = v(xcore.x7.xt0.s) - @n.xcore.x7.xt0.xs.nsg13_lv_nmos[vdss]
let k0_usb = v(xcore.xm.xjoin.bmid) - @n.xcore.xm.xjoin.xbleed.nsg13_lv_nmos[vdss]
let k0_uc7 = v(xcore.x7.c) - v(xcore.x7.s) - @n.xcore.x7.xc.nsg13_lv_nmos[vdss]
let k0_uc4 = v(xcore.x4.c) - v(xcore.x4.s) - @n.xcore.x4.xc.nsg13_lv_nmos[vdss]
let k0_uc3 = v(xlsb.xb3.c) - v(xlsb.xb3.s) - @n.xlsb.xb3.xc.nsg13_lv_nmos[vdss]
let k0_ucr = v(xlsb.cr) - v(xlsb.sr) - @n.xlsb.xcr.nsg13_lv_nmos[vdss]
let k0_uct = v(xcore.x7.xt0.drain) - v(xcore.x7.xt0.s) - @n.xcore.x7.xt0.xc.nsg13_lv_nmos[vdss]
let k0_ucb = v(xcore.xm.xjoin.btop) - v(xcore.xm.xjoin.bmid) - @n.xcore.xm.xjoin.xbleedc.nsg13_lv_nmos[vdss]
let vbc_cap_pf = @n.xbias.xlines.xcvbc.nsg13_lv_nmos[cgg]*1e12
print k0_vbc k0_in k0_us7 k0_us4 k0_us3 k0_usr k0_ust k0_usb k0_uc7 k0_uc4 k0_uc3 k0_ucr k0_uct k0_ucb vbc_cap_pf
alter vcode dc={vdd}
op
let k1_iout = v(iout)
let k1_us7 = v(xcore.x7.s) - @n.xcore.x7.xs.nsg13_lv_nmos[vdss]
let k1_us4 = v(xcore.x4.s) - @n.xcore.x4.xs.nsg13_lv_nmos[vdss]
let k1_us3 = v(xlsb.xb3.s) - @n.xlsb.xb3.xs.nsg13_lv_nmos[vdss]
let k1_usr = v(xlsb.sr) - @n.xlsb.xsr.nsg13_lv_nmos[vdss]
let k1_ust = v(xcore.x7.xt4.s) - @n.xcore.x7.xt4.xs.nsg13_lv_nmos[vdss]
let k1_usb = v(xcore.xm.xjoin.bmid) - @n.xcore.xm.xjoin.xbleed.nsg13_lv_nmos[vdss]
let k1_uc7 = v(xcore.x7.c) - v(xcore.x7.s) - @n.xcore.x7.xc.nsg13_lv_nmos[vdss]
let k1_uc4 = v(xcore.x4.c) - v(xcore.x4.s) - @n.xcore.x4.xc.nsg13_lv_nmos[vdss]
let k1_uc3 = v(xlsb.xb3.c) - v(xlsb.xb3.s) - @n.xlsb.xb3.xc.nsg13_lv_nmos[vdss]
let k1_ucr = v(xlsb.cr) - v(xlsb.sr) - @n.xlsb.xcr.nsg13_lv_nmos[vdss]
let k1_uct = v(xcore.x7.xt4.drain) - v(xcore.x7.xt4.s) - @n.xcore.x7.xt4.xc.nsg13_lv_nmos[vdss]
let k1_ucb = v(xcore.xm.xjoin.btop) - v(xcore.xm.xjoin.bmid) - @n.xcore.xm.xjoin.xbleedc.nsg13_lv_nmos[vdss]
print k1_iout k1_us7 k1_us4 k1_us3 k1_usr k1_ust k1_usb k1_uc7 k1_uc4 k1_uc3 k1_ucr k1_uct k1_ucb
.endc

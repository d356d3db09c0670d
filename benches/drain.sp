ABORD cells' current against drain voltage, between the input node and the load rail
.param lsb_ua=2
.include $ROOT/spice/abord_bias.spice
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/spice/abord_core.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
vrq rq 0 {lsb_ua > 1 ? vdd : 0}
xbias vdd 0 iref rq vbn vbc vrefd abord_bias

* rails held by sources; the control section sets them to 0.44 V, the input node at the 128-LSB
* comparison, and 0.95 V, the load rail at code 127, both as the calibrate run has them at ss_cold
vadd add 0 0.44
vsub sub 0 0.44
vload load 0 0.44
vlo lo 0 0

* cells, msb trims at code 14 (01110)
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vm4 m4 0 0
vm5 m5 0 0
vm6 m6 0 0
vm7 m7 0 0
vt t 0 {vdd}
xlsb vdd 0 vbn vbc load add b3 b2 b1 b0 abord_lsb
x4 vdd 0 vbn vbc load add sub m4 lo lo lo t t t lo abord_msb units=13 wsw=3u ngsw=1
x5 vdd 0 vbn vbc load add sub m5 lo lo lo t t t lo abord_msb units=29 wsw=6u ngsw=1
x6 vdd 0 vbn vbc load add sub m6 lo lo lo t t t lo abord_msb units=61 wsw=12u ngsw=2
x7 vdd 0 vbn vbc load add sub m7 lo lo lo t t t lo abord_msb units=125 wsw=24u ngsw=4

.control
op
let high = v(vdd)
set high = "$&high"

* each cell alone on the load rail, at 0.44 V and at 0.95 V
foreach cell b0 b1 b2 b3 m4 m5 m6 m7
  alter v$cell dc=$high
  alter vload dc=0.44
  op
  let at_in = -i(vload)
  set at_in = "$&at_in"
  alter vload dc=0.95
  op
  let rise = (-i(vload)/$at_in - 1)*100
  set rise = "$&rise"
  echo "drain_rise_{$cell}_pct = $rise"
  alter v$cell dc=0
end
.endc

ABORD summing mirror, regulation loop stability
.param lsb_ua=2
.include $ROOT/spice/abord_lsb.spice
.include $ROOT/spice/abord_core.spice
.include $ROOT/spice/abord_bias.spice
.include $ROOT/spice/abord_comp.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
riref vdd iref 10meg
ciref vdd iref 1p
vrange ranges 0 {lsb_ua > 1 ? vdd : 0}
rrange ranges range 1k
* bias from its parts, its regulation loop broken at the amplifier's input by a probe (Tian)
xbiaslines vdd 0 iref range vbn vbc vrefd abord_bias_lines
xbiasamp vdd 0 sense vbn abord_bias_amp
vprobebias sense iref dc 0 ac 0
iprobebias 0 sense dc 0 ac 0

* cell controls
* the sequencer's outputs, set per point in the control block below
vlo lo 0 0
vhi hi 0 {vdd}
vlsbload lsbload 0 0
vload4 load4 0 0
vloadup loadup 0 0
vsearch4 search4 0 0
vtrimup trimup 0 0

* cells on the real rails, as abord and abord_core connect them
xlsb vdd 0 vbn vbc load add lsbload lsbload lsbload lsbload abord_lsb
x4 vdd 0 vbn vbc load add sub load4 search4 search4 lo hi hi hi hi abord_msb units=13 wsw=3u ngsw=1
x5 vdd 0 vbn vbc load add sub loadup lo lo lo trimup trimup trimup trimup abord_msb units=29 wsw=6u ngsw=1
x6 vdd 0 vbn vbc load add sub loadup lo lo lo trimup trimup trimup trimup abord_msb units=61 wsw=12u ngsw=2
x7 vdd 0 vbn vbc load add sub loadup lo lo lo trimup trimup trimup trimup abord_msb units=125 wsw=24u ngsw=4

* output load
rload vdd load 500
cload vdd load 2p
cwo load 0 200f

* core wire loads
cwl load 0 150f
cwi in 0 150f
cwe err 0 40f
cwv vbn 0 300f
cwc vbc 0 300f

* comparator on the error and input nodes, enabled, with the clock high as in the reset half of
* each clock: CLKD is high, the latch is reset and the preamplifier stores its offset, so every node
* of it has a dc path. With the clock low its storage is open and its stage inputs hold only the
* charge on their capacitors; the operating point then failed at tt in the 2 uA range and at
* ss_cold in the 0.5 uA range (CI run of 1f3f2fe), and with 1 Gohm from each stage input to its
* output at ss_cold in the 2 uA range. Held storing, the preamplifier puts its 0.3 pF input
* capacitor on the error node, against about 4 pF of the node itself.
* Disabled and unclocked, the StrongARM's tail node floats, and at ss_cold in the 0.5 uA range the
* full dump's operating point then went to NaN, so it stays enabled at every point.
vclk clk 0 {vdd}
xcomp vdd 0 err in clk hi cmp clkd abord_comp

* mirror from its parts, with ammeters at the cascode drains
vadd add in 0
vsub sub err 0
xin vdd in cin din outin abord_mirror_half
vhalfin outin in 0
xout vdd in cout dout outerr abord_mirror_half
vhalfout outerr err 0
xain vdd 0 vbn vrefd din ain abord_mirror_amp width=8u
xaout vdd 0 vbn din dout aout abord_mirror_amp
vresets resets 0 0
rreset resets reset 1k
vjoins joins 0 0
rjoin joins join 1k
xreset vdd 0 reset err in abord_mirror_reset
xjoin vdd 0 vbn vbc join err in abord_mirror_join

* mirror wire loads
cwin in 0 200f
cwgate in 0 300f
cwerr err 0 150f
cwdin din 0 500f
cwdout dout 0 500f

* probes between each amplifier and its cascode gate (Tian)
vprobein cin ain dc 0 ac 0
iprobein 0 cin dc 0 ac 0
vprobeout cout aout dc 0 ac 0
iprobeout 0 cout dc 0 ac 0

* holds the error node at the input node's dc level while the reset is open, and is open at the loops' frequencies
ehold hold 0 in 0 1
rhold hold holdl 1
lhold holdl err 1meg

* 1 nS from every node to ground in place of the configuration's 1 pS, because at ss_cold in the
* 0.5 uA range the operating points of the search state failed to converge with 1 pS (gmin and source
* stepping, then the transient fallback); at tt in the 2 uA range the margins move by 0.05 degrees
.option rshunt=1e9

.control
op
let supply = v(vdd)
set high = "$&supply"

setplot new
set results = $curplot
let margins = vector(9)
let crossings = vector(9)

* points: 16 LSB with the reset open, the full dump, code 255
foreach point 1 2 3
  if $point = 1
    * bit 4 searching at trim 15 with its half-step on, while the other trims are still cleared
    alter vsearch4 dc=$high
    alter vloadup dc=$high
    alter rhold 1
    op
    let in_node_v = v(in)
    let half_mismatch_pct = (i(vhalfout)/i(vhalfin) - 1)*100
    print in_node_v half_mismatch_pct
  end
  if $point = 2
    alter vsearch4 dc=0
    alter vloadup dc=0
    alter vtrimup dc=$high
    alter vjoins dc=$high
    alter rhold 1e12
  end
  if $point = 3
    alter vlsbload dc=$high
    alter vload4 dc=$high
    alter vloadup dc=$high
  end

  foreach loop 1 2 3
    if $loop = 3
      alter vprobebias acmag=1
      ac dec 20 10 10g
      set voltplot = $curplot
      alter vprobebias acmag=0
      alter iprobebias acmag=1
      ac dec 20 10 10g
      alter iprobebias acmag=0
      let i1 = {$voltplot}.i(vprobebias)
      let v1 = {$voltplot}.v(sense)
      let i2 = i(vprobebias)
      let v2 = v(sense)
    end
    if $loop = 1
      alter vprobein acmag=1
      ac dec 20 10 10g
      set voltplot = $curplot
      alter vprobein acmag=0
      alter iprobein acmag=1
      ac dec 20 10 10g
      alter iprobein acmag=0
      let i1 = {$voltplot}.i(vprobein)
      let v1 = {$voltplot}.v(cin)
      let i2 = i(vprobein)
      let v2 = v(cin)
    end
    if $loop = 2
      alter vprobeout acmag=1
      ac dec 20 10 10g
      set voltplot = $curplot
      alter vprobeout acmag=0
      alter iprobeout acmag=1
      ac dec 20 10 10g
      alter iprobeout acmag=0
      let i1 = {$voltplot}.i(vprobeout)
      let v1 = {$voltplot}.v(cout)
      let i2 = i(vprobeout)
      let v2 = v(cout)
    end
    let gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let magnitude = mag(gain)
    let phase = cph(gain)*180/pi
    let freq = real(frequency)

    * last fall of the loop gain through 1, found from the top
    let count = length(magnitude)
    let k = count - 1
    let hit = 0
    while k > 0
      if hit = 0
        if magnitude[k-1] >= 1
          if magnitude[k] < 1
            let hit = k
          end
        end
      end
      let k = k - 1
    end

    * a loop whose gain never reaches 1 regulates nothing, so it scores 0
    let margin = 0
    let crossing = 0
    if hit > 0
      let below = db(magnitude[hit-1])
      let above = db(magnitude[hit])
      let share = below/(below - above)
      let crossing = freq[hit-1]*(freq[hit]/freq[hit-1])^share
      let margin = 180 + phase[hit-1] + share*(phase[hit] - phase[hit-1])
    end
    let slot = 2*($point - 1) + $loop - 1
    if $loop = 3
      let slot = 5 + $point
    end
    set margin = "$&margin"
    set crossing = "$&crossing"
    set slot = "$&slot"
    setplot $results
    let margins[$slot] = $margin
    let crossings[$slot] = $crossing/1e6
  end
end

setplot $results
let pm_lsb16_in_deg = margins[0]
let pm_lsb16_out_deg = margins[1]
let pm_dump_in_deg = margins[2]
let pm_dump_out_deg = margins[3]
let pm_code255_in_deg = margins[4]
let pm_code255_out_deg = margins[5]
let ugf_lsb16_in_mhz = crossings[0]
let ugf_lsb16_out_mhz = crossings[1]
let ugf_dump_in_mhz = crossings[2]
let ugf_dump_out_mhz = crossings[3]
let ugf_code255_in_mhz = crossings[4]
let ugf_code255_out_mhz = crossings[5]
let pm_bias_lsb16_deg = margins[6]
let pm_bias_dump_deg = margins[7]
let pm_bias_code255_deg = margins[8]
let ugf_bias_lsb16_mhz = crossings[6]
let ugf_bias_dump_mhz = crossings[7]
let ugf_bias_code255_mhz = crossings[8]
let mirror_margins = vector(6)
let mirror_margins = margins[0,5]
let phase_margin_deg = vecmin(mirror_margins)
let bias_margin_deg = min(pm_bias_lsb16_deg, min(pm_bias_dump_deg, pm_bias_code255_deg))
print pm_lsb16_in_deg pm_lsb16_out_deg pm_dump_in_deg pm_dump_out_deg pm_code255_in_deg pm_code255_out_deg
print ugf_lsb16_in_mhz ugf_lsb16_out_mhz ugf_dump_in_mhz ugf_dump_out_mhz ugf_code255_in_mhz ugf_code255_out_mhz
print pm_bias_lsb16_deg pm_bias_dump_deg pm_bias_code255_deg ugf_bias_lsb16_mhz ugf_bias_dump_mhz ugf_bias_code255_mhz
print phase_margin_deg bias_margin_deg
.endc
.end

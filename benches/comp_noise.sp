abord_comp noise and preamplifier gain
* the input node at the high end of its range over calibration (comp.sp holds both ends)
.param cm_high=1.07
.include $ROOT/spice/abord_mirror.spice

* Two copies on their own supply, one holding and one storing its offset. The holding copy has
* clk low, so its stage inputs float; 1 Gohm from each input to its own output gives them the
* stored operating point, and is open at the frequencies integrated below. The storing copy has
* clk high, so its clkd is high at the operating point and each stage is tied to its own output.
vdd vdd 0 {vdd}
ren vdd en 1k

vclkh clkh 0 0
vnh inph 0 {cm_high} ac 1
vnhref innh 0 {cm_high}
xnh vdd 0 inph innh clkh en cmph clkdh abord_comp
rnh1a xnh.g1a xnh.d1a 1g
rnh1b xnh.g1b xnh.d1b 1g
rnh2a xnh.g2a xnh.d2a 1g
rnh2b xnh.g2b xnh.d2b 1g
rnh3a xnh.g3a xnh.d3a 1g
rnh3b xnh.g3b xnh.d3b 1g

vclks clks 0 {vdd}
vns inps 0 {cm_high} ac 1
vnsref inns 0 {cm_high}
xns vdd 0 inps inns clks en cmps clkds abord_comp

* what the second and third stages' coupling capacitors hold, their gate less the stage before
e2a c2a 0 xns.g2a xns.d1a 1
e2b c2b 0 xns.g2b xns.d1b 1
e3a c3a 0 xns.g3a xns.d2a 1
e3b c3b 0 xns.g3b xns.d2b 1

* The mirror's reset switch closed on the error node, loaded as in the comparator bench. The
* comparator stores the error node's noise as the storage opens and compares it with the sample
* that the reset leaves as it opens some 70 ns later.
vnr innr 0 {cm_high} ac 1
xrn vdd 0 vdd errr innr abord_mirror_reset
xjn vdd 0 0 0 0 errr innr abord_mirror_join
cerrn errr 0 1.7p

.control
* Noise is an estimate from .noise, because ngspice has no periodic noise analysis. Each coupling
* capacitor keeps the noise that it held when the storage opened, which is the whole noise across
* it while the storage is closed; the second and third stages' are referred to the input by the
* gain up to their gates. While the copy holds, the preamplifier's output noise counts from 300 kHz, below
* which the storage removes it, and is referred to the input by the gain at 1 MHz. The reset's
* two samples on the error node, at the storage's opening and its own, are taken as independent,
* which bounds their difference.
save all
op
ac lin 1 1meg 1meg
let gain_hold = mag(v(xnh.d3a) - v(xnh.d3b))
let gain_stage2 = mag(v(xnh.g2a) - v(xnh.g2b))
let gain_stage3 = mag(v(xnh.g3a) - v(xnh.g3b))
noise v(xnh.d3a, xnh.d3b) vnh dec 20 300k 1g
noise v(xns.g1a, xns.g1b) vns dec 20 1k 10g
noise v(c2a, c2b) vns dec 20 1k 10g
noise v(c3a, c3b) vns dec 20 1k 10g
noise v(errr, innr) vnr dec 20 1k 10g
let noise_hold_est_dotnoise_uv = noise2.onoise_total / ac1.gain_hold * 1e6
let noise_stored_est_dotnoise_uv = noise4.onoise_total * 1e6
let noise_stored2_est_dotnoise_uv = noise6.onoise_total / ac1.gain_stage2 * 1e6
let noise_stored3_est_dotnoise_uv = noise8.onoise_total / ac1.gain_stage3 * 1e6
let noise_reset_est_dotnoise_uv = noise10.onoise_total * sqrt(2) * 1e6
let noise_est_dotnoise_uv = sqrt(noise_hold_est_dotnoise_uv^2 + noise_stored_est_dotnoise_uv^2 + noise_stored2_est_dotnoise_uv^2 + noise_stored3_est_dotnoise_uv^2 + noise_reset_est_dotnoise_uv^2)
* the preamplifier's gain at 1 MHz from INP to the latch's inputs, with the storage open
let preamp_gain = ac1.gain_hold
print noise_est_dotnoise_uv noise_hold_est_dotnoise_uv noise_stored_est_dotnoise_uv
print noise_stored2_est_dotnoise_uv noise_stored3_est_dotnoise_uv noise_reset_est_dotnoise_uv
print preamp_gain ac1.gain_stage2 ac1.gain_stage3
.endc
.end

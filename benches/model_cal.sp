Calibration of the VCO model with the band calibration logic
.include header.inc
.include netlist.inc
* The script that fills a run folder replaces the two lines above with the corner's header and
* the cells' netlist. It also writes the model's parameters for the corner into
* model_params.inc, copies the logic's wrapper into band_cal.sp with the project's root filled
* in, and fills in $ROOT below.
.include model_params.inc
.include band_cal.sp

* solver settings for this deck
* The corner's header asks for Gear at reltol 1e-4. The kit's buffers in the wrapper switch only
* with the band code, so this deck uses the trapezoidal rule at reltol 1e-3, which takes about a
* third of the steps at each divided edge. The model's phase is exact under either rule.
.option method=trap reltol=1e-3

* bit of a value, for the configuration pins
.func codebit(value, place) {floor(value / 2 ** place) - 2 * floor(value / 2 ** (place + 1))}

* calibration settings
.param target = 2200
.param window_log2 = 8
.param wait_cycles = 32
.param settle_cycles = 8
.param ten = 20n
.param vt = 0.75

* logic supply through its package resistance
* The model has no analog supply pin, so the corner's vdd feeds nothing here.
Vdvdd dvdd_src 0 {vlogic}
Rdvdd dvdd_src dvdd 0.1

* reset, reference clock, enable and tuning through their source impedance
* The reset pulse comes after time zero because the co-simulation passes on only the logic's
* output changes, and a reset from time zero would leave the band lines at code 0.
Vrst rst_src 0 pwl(0 {vlogic} 0.3n {vlogic} 0.35n 0 1n 0 1.05n {vlogic})
Rrst rst_src rst_n 100
Vclk clk_src 0 pulse(0 {vlogic} 2.5n 50p 50p 12.45n 25n)
Rclk clk_src ref_clk 50
Ven en_src 0 pwl(0 0 {ten} 0 {ten + 50p} {vlogic})
Ren en_src en 100
Vtune vt_src 0 {vt}
Rtune vt_src vtune 1k

* search start and manual override held low
Vstart cal_start 0 0
Vman manual 0 0
Vmc0 mc0 0 0
Vmc1 mc1 0 0
Vmc2 mc2 0 0
Vmc3 mc3 0 0

* target, window, start wait and settling
Vt0 t0 0 {vlogic * codebit(target, 0)}
Vt1 t1 0 {vlogic * codebit(target, 1)}
Vt2 t2 0 {vlogic * codebit(target, 2)}
Vt3 t3 0 {vlogic * codebit(target, 3)}
Vt4 t4 0 {vlogic * codebit(target, 4)}
Vt5 t5 0 {vlogic * codebit(target, 5)}
Vt6 t6 0 {vlogic * codebit(target, 6)}
Vt7 t7 0 {vlogic * codebit(target, 7)}
Vt8 t8 0 {vlogic * codebit(target, 8)}
Vt9 t9 0 {vlogic * codebit(target, 9)}
Vt10 t10 0 {vlogic * codebit(target, 10)}
Vt11 t11 0 {vlogic * codebit(target, 11)}
Vw0 w0 0 {vlogic * codebit(window_log2, 0)}
Vw1 w1 0 {vlogic * codebit(window_log2, 1)}
Vw2 w2 0 {vlogic * codebit(window_log2, 2)}
Vw3 w3 0 {vlogic * codebit(window_log2, 3)}
Vwc0 wc0 0 {vlogic * codebit(wait_cycles, 0)}
Vwc1 wc1 0 {vlogic * codebit(wait_cycles, 1)}
Vwc2 wc2 0 {vlogic * codebit(wait_cycles, 2)}
Vwc3 wc3 0 {vlogic * codebit(wait_cycles, 3)}
Vwc4 wc4 0 {vlogic * codebit(wait_cycles, 4)}
Vwc5 wc5 0 {vlogic * codebit(wait_cycles, 5)}
Vsc0 sc0 0 {vlogic * codebit(settle_cycles, 0)}
Vsc1 sc1 0 {vlogic * codebit(settle_cycles, 1)}
Vsc2 sc2 0 {vlogic * codebit(settle_cycles, 2)}
Vsc3 sc3 0 {vlogic * codebit(settle_cycles, 3)}

* the logic
Xcal dvdd 0 ref_clk rst_n en cal_start manual mc0 mc1 mc2 mc3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 w0 w1 w2 w3 wc0 wc1 wc2 wc3 wc4 wc5 sc0 sc1 sc2 sc3
+ div_out b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cal_busy cal_done cal_error
+ band_cal_ng

* the model of oscillator and prescaler
N1 b0 b1 b2 b3 vtune en dvdd 0 div_out fmon pnmon vco
.model vco vco_model l={l} cfix={cfix}
+ cb0={cb0} cb1={cb1} cb2={cb2} cb3={cb3} cb4={cb4} cb5={cb5} cb6={cb6} cb7={cb7}
+ cb8={cb8} cb9={cb9} cb10={cb10} cb11={cb11} cb12={cb12} cb13={cb13} cb14={cb14} cb15={cb15}
+ cv0={cv0} cv1={cv1} cv2={cv2} cv3={cv3} cv4={cv4} cv5={cv5}
+ cv6={cv6} cv7={cv7} cv8={cv8} cv9={cv9} cv10={cv10} cv11={cv11}
+ kv0={kv0} kv1={kv1} kv2={kv2} kv3={kv3} kv4={kv4} kv5={kv5} kv6={kv6} kv7={kv7}
+ kv8={kv8} kv9={kv9} kv10={kv10} kv11={kv11} kv12={kv12} kv13={kv13} kv14={kv14} kv15={kv15}
+ ndiv={ndiv} tpd={tpd} rout={rout}
+ fm={fm} amp={amp} rp={rp} ql={ql} nf={nf} fc={fc}

* loads
XLD div_out 0 cap_cmim w=3.6u l=3.6u            ; 20 fF, the PLL's divider input and wiring
XWB0 b0 0 cparasitic c=8f                       ; band line wire, as in the top level
XWB1 b1 0 cparasitic c=8f
XWB2 b2 0 cparasitic c=8f
XWB3 b3 0 cparasitic c=8f

.save v(b0) v(b1) v(b2) v(b3) v(cal_busy) v(cal_done) v(cal_error) v(fmon) v(pnmon) v(div_out)
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)

.control
pre_osdi $ROOT/build/model/vco.osdi
set num_threads=1
* The logic's bridges make ngspice cut trtol to 1, which doubles the steps; its events are far
* slower than the divided clock, so the usual 7 is restored.
set xtrtol=7
* The search ends within 1385 reference cycles after en: 3 to synchronise en, 32 of start wait,
* and at most five windows of 8 settling, 256 counting and 6 returning and deciding cycles.
* Steps of up to 250 ps between edges cost nothing in the count, because the model integrates
* its phase exactly; the edges themselves are resolved to a few ps by the truncation error.
* A search that takes four windows ends near 27.7 us, so the run halts when cal_done rises and
* goes on for 8 reference cycles, in which the final band and count hold still. resume with no
* run in progress would start the transient again, which the logic cannot follow, so a run that
* reached its end without cal_done is written as it stands, and the script finds it undone.
stop when v(cal_done) > 0.6
tran 20p 36u 0 250p
let t_halt = time[length(time) - 1]
if t_halt < 35.9u
  delete all
  let t_end = t_halt + 200n
  stop when time > $&t_end
  resume
end
write model_cal.raw
.endc
.end

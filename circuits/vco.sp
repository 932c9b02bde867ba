* VCO top level

* whole IP with its calibration logic
.subckt vco avdd dvdd gnd en vtune ref_clk rst_n cal_start manual mc0 mc1 mc2 mc3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 w0 w1 w2 w3 wc0 wc1 wc2 wc3 wc4 wc5 sc0 sc1 sc2 sc3
+ lo_p lo_n div_out b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cal_busy cal_done cal_error
XA avdd dvdd gnd en vtune b0 b1 b2 b3 lo_p lo_n div_out vco_analog
XCAL dvdd gnd ref_clk rst_n en cal_start manual mc0 mc1 mc2 mc3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 w0 w1 w2 w3 wc0 wc1 wc2 wc3 wc4 wc5 sc0 sc1 sc2 sc3
+ div_out b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 cal_busy cal_done cal_error band_cal_ng
XWB0 b0 gnd cparasitic c=8f                   ; band lines from the logic to the bank
XWB1 b1 gnd cparasitic c=8f
XWB2 b2 gnd cparasitic c=8f
XWB3 b3 gnd cparasitic c=8f
.ends vco

* analog part, band code as an input
* Benches that need more than one analysis in a run use this level, because the logic's
* co-simulation cannot be restarted after a reset.
.subckt vco_analog avdd dvdd gnd en vtune b0 b1 b2 b3 lo_p lo_n div_out

* bias
XBIAS avdd dvdd gnd en idp idn ibuf ipre icv bias

* tank and core
XCORE avdd gnd en tp tn ct cp cn idp idn e1p e1n core
XDIV e1pd e1nd b3 dvdd gnd divider
* The drawn loop from one emitter plate through the divider's unit to the other has 42.8 pH,
* summed from its segments' partial inductances by the divider's layout script. It raises the
* unit's capacitance by about 5% at 5.5 GHz, and the extraction cannot see it, so it is kept
* here, outside both drawn cells.
LDP e1p e1pd 21.4p                            ; half the drawn loop's inductance
LDN e1n e1nd 21.4p
XCOIL tp tn ct coil
XBANK tp tn b0 b1 b2 b3 dvdd gnd bank
XVAR tp tn vtune avdd gnd varactor

* output path
XBUF avdd gnd cp cn lo_p lo_n ibuf buffer
XPRE avdd dvdd gnd lo_p lo_n ipre pp pn prescaler
XC2C avdd dvdd gnd pp pn icv div_out cml2cmos

* wiring between blocks
XWTP tp gnd cparasitic c=12f                  ; core to coil and bank, about 150 um of top metal
XWTN tn gnd cparasitic c=12f
XWCP cp gnd cparasitic c=6f                   ; core to buffer
XWCN cn gnd cparasitic c=6f
XWPP pp gnd cparasitic c=3f                   ; prescaler to converter
XWPN pn gnd cparasitic c=3f
.ends vco_analog

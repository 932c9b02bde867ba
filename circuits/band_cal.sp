* Band calibration co-simulation wrapper

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt band_cal_ng dvdd gnd ref_clk rst_n en cal_start manual mc0 mc1 mc2 mc3 t0 t1 t2
+ t3 t4 t5 t6 t7 t8 t9 t10 t11 w0 w1 w2 w3 wc0 wc1 wc2 wc3 wc4 wc5 sc0 sc1 sc2 sc3 div
+ b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 busy done error

* Pin and wire loads
XCW_ref_clk ref_clk gnd cparasitic c=5f      $ gate pin and wire estimate
XCW_rst_n rst_n gnd cparasitic c=5f          $ gate pin and wire estimate
XCW_en en gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_cal_start cal_start gnd cparasitic c=5f  $ gate pin and wire estimate
XCW_manual manual gnd cparasitic c=5f        $ gate pin and wire estimate
XCW_mc0 mc0 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_mc1 mc1 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_mc2 mc2 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_mc3 mc3 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_t0 t0 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t1 t1 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t2 t2 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t3 t3 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t4 t4 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t5 t5 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t6 t6 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t7 t7 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t8 t8 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t9 t9 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_t10 t10 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_t11 t11 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_w0 w0 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_w1 w1 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_w2 w2 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_w3 w3 gnd cparasitic c=5f                $ gate pin and wire estimate
XCW_wc0 wc0 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_wc1 wc1 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_wc2 wc2 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_wc3 wc3 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_wc4 wc4 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_wc5 wc5 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_sc0 sc0 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_sc1 sc1 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_sc2 sc2 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_sc3 sc3 gnd cparasitic c=5f              $ gate pin and wire estimate
XCW_div div gnd cparasitic c=5f              $ gate pin and wire estimate

* Input bridges
Ain [ ref_clk rst_n en cal_start manual mc3 mc2 mc1 mc0 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2
+ t1 t0 w3 w2 w1 w0 wc5 wc4 wc3 wc2 wc1 wc0 sc3 sc2 sc1 sc0 div ] [ d_ref_clk d_rst_n
+ d_en d_cal_start d_manual d_mc3 d_mc2 d_mc1 d_mc0 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5
+ d_t4 d_t3 d_t2 d_t1 d_t0 d_w3 d_w2 d_w1 d_w0 d_wc5 d_wc4 d_wc3 d_wc2 d_wc1 d_wc0 d_sc3
+ d_sc2 d_sc1 d_sc0 d_div ] logic_in

* Logic in Icarus
Alogic [ d_ref_clk d_rst_n d_en d_cal_start d_manual d_mc3 d_mc2 d_mc1 d_mc0 d_t11 d_t10
+ d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_w3 d_w2 d_w1 d_w0 d_wc5 d_wc4
+ d_wc3 d_wc2 d_wc1 d_wc0 d_sc3 d_sc2 d_sc1 d_sc0 d_div ] [ d_b3 d_b2 d_b1 d_b0 d_c11
+ d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_busy d_done d_error ]
+ logic_core

* Output bridges
Aout [ d_b3 d_b2 d_b1 d_b0 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_busy d_done d_error ] [ a_b3 a_b2 a_b1 a_b0 c11 c10 c9 c8 c7 c6 c5
+ c4 c3 c2 c1 c0 busy done error ] logic_out

* Output buffers at the corner's dvdd
* Only the band lines, which drive the analog bank, get the kit's buffer cells. The count and
* status pins leave the IP as bridge outputs with 50 ps edges, which saves about a third of a
* whole-circuit run's time per step.
Xbuf_b0 b0 a_b0 dvdd gnd sg13g2_buf_1
Xbuf_b1 b1 a_b1 dvdd gnd sg13g2_buf_1
Xbuf_b2 b2 a_b2 dvdd gnd sg13g2_buf_1
Xbuf_b3 b3 a_b3 dvdd gnd sg13g2_buf_1

* Bridge models
* Both input thresholds sit at 0.6 V, so that an edge never passes through
* an unknown state, which Verilog would take as an extra clock edge. Every
* delay is set here because XSPICE bridges default to 1 ns. The d_cosim delay
* stands in for a flip-flop's clock-to-output time. The outputs swing to the
* corner's dvdd, which the deck's vlogic carries.
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/band_cal.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vlogic} out_undef={vlogic / 2} t_rise=50p t_fall=50p

.ends band_cal_ng

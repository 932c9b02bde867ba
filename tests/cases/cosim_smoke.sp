Band calibration co-simulation smoke test

.include $ROOT/circuits/band_cal.sp

.param fdiv=350e6

* Logic supply
Vdvdd dvdd 0 {vlogic}

* Clocks and controls through a gate's output resistance
Vref ref_drive 0 PULSE(0 {vlogic} 2n 100p 100p 12.4n 25n)
Vdiv div_drive 0 PULSE(0 {vlogic} 1.3n 100p 100p {0.5/fdiv-100p} {1/fdiv})
Ven en_drive 0 PULSE(0 {vlogic} 20n 1n 1n 10u 20u)
Vrst rst_drive 0 PULSE(0 {vlogic} 60n 1n 1n 10u 20u)
Vmanual manual_drive 0 PULSE(0 {vlogic} 1.32u 1n 1n 10u 20u)
XRref ref_drive ref_clk gnd rppd w=1u l=2u b=0    $ about 0.6 kohm, a small driver
XRdiv div_drive div gnd rppd w=1u l=2u b=0        $ about 0.6 kohm, a small driver
XRen en_drive en gnd rppd w=1u l=2u b=0           $ about 0.6 kohm, a small driver
XRrst rst_drive rst_n gnd rppd w=1u l=2u b=0      $ about 0.6 kohm, a small driver
XRmanual manual_drive manual gnd rppd w=1u l=2u b=0    $ about 0.6 kohm, a small driver

* Logic with window_log2 2, wait 2, settle 2, target 35 and manual code 1
Xlogic dvdd gnd ref_clk rst_n en gnd manual
+ dvdd gnd gnd gnd
+ dvdd dvdd gnd gnd gnd dvdd gnd gnd gnd gnd gnd gnd
+ gnd dvdd gnd gnd
+ gnd dvdd gnd gnd gnd gnd
+ gnd dvdd gnd gnd
+ div b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 busy done error
+ band_cal_ng

* Output loads
XCL_b0 b0 gnd cparasitic c=10f          $ a bank switch gate and its wire
XCL_b1 b1 gnd cparasitic c=10f          $ a bank switch gate and its wire
XCL_b2 b2 gnd cparasitic c=10f          $ a bank switch gate and its wire
XCL_b3 b3 gnd cparasitic c=10f          $ a bank switch gate and its wire
XCL_c0 c0 gnd cparasitic c=5f           $ a pin and its wire
XCL_c1 c1 gnd cparasitic c=5f           $ a pin and its wire
XCL_c2 c2 gnd cparasitic c=5f           $ a pin and its wire
XCL_c3 c3 gnd cparasitic c=5f           $ a pin and its wire
XCL_c4 c4 gnd cparasitic c=5f           $ a pin and its wire
XCL_c5 c5 gnd cparasitic c=5f           $ a pin and its wire
XCL_c6 c6 gnd cparasitic c=5f           $ a pin and its wire
XCL_c7 c7 gnd cparasitic c=5f           $ a pin and its wire
XCL_c8 c8 gnd cparasitic c=5f           $ a pin and its wire
XCL_c9 c9 gnd cparasitic c=5f           $ a pin and its wire
XCL_c10 c10 gnd cparasitic c=5f         $ a pin and its wire
XCL_c11 c11 gnd cparasitic c=5f         $ a pin and its wire
XCL_busy busy gnd cparasitic c=5f       $ a pin and its wire
XCL_done done gnd cparasitic c=5f       $ a pin and its wire
XCL_error error gnd cparasitic c=5f     $ a pin and its wire

.control
save ref_clk div done b0 b1 b2 b3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
tran 1n 1.5u

* Expected count from the simulated clock periods
meas tran ref_span trig v(ref_clk) val=0.6 rise=10 targ v(ref_clk) val=0.6 rise=20
meas tran div_span trig v(div) val=0.6 rise=100 targ v(div) val=0.6 rise=200
let expected = 4 * (ref_span / 10) / (div_span / 100)

* Read the count back after the search
meas tran level0 find v(c0) at=1.3u
meas tran level1 find v(c1) at=1.3u
meas tran level2 find v(c2) at=1.3u
meas tran level3 find v(c3) at=1.3u
meas tran level4 find v(c4) at=1.3u
meas tran level5 find v(c5) at=1.3u
meas tran level6 find v(c6) at=1.3u
meas tran level7 find v(c7) at=1.3u
meas tran level8 find v(c8) at=1.3u
meas tran level9 find v(c9) at=1.3u
meas tran level10 find v(c10) at=1.3u
meas tran level11 find v(c11) at=1.3u
meas tran level_done find v(done) at=1.3u
meas tran done_time when v(done)=0.6 rise=1
let count = (level0 gt 0.6) + 2 * (level1 gt 0.6) + 4 * (level2 gt 0.6)
let count = count + 8 * (level3 gt 0.6) + 16 * (level4 gt 0.6) + 32 * (level5 gt 0.6)
let count = count + 64 * (level6 gt 0.6) + 128 * (level7 gt 0.6) + 256 * (level8 gt 0.6)
let count = count + 512 * (level9 gt 0.6) + 1024 * (level10 gt 0.6) + 2048 * (level11 gt 0.6)
let done = level_done gt 0.6

* Read the band back in manual mode
meas tran band0 find v(b0) at=1.45u
meas tran band1 find v(b1) at=1.45u
meas tran band2 find v(b2) at=1.45u
meas tran band3 find v(b3) at=1.45u
let band = (band0 gt 0.6) + 2 * (band1 gt 0.6) + 4 * (band2 gt 0.6) + 8 * (band3 gt 0.6)

echo "count = $&count"
echo "expected = $&expected"
echo "done = $&done"
echo "manual_band = $&band"
.endc

.end

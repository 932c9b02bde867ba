* Prescaler and cml2cmos divide test

.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/prescaler.sp
.include $ROOT/circuits/cml2cmos.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fin=7e9 en=1 bias=1

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vlogic}
Vload vload 0 {vlogic}
Vfeed feed 0 {vdd}

* bias currents in place of the bias block
* A resistor-set hv PMOS mirror of the bias block's own style copies its
* (avdd - Vsg)/R reference twice into ipre and once into icv, so the tail
* currents follow the bias block over the corners. bias scales the reference
* for margin runs (signoff sim --at bias=0.9), and en=0 removes it for the
* disabled check.
XPr pr pr feed feed sg13_hv_pmos w=20u l=1u ng=4 as=5.4e-12 ad=5.4e-12 ps=24e-6 pd=24e-6
XRr pr rbot 0 rppd w=1u l={36u/bias} b=0
Vref rbot 0 {vdd*(1-en)}
XPpre1 ipref pr feed feed sg13_hv_pmos w=20u l=1u ng=4 as=5.4e-12 ad=5.4e-12 ps=24e-6 pd=24e-6
XPpre2 ipref pr feed feed sg13_hv_pmos w=20u l=1u ng=4 as=5.4e-12 ad=5.4e-12 ps=24e-6 pd=24e-6
XPcv icvf pr feed feed sg13_hv_pmos w=20u l=1u ng=4 as=5.4e-12 ad=5.4e-12 ps=24e-6 pd=24e-6

* ammeters
Vipre ipref ipre 0
Vicv icvf icv 0

* buffer outputs through about 50 Ohm
* The source is set a little above 400 mVpp, so that the prescaler pins see
* at least 400 mVpp differential at every corner. The first clock pair takes
* 0.31 of the input's DC level, so the source sits at the buffer's mean
* output level, which the band bench puts at 0.43, 0.52 and 0.60 V from
* slow_cold to fast_hot at code 15. With en low the buffer's outputs float
* up to dvdd, and the source follows them there.
.param lodc = {en > 0 ? 0.52 + 1.133*(vdd - 1.5) : vlogic}
Vsp sp 0 SIN({lodc} 0.109 {fin} 0 0 0)
Vsn sn 0 SIN({lodc} 0.109 {fin} 0 0 180)
XRsp sp ip 0 rppd w=4u l=0.5u b=0
XRsn sn in 0 rppd w=4u l=0.5u b=0
XClp ip 0 cap_cmim w=5.7u l=5.7u
XCln in 0 cap_cmim w=5.7u l=5.7u

* device under test
Xpre avdd dvdd 0 ip in ipre op on prescaler
Xcv avdd dvdd 0 op on icv out cml2cmos

* div_out load
XCout out 0 cap_cmim w=3.6u l=3.6u
Xbuf y out vload 0 sg13g2_buf_1
XCy y 0 cparasitic c=5f

* start state
* A symmetric divider holds its balanced operating point forever, so every
* master latch starts from a set level. The slave outputs start level with
* each other because they drive coupling capacitors, which would otherwise
* charge to the start state and take tens of ns to forget it.
.ic v(xpre.m1p)={vlogic} v(xpre.m1n)={vlogic-0.5} v(xpre.s1p)={vlogic-0.25} v(xpre.s1n)={vlogic-0.25}
.ic v(xpre.m2p)={vlogic} v(xpre.m2n)={vlogic-0.5} v(xpre.s2p)={vlogic-0.29} v(xpre.s2n)={vlogic-0.29}
.ic v(xpre.m3p)={vlogic} v(xpre.m3n)={vlogic-0.5} v(xpre.s3p)={vlogic-0.29} v(xpre.s3n)={vlogic-0.29}
.ic v(xpre.m4p)={vlogic} v(xpre.m4n)={vlogic-0.5} v(op)={vlogic-0.27} v(on)={vlogic-0.27}

.control
* lv terminal-pair peak
* Every sg13_lv NMOS body in the prescaler and cml2cmos is gnd and every PMOS
* body is dvdd, so the spread between the highest and lowest of their nodes
* bounds every terminal pair, and equals the worst NMOS pair while no node is
* below gnd. The stdcell load belongs to the logic and is left out.
set lvnodes = ( dvdd icv op on out xpre.nb xpre.ck1p xpre.ck1n xpre.ck2p xpre.ck2n xpre.ck3p xpre.ck3n xpre.ck4p xpre.ck4n xpre.m1p xpre.m1n xpre.s1p xpre.s1n xpre.m2p xpre.m2n xpre.s2p xpre.s2n xpre.m3p xpre.m3n xpre.s3p xpre.s3n xpre.m4p xpre.m4n xpre.xl1m.ns xpre.xl1m.nh xpre.xl1m.tl xpre.xl1s.ns xpre.xl1s.nh xpre.xl1s.tl xpre.xl2m.ns xpre.xl2m.nh xpre.xl2m.tl xpre.xl2s.ns xpre.xl2s.nh xpre.xl2s.tl xpre.xl3m.ns xpre.xl3m.nh xpre.xl3m.tl xpre.xl3s.ns xpre.xl3s.nh xpre.xl3s.tl xpre.xl4m.ns xpre.xl4m.nh xpre.xl4m.tl xpre.xl4s.ns xpre.xl4s.nh xpre.xl4s.tl xcv.tail xcv.pa xcv.pb xcv.amp xcv.nd xcv.ob xcv.kd )
save i(vdvdd) i(vavdd) i(vipre) i(vicv) v(ip) v(in) $lvnodes

* run at 7 GHz
echo "prescaler: 7 GHz run"
tran 2p 32n 0 5p
let od = v(out) - 0.5*v(dvdd)
let vin = v(ip) - v(in)
meas tran t7_rise5 when od=0 rise=5
meas tran t7_rise13 when od=0 rise=13
meas tran t7_rise6 when od=0 rise=6
meas tran t7_fall6 when od=0 fall=1 td=$&t7_rise6
meas tran t7_rise12 when od=0 rise=12
meas tran t7_fall12 when od=0 fall=1 td=$&t7_rise12
meas tran i_dvdd avg i(vdvdd) from=$&t7_rise5 to=$&t7_rise13
meas tran i_avdd avg i(vavdd) from=$&t7_rise5 to=$&t7_rise13
meas tran i_ipre avg i(vipre) from=$&t7_rise5 to=$&t7_rise13
meas tran i_icv avg i(vicv) from=$&t7_rise5 to=$&t7_rise13
meas tran vin_pp pp vin from=$&t7_rise5 to=$&t7_rise13
let period = (t7_rise13 - t7_rise5)/8
let ratio_fast = period*7e9
let err_fast = abs(ratio_fast - 16)/16*100
let idd = (i_ipre + i_icv - i_dvdd - i_avdd)*1000
let duty = ((t7_fall6 - t7_rise6) + (t7_fall12 - t7_rise12))/2/period*100
let hi = v(dvdd)
let lo = 0*v(dvdd)
foreach n $lvnodes
  let hi = (hi + v($n) + abs(hi - v($n)))/2
  let lo = (lo + v($n) - abs(lo - v($n)))/2
end
let peak = vecmax(hi - lo)
set peak_fast = "$&peak"
echo "prescaler: input $&vin_pp Vpp differential, ratio $&ratio_fast"
echo "ratio_error_pct = $&err_fast"
echo "idd_ma = $&idd"
echo "duty_pct = $&duty"

* run at 4.5 GHz
echo "prescaler: 4.5 GHz run"
alterparam fin=4.5e9
reset
tran 2p 48n 0 8p
let od = v(out) - 0.5*v(dvdd)
meas tran t45_rise5 when od=0 rise=5
meas tran t45_rise13 when od=0 rise=13
let ratio_slow = (t45_rise13 - t45_rise5)/8*4.5e9
let err_slow = abs(ratio_slow - 16)/16*100
let hi = v(dvdd)
let lo = 0*v(dvdd)
foreach n $lvnodes
  let hi = (hi + v($n) + abs(hi - v($n)))/2
  let lo = (lo + v($n) - abs(lo - v($n)))/2
end
let peak = vecmax(hi - lo)
set peak_slow = "$&peak"
echo "prescaler: ratio $&ratio_slow"
echo "ratio_error_low_pct = $&err_slow"

* tails off
echo "prescaler: disabled operating point"
alterparam en=0
reset
op
let hi = v(dvdd)
let lo = 0*v(dvdd)
foreach n $lvnodes
  let hi = (hi + v($n) + abs(hi - v($n)))/2
  let lo = (lo + v($n) - abs(lo - v($n)))/2
end
let peak_off = vecmax(hi - lo)
let i_off = -i(vdvdd)*1e6
echo "prescaler: disabled, out at $&v(out) V, dvdd current $&i_off uA"
let run_peak = ($peak_fast + $peak_slow + abs($peak_fast - $peak_slow))/2
let lv_peak = (run_peak + peak_off + abs(run_peak - peak_off))/2
echo "prescaler: peak running $peak_fast and $peak_slow, disabled $&peak_off"
echo "lv_peak_v = $&lv_peak"
.endc
.end

Bias currents
.include circuits/bias.sp

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vlogic}
Ven en_src 0 {vlogic}
Ren en_src en 100

* copies of the loads' input devices, each through an ammeter
* The core's diode nodes are held at their operating level of about 0.97 V.
Vmp idp cp 0
Vcp cp 0 0.97
Vmn idn cn 0
Vcn cn 0 0.97
Vmb ibuf lb 0
XQB lb lb eb 0 npn13G2 Nx=1                      ; the buffer's reference diode
XRB eb 0 0 rppd w=2u l=3.5u b=0
Vmr ipre lr 0
XRR lr nr 0 rppd w=1u l=14.3u b=0               ; the prescaler's clock-bias drop
XMR nr nr 0 0 sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28e-12 ad=6.08e-12 ps=43.64e-6 pd=35.04e-6
Vmc icv lc 0
XMC lc lc 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36e-12 ad=0.76e-12 ps=9.36e-6 pd=4.76e-6
X1 avdd dvdd 0 en idp idn ibuf ipre icv bias

.control
* en high
op
let unit = i(vmp) * 1e6
let unitn = i(vmn) * 1e6
let buf = i(vmb) * 1e6
let pre = i(vmr) * 1e6
let cv = i(vmc) * 1e6
let supply = -i(vavdd) * 1e6
echo "unit_ua = $&unit"
echo "unit_n_ua = $&unitn"
echo "ibuf_ua = $&buf"
echo "ipre_ua = $&pre"
echo "icv_ua = $&cv"
echo "avdd_ua = $&supply"
* en low
alter ven dc = 0
op
let leak = (i(vmp) + i(vmn) + i(vmb) + i(vmr) + i(vmc)) * 1e9
echo "off_leak_na = $&leak"
.endc
.end

* Comparator dead zone: where the delay's change over supply is spent
* Two copies ramp through VDD/2 at VDD x 1 MHz, at 0.9 V and 1.1 V. For the
* rising decision, the time from inp crossing VDD/2 to the gain node n2
* crossing VDD/2 is the push-pull stage's integration, and the time from n2
* to out, both at VDD/2, is the output buffer's dead zone.

.include ../../cells/pauta_cmp.spice

.param span=100m
vlo slo 0 0.9
vhi shi 0 1.1
vinnlo innlo 0 0.45
vinnhi innhi 0 0.55
ilo biaslo 0 25n
ihi biashi 0 25n
vinplo inplo 0 pwl(0 {0.45-span} 300n {0.45-span} {300n+2*span/0.9*1u} {0.45+span})
vinphi inphi 0 pwl(0 {0.55-span} 300n {0.55-span} {300n+2*span/1.1*1u} {0.55+span})
xlo slo 0 inplo innlo biaslo outlo pauta_cmp
xhi shi 0 inphi innhi biashi outhi pauta_cmp
clo outlo 0 15f
chi outhi 0 15f

.control
tran 0.2n 600n
meas tran tin_lo when v(inplo)=0.45 rise=1
meas tran tn2_lo when v(xlo.n2)=0.45 rise=1
meas tran tout_lo when v(outlo)=0.45 rise=1
meas tran tin_hi when v(inphi)=0.55 rise=1
meas tran tn2_hi when v(xhi.n2)=0.55 rise=1
meas tran tout_hi when v(outhi)=0.55 rise=1
let n2_lo_ns = (tn2_lo - tin_lo)*1e9
let n2_hi_ns = (tn2_hi - tin_hi)*1e9
let buffer_lo_ns = (tout_lo - tn2_lo)*1e9
let buffer_hi_ns = (tout_hi - tn2_hi)*1e9
echo "n2_lo_ns = $&n2_lo_ns"
echo "n2_hi_ns = $&n2_hi_ns"
echo "buffer_lo_ns = $&buffer_lo_ns"
echo "buffer_hi_ns = $&buffer_hi_ns"
.endc
.end

VALSET noise: an estimate, .noise of the D phase plus the kT/C of sampling
.include $ROOT/benches/dphase.inc
Btk tk 0 V=temper

.control
* bias resistors at 1 Gohm keep their own kT/C out of the band from 1 MHz
alterparam rbias=1G
reset
op
let kelvin = v(tk) + 273.15
* sampled at PHI1E on Cs + Cf = 1 pF a side, differential, times the gain of 2
let ktc = 2*sqrt(2*1.380649e-23*kelvin/1e-12)
set ktc = "$&ktc"
noise v(voutp,voutn) Vzp dec 20 1e6 1e11
setplot noise2
let amp = onoise_total
let total = sqrt(amp^2 + $ktc^2)*1e6
let amp_uv = amp*1e6
let ktc_uv = $ktc*1e6
echo "amp_noise_uv = $&amp_uv"
echo "ktc_noise_uv = $&ktc_uv"
echo "noise_uv = $&total"
.endc
.end

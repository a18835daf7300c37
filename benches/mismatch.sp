VALSET mismatch: interstage gain from two conversions inside D = 0
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 10n {vdd})
Vddd vddd 0 PWL(0 0 10n {vddd})
Vbuf vbuf 0 PWL(0 0 10n {vddd})
Iref vdda iref PWL(0 0 10n 10u)

* inputs: a warm-up conversion at the upper point, then both ends of the D = 0 segment. The
* thresholds sit at +/-0.1 V. Each latch's offset is that of its four 16/0.25 um input and
* reference devices (1.95 mV each, 3.9 mV together) and of its 6/0.18 um and 4/0.18 um latch
* pairs (6.5 mV, about a third of it at the input): 4.5 mV sigma, 14 mV at 3 sigma, plus
* 1.25 mV at tt and about 1 mV from the ladder. The points sit 16 mV inside the thresholds.
* In the whole stage at tt, inputs of +/-0.105 V still give D = 0: the thresholds lie outward,
* which only widens the segment.
Vd vd 0 PWL(0n 0.084 48n 0.084 48.2n -0.084 98n -0.084 98.2n 0.084)
Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)
Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)
Vh holdc 0 0

* Newton and truncation tolerance: the sign-off's 1e-4 is kept where a figure needs it. Here 1e-3
* moves the nominal sample's gain error by 0.009 % (limit 0.25 %), its residues by 0.02 mV and the
* 3-sigma span of 30 samples by 0.013 %, and the run takes 40 % of the time (runs/ci_cost.md)
.option reltol=1e-3

Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(dp) v(dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2) v(phi2n) v(phi2s)

.control
tran 0.1n 147.8n
let vin = v(vip0)-v(vin0)
let vref = v(rp0)-v(rn0)
let dp = v(dp)
let dn = v(dn)
let ls = v(xtop.ls)
let clk320 = v(clk320)
let res = v(nsp)-v(nbp)-v(nsn)+v(nbn)
let vout = v(voutp)-v(voutn)
let vap = v(xtop.vap)-v(xtop.van)
let phi2 = v(phi2)
let phi2n = v(phi2n)
let phi2s = v(phi2s)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt vin vref dp dn ls clk320 res vout vap phi2 phi2n phi2s
.endc
.end

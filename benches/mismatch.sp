VALSET mismatch: interstage gain from two conversions inside D = 0
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vbuf vbuf 0 PWL(0 0 20n {vddd})
Iref vdda iref PWL(0 0 20n 10u)

* inputs: one warm-up conversion, then two points of the D = 0 segment
Vd vd 0 PWL(0n 0 73n 0 73.2n -0.08 123n -0.08 123.2n 0.08)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2
Vh holdc 0 0

Xtop vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(xtop.dp) v(xtop.dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2)

.control
tran 0.1n 174n
let vin = v(vip0)-v(vin0)
let vref = v(rp0)-v(rn0)
let dp = v(xtop.dp)
let dn = v(xtop.dn)
let ls = v(xtop.ls)
let clk320 = v(clk320)
let res = v(nsp)-v(nbp)-v(nsn)+v(nbn)
let vout = v(voutp)-v(voutn)
let vap = v(xtop.vap)-v(xtop.van)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
wrdata mismatch.txt vin vref dp dn ls clk320 res vout vap phi2
.endc
.end

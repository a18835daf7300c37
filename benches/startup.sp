VALSET startup: supply and IREF ramp from zero with the clocks running
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp over the first 20 ns, 5 ns before the first PHI2
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vbuf vbuf 0 PWL(0 0 20n {vddd})
Iref vdda iref PWL(0 0 20n 10u)

* inputs alternate between +0.3 and -0.3 V over five conversions: enough for one wrong one
* (the first, at tt) and one to spare before the three right ones that show it stays right
Vd vd 0 PWL(0n 0.3 48n 0.3 48.2n -0.3 98n -0.3 98.2n 0.3 148n 0.3 148.2n -0.3 198n -0.3 198.2n 0.3)
Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)
Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)
Vh holdc 0 0

* Newton and truncation tolerance: the sign-off's 1e-4 is kept where a figure needs it. Here 1e-3
* gives the same count at every corner, each conversion's error within 0.03 mV, in 40 % of the time
* (runs/ci_cost.md)
.option reltol=1e-3

Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(dp) v(dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(phi2) v(phi2n) v(phi2s)

.control
tran 0.1n 247.8n
let vin = v(vip0)-v(vin0)
let vref = v(rp0)-v(rn0)
let dp = v(dp)
let dn = v(dn)
let ls = v(xtop.ls)
let clk320 = v(clk320)
let res = v(nsp)-v(nbp)-v(nsn)+v(nbn)
let vout = v(voutp)-v(voutn)
let phi2 = v(phi2)
let phi2n = v(phi2n)
let phi2s = v(phi2s)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vin vref dp dn ls clk320 res vout phi2 phi2n phi2s
.endc
.end

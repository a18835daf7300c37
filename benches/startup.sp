VALSET startup: supply and IREF ramp from zero with the clocks running
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp over the first 40 ns
Vdda vdda 0 PWL(0 0 40n {vdd})
Vddd vddd 0 PWL(0 0 40n {vddd})
Vbuf vbuf 0 PWL(0 0 40n {vddd})
Iref vdda iref PWL(0 0 40n 10u)

* inputs alternate between +0.3 and -0.3 V
Vd vd 0 PWL(0n 0.3 73n 0.3 73.2n -0.3 123n -0.3 123.2n 0.3 173n 0.3 173.2n -0.3 223n -0.3
+ 223.2n 0.3 273n 0.3 273.2n -0.3 323n -0.3 323.2n 0.3 373n 0.3 373.2n -0.3 423n -0.3 423.2n 0.3)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2
Vh holdc 0 0

Xtop vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(xtop.dp) v(xtop.dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(phi2)

.control
tran 0.1n 474n
let vin = v(vip0)-v(vin0)
let vref = v(rp0)-v(rn0)
let dp = v(xtop.dp)
let dn = v(xtop.dn)
let ls = v(xtop.ls)
let clk320 = v(clk320)
let res = v(nsp)-v(nbp)-v(nsn)+v(nbn)
let vout = v(voutp)-v(voutn)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vin vref dp dn ls clk320 res vout phi2
.endc
.end

VALSET residue: whole stage over the input range
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vbuf vbuf 0 PWL(0 0 20n {vddd})
Iref vdda iref PWL(0 0 20n 10u)

* inputs: one warm-up conversion, then both ends, thresholds +/-5 mV, zero and small residues
Vd vd 0 PWL(0n -0.3 73n -0.3 73.2n -0.4 123n -0.4 123.2n -0.21 173n -0.21 173.2n -0.19
+ 223n -0.19 223.2n -0.105 273n -0.105 273.2n -0.095 323n -0.095 323.2n -0.01 373n -0.01
+ 373.2n 0 423n 0 423.2n 0.01 473n 0.01 473.2n 0.095 523n 0.095 523.2n 0.105 573n 0.105
+ 573.2n 0.19 623n 0.19 623.2n 0.21 673n 0.21 673.2n 0.4)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2
Vh holdc 0 0

Xtop vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(xtop.dp) v(xtop.dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2) i(Vdda) i(Vddd)

.control
tran 0.1n 724n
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
let isupply = -(i(Vdda)+i(Vddd))
set wr_singlescale
set wr_vecnames
wrdata residue.txt vin vref dp dn ls clk320 res vout vap phi2 isupply
.endc
.end

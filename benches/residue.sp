VALSET residue: whole stage over the input range
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vbuf vbuf 0 {vddd}
Iref vdda iref 10u

* inputs: two warm-up conversions, then both ends, thresholds +/-5 mV, zero and small residues
Vd vd 0 PWL(0n -0.3 73n -0.3 73.2n 0.3 123n 0.3 123.2n -0.4 173n -0.4 173.2n -0.3 223n -0.3
+ 223.2n -0.21 273n -0.21 273.2n -0.19 323n -0.19 323.2n -0.105 373n -0.105 373.2n -0.095
+ 423n -0.095 423.2n -0.01 473n -0.01 473.2n 0 523n 0 523.2n 0.01 573n 0.01 573.2n 0.095
+ 623n 0.095 623.2n 0.105 673n 0.105 673.2n 0.19 723n 0.19 723.2n 0.21 773n 0.21 773.2n 0.3
+ 823n 0.3 823.2n 0.4)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2
Vh holdc 0 0

Xtop vinp vinn voutp voutn vrefp vrefn vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(xtop.dp) v(xtop.dn) v(xtop.ls) v(clk320) v(nsp) v(nsn)
+ v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2) i(Vdda) i(Vddd)

.control
tran 20p 874n
let vin = v(vip0)-v(vin0)
let vref = v(rp0)-v(rn0)
let dp = v(xtop.dp)
let dn = v(xtop.dn)
let ls = v(xtop.ls)
let clk320 = v(clk320)
let res = v(nsp)-v(nsn)
let vout = v(voutp)-v(voutn)
let vap = v(xtop.vap)-v(xtop.van)
let phi2 = v(phi2)
let isupply = -(i(Vdda)+i(Vddd))
set wr_singlescale
set wr_vecnames
wrdata residue.txt vin vref dp dn ls clk320 res vout vap phi2 isupply
.endc
.end

* VALSET residue run: the whole stage on the caller's input source vd, read as the next stage takes it
* The caller includes the frame, the stage and the sequencer, defines vd and the run's length tstop.

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 10n {vdd})
Vddd vddd 0 PWL(0 0 10n {vddd})
Vbuf vbuf 0 PWL(0 0 10n {vddd})
Iref vdda iref PWL(0 0 10n 10u)

Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)
Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)
Vh holdc 0 0

Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(vip0) v(vin0) v(rp0) v(rn0) v(dp) v(dn) v(xtop.ls) v(clk320) v(nsp) v(nsn) v(nbp) v(nbn)
+ v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2) v(phi2n) v(phi2s) i(Vdda) i(Vddd)

.csparam tstop = {tstop}
.control
tran 0.1n $&tstop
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
let isupply = -(i(Vdda)+i(Vddd))
set wr_singlescale
set wr_vecnames
wrdata residue.txt vin vref dp dn ls clk320 res vout vap phi2 phi2n phi2s isupply
.endc

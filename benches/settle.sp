VALSET settle: full-scale steps, each after a conversion at the opposite extreme
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 10n {vdd})
Vddd vddd 0 PWL(0 0 10n {vddd})
Vbuf vbuf 0 PWL(0 0 10n {vddd})
Iref vdda iref PWL(0 0 10n 10u)

* inputs: one warm-up conversion at -FS, then +FS and -FS
Vd vd 0 PWL(0n -0.4 48n -0.4 48.2n 0.4 98n 0.4 98.2n -0.4)
Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)
Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)
Vh holdc 0 0

Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

* per-side nodes of the output island for the charge across LS and the output's common mode
* against the VCM pin; vx, COMP and EN_ZCD also feed the datasheet's plot
.save v(xtop.ls) v(xtop.comp) v(xtop.en_zcd) v(phi2) v(phi2n) v(phi2s)
+ v(voutp) v(voutn) v(vcm) v(xtop.vap) v(xtop.van) v(xtop.vxp) v(xtop.vxn) v(xtop.clsbp) v(xtop.clsbn)
+ v(nsp) v(nsn) v(nbp) v(nbn)

.control
tran 0.1n 147.8n
let ls = v(xtop.ls)
let comp = v(xtop.comp)
let en_zcd = v(xtop.en_zcd)
let phi2 = v(phi2)
let phi2n = v(phi2n)
let phi2s = v(phi2s)
let vout = v(voutp)-v(voutn)
let vap = v(xtop.vap)-v(xtop.van)
let vx = v(xtop.vxp)-v(xtop.vxn)
let res = v(nsp)-v(nbp)-v(nsn)+v(nbn)
let voutp = v(voutp)
let voutn = v(voutn)
let vxp = v(xtop.vxp)
let vxn = v(xtop.vxn)
let clsbp = v(xtop.clsbp)
let clsbn = v(xtop.clsbn)
let nsp = v(nsp)
let nsn = v(nsn)
let nbp = v(nbp)
let nbn = v(nbn)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata settle.txt ls comp en_zcd phi2 phi2n phi2s vout vap vx res voutp voutn vxp vxn clsbp clsbn nsp nsn nbp nbn vcm
.endc
.end

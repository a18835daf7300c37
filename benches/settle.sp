VALSET settle: full-scale steps, each after a conversion at the opposite extreme
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vbuf vbuf 0 PWL(0 0 20n {vddd})
Iref vdda iref PWL(0 0 20n 10u)

* inputs: one warm-up conversion at -FS, then +FS and -FS
Vd vd 0 PWL(0n -0.4 73n -0.4 73.2n 0.4 123n 0.4 123.2n -0.4)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2
Vh holdc 0 0

Xtop vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

* vx, COMP and EN_ZCD are saved for the datasheet's plot only
.save v(xtop.ls) v(voutp) v(voutn) v(xtop.vap) v(xtop.van) v(phi2) v(xtop.vxp) v(xtop.vxn)
+ v(xtop.comp) v(xtop.en_zcd)

.control
tran 0.1n 174n
let ls = v(xtop.ls)
let vout = v(voutp)-v(voutn)
let vap = v(xtop.vap)-v(xtop.van)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
let comp = v(xtop.comp)
let en_zcd = v(xtop.en_zcd)
let vx = v(xtop.vxp)-v(xtop.vxn)
wrdata settle.txt ls vout vap phi2 comp en_zcd vx
.endc
.end

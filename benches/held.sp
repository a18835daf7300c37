VALSET held: switched against held compensation, one stage and two transients
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, so the operating point is a trivial one and every latch
* starts from a defined power-up
Vdda vdda 0 PWL(0 0 10n {vdd})
Vddd vddd 0 PWL(0 0 10n {vddd})
Vbuf vbuf 0 PWL(0 0 10n {vddd})
Iref vdda iref PWL(0 0 10n 10u)

* inputs: -FS, then the +FS step that is measured
Vd vd 0 PWL(0n -0.4 48n -0.4 48.2n 0.4)
Bp vip0 0 V=(0.6+v(vd)/2)*v(ramp)
Bn vin0 0 V=(0.6-v(vd)/2)*v(ramp)

* compensation mode: 0 switched, 1 held
.param hold = 0
Vh holdc 0 {hold * vddd}

Xtop vinp vinn voutp voutn dp dn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

.save v(xtop.ls) v(voutp) v(voutn) v(phi2)

.control
set wr_singlescale
set wr_vecnames

* switched compensation
tran 0.1n 97.8n
let ls = v(xtop.ls)
let vout = v(voutp)-v(voutn)
let phi2 = v(phi2)
wrdata held_sct.txt ls vout phi2

* held compensation: same stage, same mismatch, a fresh start from the supply ramp
alterparam hold = 1
reset
tran 0.1n 97.8n
let ls = v(xtop.ls)
let vout = v(voutp)-v(voutn)
let phi2 = v(phi2)
wrdata held_held.txt ls vout phi2
.endc
.end

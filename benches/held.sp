VALSET held: switched against held compensation, two stages in one deck
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* supplies and bias ramp from zero, one IREF a stage; two stages have no DC solution that
* Newton finds from the full supply
Vdda vdda 0 PWL(0 0 20n {vdd})
Vddd vddd 0 PWL(0 0 20n {vddd})
Vbuf vbuf 0 PWL(0 0 20n {vddd})
Iref vdda iref PWL(0 0 20n 10u)
Irefh vdda irefh PWL(0 0 20n 10u)

* inputs: one warm-up conversion at -FS, then +FS and -FS
Vd vd 0 PWL(0n -0.4 73n -0.4 73.2n 0.4 123n 0.4 123.2n -0.4)
Bp vip0 0 V=0.6+v(vd)/2
Bn vin0 0 V=0.6-v(vd)/2

* switched compensation
Vh holdc 0 0
Xtop vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdc vdda vddd 0 valset_top

* held compensation: its own input, reference and common-mode pins and its own next stage
Vhh holdch vddd 0
Riph vip0 vinph 100
Rinh vin0 vinnh 100
Rrph rp0 vrefph 25
Rrnh rn0 vrefnh 25
Rrpah rp0 vrefpah 25
Rrnah rn0 vrefnah 25
Rcmh cm0 vcmh 25
Rcmih cmi0 vcmih 25
Xhold vinph vinnh voutph voutnh vrefph vrefnh vrefpah vrefnah vcmh vcmih irefh phi1 phi1e phi2 clk320 rst_n
+ dcnt2 dcnt1 dcnt0 holdch vdda vddd 0 valset_top
XSnph voutph phi2 phi2b nsph vbuf vss_ns valset_bench_tg
XSnnh voutnh phi2 phi2b nsnh vbuf vss_ns valset_bench_tg
XCnph nsph nbph cap_cmim w=18.26u l=18.26u
XCnnh nsnh nbnh cap_cmim w=18.26u l=18.26u
XBnph nbph phi2n phi2nb vcmh vbuf vss_ns valset_bench_tg
XBnnh nbnh phi2n phi2nb vcmh vbuf vss_ns valset_bench_tg
XRnph nsph phi1 phi1n vcmh vbuf vss_ns valset_bench_tg
XRnnh nsnh phi1 phi1n vcmh vbuf vss_ns valset_bench_tg
XQnph nbph phi1 phi1n vcmh vbuf vss_ns valset_bench_tg
XQnnh nbnh phi1 phi1n vcmh vbuf vss_ns valset_bench_tg

.save v(xtop.ls) v(voutp) v(voutn) v(xhold.ls) v(voutph) v(voutnh) v(phi2)

.control
tran 0.1n 174n
let ls_sct = v(xtop.ls)
let vout_sct = v(voutp)-v(voutn)
let ls_held = v(xhold.ls)
let vout_held = v(voutph)-v(voutnh)
let phi2 = v(phi2)
set wr_singlescale
set wr_vecnames
wrdata held.txt ls_sct vout_sct ls_held vout_held phi2
.endc
.end

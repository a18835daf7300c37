* zcd: zero-crossing detector block bench (delay, hysteresis, noise, ready, Cin, current)

* supplies; the two current detectors draw through their own ammeters
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* enables through kit buffers: on at 1 ns (ramp, chatter and common-mode detectors)
Ven_s en_s 0 pwl(0 0 1n 0 1.05n {vddd})
XBen en en_s vddd 0 sg13g2_buf_2
XBen1 en1 en_s vddd 0 sg13g2_buf_2
* sequenced enables (ready and current detectors): en and en1 rise at 2 ns,
* en falls at 9 ns (detection), en1 at 24 ns (end of the phase)
Ven_q enq_s 0 pwl(0 0 2n 0 2.05n {vddd} 9n {vddd} 9.05n 0)
Ven1_q en1q_s 0 pwl(0 0 2n 0 2.05n {vddd} 24n {vddd} 24.05n 0)
XBenq enq enq_s vddd 0 sg13g2_buf_2
XBen1q en1q en1q_s vddd 0 sg13g2_buf_2

* input levels: vx common mode, summing-node RC (1 kohm, 1.1 pF a side)
.param vcm=0.70 tau=1.1n
* ramp detector: differential vx -0.2 V, +0.1 V/ns through zero at 8 ns, hold +0.2 V,
* -0.1 V/ns through zero at 16 ns, hold -0.2 V, then 0.1 V/ns to -50 mV and
* 0.02 V/ns through zero at 26 ns. Each source runs tau*slope ahead of vx.
.param pf={tau*0.05e9} ps={tau*0.01e9}
Vr_p rsp 0 pwl(0 {vcm-0.1} 6n {vcm-0.1} 6.02n {vcm-0.099+pf} 10n {vcm+0.1+pf} 10.02n {vcm+0.1}
+ 14n {vcm+0.1} 14.02n {vcm+0.099-pf} 18n {vcm-0.1-pf} 18.02n {vcm-0.1}
+ 22n {vcm-0.1} 22.02n {vcm-0.099+pf} 23.5n {vcm-0.025+pf} 23.52n {vcm-0.025+ps} 28n {vcm+0.02+ps} 28.02n {vcm+0.02})
Vr_n rsn 0 pwl(0 {vcm+0.1} 6n {vcm+0.1} 6.02n {vcm+0.099-pf} 10n {vcm-0.1-pf} 10.02n {vcm-0.1}
+ 14n {vcm-0.1} 14.02n {vcm-0.099+pf} 18n {vcm+0.1+pf} 18.02n {vcm+0.1}
+ 22n {vcm+0.1} 22.02n {vcm+0.099-pf} 23.5n {vcm+0.025-pf} 23.52n {vcm+0.025-ps} 28n {vcm-0.02-ps} 28.02n {vcm-0.02})
Rr_p rsp rxp 1k
Rr_n rsn rxn 1k
Cr_p rxp 0 1.1p
Cr_n rxn 0 1.1p
Ir_b vdda r_b 10u
XDr_b r_b r_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xr rxp rxn en en1 rz r_b vdda 0 valset_zcd
XLr rzl rz vddd 0 sg13g2_inv_1
Cwr rz 0 5f

* chatter detector: 0.5 mV/ns ramp from -5 mV to +5 mV with seeded gaussian noise at the pins
* (0.5 mV rms differential from 2 ns, 20 ps samples, about the input noise;
* sample times kept off the other sources breakpoints)
Vc_p csp 0 pwl(0 {vcm-0.0025} 3n {vcm-0.0025} 23n {vcm+0.0025})
Vc_n csn 0 pwl(0 {vcm+0.0025} 3n {vcm+0.0025} 23n {vcm-0.0025})
Rc_p csp cxp 1k
Rc_n csn cxn 1k
Cc_p cxp 0 1.1p
Cc_n cxn 0 1.1p
Vc_np cxp cyp trrandom(2 49.7p 2.0013n 0.35m 0)
Vc_nn cxn cyn trrandom(2 49.7p 2.0013n 0.35m 0)
Ic_b vdda c_b 10u
XDc_b c_b c_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xc cyp cyn en en1 cz c_b vdda 0 valset_zcd
XLc czl cz vddd 0 sg13g2_inv_1
Cwc cz 0 5f

* ready and current detectors: +-20 mV held, sequenced enables
Vq_p qsp 0 {vcm+0.01}
Vq_n qsn 0 {vcm-0.01}
Rq_p qsp qxp 1k
Rq_n qsn qxn 1k
Cq_p qxp 0 1.1p
Cq_n qxn 0 1.1p
Iq_b vdda q_b 10u
XDq_b q_b q_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Viq vdda q_va 0
Xq qxp qxn enq en1q qz q_b q_va 0 valset_zcd
XLq qzl qz vddd 0 sg13g2_inv_1
Cwq qz 0 5f
Rm_p qsp mxp 1k
Rm_n qsn mxn 1k
Cm_p mxp 0 1.1p
Cm_n mxn 0 1.1p
Im_b vdda m_b 10u
XDm_b m_b m_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vim vdda m_va 0
Xm mxn mxp enq en1q mz m_b m_va 0 valset_zcd
XLm mzl mz vddd 0 sg13g2_inv_1
Cwm mz 0 5f

* common-mode range: the fast rising ramp at vx common mode 0.65 V and 0.75 V
.param cml=0.65 cmh=0.75
Vl_p lsp 0 pwl(0 {cml-0.1} 6n {cml-0.1} 6.02n {cml-0.099+pf} 10n {cml+0.1+pf} 10.02n {cml+0.1})
Vl_n lsn 0 pwl(0 {cml+0.1} 6n {cml+0.1} 6.02n {cml+0.099-pf} 10n {cml-0.1-pf} 10.02n {cml-0.1})
Rl_p lsp lxp 1k
Rl_n lsn lxn 1k
Cl_p lxp 0 1.1p
Cl_n lxn 0 1.1p
Il_b vdda l_b 10u
XDl_b l_b l_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xl lxp lxn en en1 lz l_b vdda 0 valset_zcd
XLl lzl lz vddd 0 sg13g2_inv_1
Cwl lz 0 5f
Vu_p usp 0 pwl(0 {cmh-0.1} 6n {cmh-0.1} 6.02n {cmh-0.099+pf} 10n {cmh+0.1+pf} 10.02n {cmh+0.1})
Vu_n usn 0 pwl(0 {cmh+0.1} 6n {cmh+0.1} 6.02n {cmh+0.099-pf} 10n {cmh-0.1-pf} 10.02n {cmh-0.1})
Ru_p usp uxp 1k
Ru_n usn uxn 1k
Cu_p uxp 0 1.1p
Cu_n uxn 0 1.1p
Iu_b vdda u_b 10u
XDu_b u_b u_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xu uxp uxn en en1 uz u_b vdda 0 valset_zcd
XLu uzl uz vddd 0 sg13g2_inv_1
Cwu uz 0 5f

* small-signal detector: Cin through 1 kohm, gain and noise, held latched by +5 mV
* (source resistors noiseless: the figure is the detector's own noise); static
* hysteresis from dc sweeps of Va_p up and down
Va_p asp 0 dc {vcm+0.0025} ac 0.5
Va_n asn 0 dc {vcm-0.0025} ac 0.5 180
Ra_p asp axp 1k noisy=0
Ra_n asn axn 1k noisy=0
Ia_b vdda a_b 10u
XDa_b a_b a_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
XBa ena vddd vddd 0 sg13g2_buf_2
Xa axp axn ena ena az a_b vdda 0 valset_zcd
XLa azl az vddd 0 sg13g2_inv_1
Cwa az 0 5f

.ic v(rxp)={vcm-0.1} v(rxn)={vcm+0.1}
+ v(cxp)={vcm-0.0025} v(cxn)={vcm+0.0025} v(qxp)={vcm+0.01} v(qxn)={vcm-0.01}
+ v(mxp)={vcm+0.01} v(mxn)={vcm-0.01} v(lxp)={cml-0.1} v(lxn)={cml+0.1}
+ v(uxp)={cmh-0.1} v(uxn)={cmh+0.1}

.control
set noaskquit
* small-signal figures first; noise before any save list (a save list stops .noise)
noise v(xa.o3p,xa.o3n) Va_p dec 20 1meg 100g
let vn_v = onoise_total
set vn_s = "$&vn_v"
save axp axn asp asn xa.o3p xa.o3n
* Cin at 100 MHz through the 1 kohm, gain to the comparator input at 10 MHz
ac lin 1 100meg 100meg
let cinv = imag((v(asp)-v(axp))/1k/v(axp))/(2*pi*1e8)*1e15
set cin_s = "$&cinv"
ac lin 1 10meg 10meg
let g0 = mag((v(xa.o3p)-v(xa.o3n))/(v(axp)-v(axn)))
set g0_s = "$&g0"
* static hysteresis: Va_p swept -4 mV to +4 mV differential and back (vcm 0.70 V)
save axp axn az vdda
dc Va_p 0.6935 0.7015 20u
let vda = v(axp)-v(axn)
let za = v(az)-v(vdda)/2
let vtu = 1
meas dc vtu find vda when za=0 rise=1
set vtu_s = "$&vtu"
dc Va_p 0.7015 0.6935 -20u
let vda = v(axp)-v(axn)
let za = v(az)-v(vdda)/2
let vtd = 1
meas dc vtd find vda when za=0 fall=1
set vtd_s = "$&vtd"

* transient: every edge is checked before it is printed
save vdda vddd en enq rxp rxn rz cz cyp cyn qz mz lxp lxn lz uxp uxn uz
+ i(viq) i(vim)
tran 4p 36n 0 25p
let fail = 0
let vh = v(vdda)/2
let vdr = v(rxp)-v(rxn)
let vdl = v(lxp)-v(lxn)
let vdu = v(uxp)-v(uxn)
let zr = v(rz)-vh
let zc = v(cz)-vh
let zq = v(qz)-vh
let zl = v(lz)-vh
let zu = v(uz)-vh
let ens = v(enq)-vh
let tx1 = -1
let tz1 = -1
let tx2 = -1
let tz2 = -1
let tx3 = -1
let tz3 = -1
let tl1 = -1
let tlz = -1
let tu1 = -1
let tuz = -1
let tc1 = -1
let te1 = -1
let tq1 = -1
meas tran tx1 when vdr=0 cross=1
meas tran tz1 when zr=0 rise=1
meas tran tx2 when vdr=0 cross=2
meas tran tz2 when zr=0 fall=1
meas tran tx3 when vdr=0 cross=3
meas tran tz3 when zr=0 rise=2
meas tran tl1 when vdl=0 cross=1
meas tran tlz when zl=0 rise=1
meas tran tu1 when vdu=0 cross=1
meas tran tuz when zu=0 rise=1
meas tran tc1 when zc=0 rise=1
meas tran te1 when ens=0 rise=1
meas tran tq1 when zq=0 rise=1
if tx1 < 0 or tz1 < tx1 or tx2 < tz1 or tz2 < tx2 or tx3 < tz2 or tz3 < tx3
  echo "error: ramp detector edge missing"
  let fail = 1
end
if tl1 < 0 or tlz < tl1 or tu1 < 0 or tuz < tu1
  echo "error: common-mode ramp edge missing"
  let fail = 1
end
if tc1 < 0 or $vtu_s > 0.5 or $vtd_s > 0.5
  echo "error: slow-ramp or hysteresis edge missing"
  quit 1
end
* one edge on the noisy slow ramp: the output stays put before and after it
let td = tc1+0.2n
let te = tc1-0.1n
meas tran c_pre max v(cz) from=2n to=$&te
meas tran c_post min v(cz) from=$&td to=36n
meas tran vsup min v(vdda) from=1n to=2n
if c_pre > vsup/2 or c_post < vsup/2
  echo "error: chatter, more than one output edge on the slow ramp"
  let fail = 1
end
if te1 < 0 or tq1 < te1
  echo "error: ready edge missing"
  let fail = 1
end
* the opposite-sign detector must stay low through enable (no glitch)
meas tran mz_max max v(mz) from=1n to=9n
meas tran qz_off max v(qz) from=11n to=36n
if mz_max > vsup/4 or qz_off > vsup/10
  echo "error: output glitch at enable or undefined when disabled"
  let fail = 1
end
if fail > 0
  quit 1
end
* supply current, both output states (Xq high, Xm low) and en1 alone, and off
meas tran iq_on avg i(viq) from=5n to=8.5n
meas tran im_on avg i(vim) from=5n to=8.5n
meas tran iq_s1 avg i(viq) from=14n to=23.5n
meas tran iq_off avg i(viq) from=30n to=36n
let delay_ns = (tz1-tx1)*1e9
let delay_fall_ns = (tz2-tx2)*1e9
let delay_slow_ns = (tz3-tx3)*1e9
let delay_cm065_ns = (tlz-tl1)*1e9
let delay_cm075_ns = (tuz-tu1)*1e9
let hyst_mv = ($vtu_s - $vtd_s)*1e3
let offset_mv = ($vtu_s + $vtd_s)/2*1e3
let gain = $g0_s
let vn_uv = $vn_s/gain*1e6
let cin_ff = $cin_s
let hyst_noise = hyst_mv*1e3/vn_uv
let ready_ns = (tq1-te1)*1e9
let i_on_ua = (iq_on+im_on)/2*1e6
let i_s1_ua = iq_s1*1e6
let i_off_ua = iq_off*1e6
* duty at 20 MS/s: en 14 %, en1 alone 35 %, off 51 %
let i_avg_ua = 0.14*i_on_ua+0.35*i_s1_ua+0.51*i_off_ua
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "delay_cm065_ns = $&delay_cm065_ns"
echo "delay_cm075_ns = $&delay_cm075_ns"
echo "hyst_mv = $&hyst_mv"
echo "offset_mv = $&offset_mv"
echo "vn_uv = $&vn_uv"
echo "hyst_noise = $&hyst_noise"
echo "ready_ns = $&ready_ns"
echo "cin_ff = $&cin_ff"
echo "gain = $&gain"
echo "i_on_ua = $&i_on_ua"
echo "i_s1_ua = $&i_s1_ua"
echo "i_off_ua = $&i_off_ua"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end

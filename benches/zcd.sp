* zcd: zero-crossing detector block bench (delay, hysteresis, noise, ready, Cin, current)

* The detector stores its offset while phi2 is low, as the stage has it: enabled with its inputs
* at zero difference (the summing nodes hold their sampled charge from PHI1E falling), phi2 rises
* 2 ns later, and only then do the inputs move.

* supplies; the two current detectors draw through their own ammeters
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* enables through kit buffers: on at 1 ns, phi2 at 3 ns (ramp, chatter, common-mode and
* hysteresis detectors)
Ven_s en_s 0 pwl(0 0 1n 0 1.05n {vddd})
XBen en en_s vddd 0 sg13g2_buf_2
XBen1 en1 en_s vddd 0 sg13g2_buf_2
Vp2_s p2_s 0 pwl(0 0 3n 0 3.05n {vddd})
XBp2 phi2 p2_s vddd 0 sg13g2_buf_2
* sequenced enables (ready and current detectors): en and en1 rise at 2 ns, phi2 at 4 ns,
* en falls at 9 ns (detection), phi2 at 23.9 ns and en1 at 24 ns (end of the phase)
Ven_q enq_s 0 pwl(0 0 2n 0 2.05n {vddd} 9n {vddd} 9.05n 0)
Ven1_q en1q_s 0 pwl(0 0 2n 0 2.05n {vddd} 24n {vddd} 24.05n 0)
Vp2_q p2q_s 0 pwl(0 0 4n 0 4.05n {vddd} 23.9n {vddd} 23.95n 0)
XBenq enq enq_s vddd 0 sg13g2_buf_2
XBen1q en1q en1q_s vddd 0 sg13g2_buf_2
XBp2q phi2q p2q_s vddd 0 sg13g2_buf_2

* input levels: vx common mode, summing-node RC (1 kohm, 1.1 pF a side)
.param vcm=0.70 tau=1.1n
* ramp detector: zero difference until phi2, then differential vx -0.2 V, +0.1 V/ns through zero at 8 ns, hold +0.2 V,
* -0.1 V/ns through zero at 16 ns, hold -0.2 V, then 0.1 V/ns to -50 mV and
* 0.02 V/ns through zero at 26 ns. Each source runs tau*slope ahead of vx.
.param pf={tau*0.05e9} ps={tau*0.01e9}
Vr_p rsp 0 pwl(0 {vcm} 3n {vcm} 3.02n {vcm-0.1} 6n {vcm-0.1} 6.02n {vcm-0.099+pf} 10n {vcm+0.1+pf} 10.02n {vcm+0.1}
+ 14n {vcm+0.1} 14.02n {vcm+0.099-pf} 18n {vcm-0.1-pf} 18.02n {vcm-0.1}
+ 22n {vcm-0.1} 22.02n {vcm-0.099+pf} 23.5n {vcm-0.025+pf} 23.52n {vcm-0.025+ps} 28n {vcm+0.02+ps} 28.02n {vcm+0.02})
Vr_n rsn 0 pwl(0 {vcm} 3n {vcm} 3.02n {vcm+0.1} 6n {vcm+0.1} 6.02n {vcm+0.099-pf} 10n {vcm-0.1-pf} 10.02n {vcm-0.1}
+ 14n {vcm-0.1} 14.02n {vcm-0.099+pf} 18n {vcm+0.1+pf} 18.02n {vcm+0.1}
+ 22n {vcm+0.1} 22.02n {vcm+0.099-pf} 23.5n {vcm+0.025-pf} 23.52n {vcm+0.025-ps} 28n {vcm-0.02-ps} 28.02n {vcm-0.02})
Rr_p rsp rxp 1k
Rr_n rsn rxn 1k
Cr_p rxp 0 1.1p
Cr_n rxn 0 1.1p
Ir_b vdda r_b 10u
XDr_b r_b r_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xr rxp rxn en en1 phi2 rz r_b vdda 0 valset_zcd
XLr rzl rz vddd 0 sg13g2_inv_1
Cwr rz 0 5f

* chatter detector: zero difference until phi2, then a 0.5 mV/ns ramp from -5 mV to +5 mV with
* seeded gaussian noise at the pins (the offset storage samples it too)
* (0.5 mV rms differential from 2 ns, 20 ps samples, about the input noise;
* sample times kept off the other sources breakpoints)
Vc_p csp 0 pwl(0 {vcm} 2.98n {vcm} 3n {vcm-0.0025} 23n {vcm+0.0025})
Vc_n csn 0 pwl(0 {vcm} 2.98n {vcm} 3n {vcm+0.0025} 23n {vcm-0.0025})
Rc_p csp cxp 1k
Rc_n csn cxn 1k
Cc_p cxp 0 1.1p
Cc_n cxn 0 1.1p
Vc_np cxp cyp trrandom(2 49.7p 2.0013n 0.35m 0)
Vc_nn cxn cyn trrandom(2 49.7p 2.0013n 0.35m 0)
Ic_b vdda c_b 10u
XDc_b c_b c_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xc cyp cyn en en1 phi2 cz c_b vdda 0 valset_zcd
XLc czl cz vddd 0 sg13g2_inv_1
Cwc cz 0 5f

* ready and current detectors: zero difference until their phi2, then +-20 mV held, sequenced enables
Vq_p qsp 0 pwl(0 {vcm} 4n {vcm} 4.02n {vcm+0.01})
Vq_n qsn 0 pwl(0 {vcm} 4n {vcm} 4.02n {vcm-0.01})
Rq_p qsp qxp 1k
Rq_n qsn qxn 1k
Cq_p qxp 0 1.1p
Cq_n qxn 0 1.1p
Iq_b vdda q_b 10u
XDq_b q_b q_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Viq vdda q_va 0
Xq qxp qxn enq en1q phi2q qz q_b q_va 0 valset_zcd
XLq qzl qz vddd 0 sg13g2_inv_1
Cwq qz 0 5f
Rm_p qsp mxp 1k
Rm_n qsn mxn 1k
Cm_p mxp 0 1.1p
Cm_n mxn 0 1.1p
Im_b vdda m_b 10u
XDm_b m_b m_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vim vdda m_va 0
Xm mxn mxp enq en1q phi2q mz m_b m_va 0 valset_zcd
XLm mzl mz vddd 0 sg13g2_inv_1
Cwm mz 0 5f

* common-mode range: the fast rising ramp at vx common mode 0.60 V (VCMI) and 0.75 V, zero until phi2
.param cml=0.60 cmh=0.75
Vl_p lsp 0 pwl(0 {cml} 3n {cml} 3.02n {cml-0.1} 6n {cml-0.1} 6.02n {cml-0.099+pf} 10n {cml+0.1+pf} 10.02n {cml+0.1})
Vl_n lsn 0 pwl(0 {cml} 3n {cml} 3.02n {cml+0.1} 6n {cml+0.1} 6.02n {cml+0.099-pf} 10n {cml-0.1-pf} 10.02n {cml-0.1})
Rl_p lsp lxp 1k
Rl_n lsn lxn 1k
Cl_p lxp 0 1.1p
Cl_n lxn 0 1.1p
Il_b vdda l_b 10u
XDl_b l_b l_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xl lxp lxn en en1 phi2 lz l_b vdda 0 valset_zcd
XLl lzl lz vddd 0 sg13g2_inv_1
Cwl lz 0 5f
Vu_p usp 0 pwl(0 {cmh} 3n {cmh} 3.02n {cmh-0.1} 6n {cmh-0.1} 6.02n {cmh-0.099+pf} 10n {cmh+0.1+pf} 10.02n {cmh+0.1})
Vu_n usn 0 pwl(0 {cmh} 3n {cmh} 3.02n {cmh+0.1} 6n {cmh+0.1} 6.02n {cmh+0.099-pf} 10n {cmh-0.1-pf} 10.02n {cmh-0.1})
Ru_p usp uxp 1k
Ru_n usn uxn 1k
Cu_p uxp 0 1.1p
Cu_n uxn 0 1.1p
Iu_b vdda u_b 10u
XDu_b u_b u_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xu uxp uxn en en1 phi2 uz u_b vdda 0 valset_zcd
XLu uzl uz vddd 0 sg13g2_inv_1
Cwu uz 0 5f

* small-signal detector: Cin through 1 kohm, gain and noise at +5 mV (source resistors
* noiseless: the figure is the detector's own noise). The storage caps hold no charge at DC,
* so four 1 Gohm noiseless resistors close the storage switches' paths for the bias only (a
* 3 kHz pole with the caps): the operating point is the stored state, the analyses at 1 MHz
* and above see the caps. The noise that the storage samples is not in this figure.
Va_p asp 0 dc {vcm+0.0025} ac 0.5
Va_n asn 0 dc {vcm-0.0025} ac 0.5 180
Ra_p asp axp 1k noisy=0
Ra_n asn axn 1k noisy=0
Ia_b vdda a_b 10u
XDa_b a_b a_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
XBa ena vddd vddd 0 sg13g2_buf_2
Xa axp axn ena ena ena az a_b vdda 0 valset_zcd
Rza2a xa.g2a xa.m1 1G noisy=0
Rza2b xa.g2b xa.m1 1G noisy=0
Rza3a xa.g3a xa.o3n 1G noisy=0
Rza3b xa.g3b xa.o3p 1G noisy=0
XLa azl az vddd 0 sg13g2_inv_1
Cwa az 0 5f

* static hysteresis: two detectors on slow triangles after their storage, 0.4 and 0.2 mV/ns,
* from -4 mV to +4 mV and back, through 100 ohm a side; each trip point moves outward by the
* slope times the delay, so the static hysteresis and offset are extrapolated to zero slope
* (2 x the slower's less the faster's)
Vh1_p h1sp 0 pwl(0 {vcm} 3.5n {vcm} 3.6n {vcm-0.002} 4n {vcm-0.002} 24n {vcm+0.002} 44n {vcm-0.002})
Vh1_n h1sn 0 pwl(0 {vcm} 3.5n {vcm} 3.6n {vcm+0.002} 4n {vcm+0.002} 24n {vcm-0.002} 44n {vcm+0.002})
Rh1_p h1sp h1xp 100
Rh1_n h1sn h1xn 100
Ih1_b vdda h1_b 10u
XDh1_b h1_b h1_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xh1 h1xp h1xn en en1 phi2 h1z h1_b vdda 0 valset_zcd
XLh1 h1zl h1z vddd 0 sg13g2_inv_1
Cwh1 h1z 0 5f
Vh2_p h2sp 0 pwl(0 {vcm} 3.5n {vcm} 3.6n {vcm-0.002} 4n {vcm-0.002} 44n {vcm+0.002} 84n {vcm-0.002})
Vh2_n h2sn 0 pwl(0 {vcm} 3.5n {vcm} 3.6n {vcm+0.002} 4n {vcm+0.002} 44n {vcm-0.002} 84n {vcm+0.002})
Rh2_p h2sp h2xp 100
Rh2_n h2sn h2xn 100
Ih2_b vdda h2_b 10u
XDh2_b h2_b h2_b 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xh2 h2xp h2xn en en1 phi2 h2z h2_b vdda 0 valset_zcd
XLh2 h2zl h2z vddd 0 sg13g2_inv_1
Cwh2 h2z 0 5f

.ic v(rxp)={vcm} v(rxn)={vcm}
+ v(cxp)={vcm} v(cxn)={vcm} v(qxp)={vcm} v(qxn)={vcm}
+ v(mxp)={vcm} v(mxn)={vcm} v(lxp)={cml} v(lxn)={cml}
+ v(uxp)={cmh} v(uxn)={cmh}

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

* transient: every edge is checked before it is printed; edges are counted from 4 ns, after
* phi2 (until then the output shows the storage's state)
save vdda vddd en enq phi2 phi2q rxp rxn rz cz cyp cyn qz mz lxp lxn lz uxp uxn uz
+ h1xp h1xn h1z h2xp h2xn h2z i(viq) i(vim)
tran 4p 86n 0 25p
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
meas tran tx1 when vdr=0 cross=1 td=4n
meas tran tz1 when zr=0 rise=1 td=4n
meas tran tx2 when vdr=0 cross=2 td=4n
meas tran tz2 when zr=0 fall=1 td=4n
meas tran tx3 when vdr=0 cross=3 td=4n
meas tran tz3 when zr=0 rise=2 td=4n
meas tran tl1 when vdl=0 cross=1 td=4n
meas tran tlz when zl=0 rise=1 td=4n
meas tran tu1 when vdu=0 cross=1 td=4n
meas tran tuz when zu=0 rise=1 td=4n
meas tran tc1 when zc=0 rise=1 td=4n
meas tran te1 when ens=0 rise=1
* hysteresis triangles: first edge each way after the ramp starts (4 ns)
let vdh1 = v(h1xp)-v(h1xn)
let vdh2 = v(h2xp)-v(h2xn)
let zh1 = v(h1z)-vh
let zh2 = v(h2z)-vh
let th1u = -1
let th1d = -1
let th2u = -1
let th2d = -1
meas tran th1u when zh1=0 rise=1 td=4n
meas tran th1d when zh1=0 fall=1 td=24n
meas tran th2u when zh2=0 rise=1 td=4n
meas tran th2d when zh2=0 fall=1 td=44n
let ph2 = v(phi2q)-vh
let tp2q = -1
meas tran tp2q when ph2=0 rise=1
if tx1 < 0 or tz1 < tx1 or tx2 < tz1 or tz2 < tx2 or tx3 < tz2 or tz3 < tx3
  echo "error: ramp detector edge missing"
  let fail = 1
end
if tl1 < 0 or tlz < tl1 or tu1 < 0 or tuz < tu1
  echo "error: common-mode ramp edge missing"
  let fail = 1
end
if tc1 < 0 or th1u < 4n or th1u > 24n or th1d < 24n or th1d > 44n or th2u < 4n or th2u > 44n or th2d < 44n or th2d > 84n
  echo "error: slow-ramp or hysteresis edge missing"
  quit 1
end
meas tran v1u find vdh1 at=th1u
meas tran v1d find vdh1 at=th1d
meas tran v2u find vdh2 at=th2u
meas tran v2d find vdh2 at=th2d
let vtu_x = 2*v2u-v1u
let vtd_x = 2*v2d-v1d
set vtu_s = "$&vtu_x"
set vtd_s = "$&vtd_x"
* one edge on the noisy slow ramp: the output stays put before and after it
let td = tc1+0.2n
let te = tc1-0.1n
* (from 4 ns: until phi2 at 3 ns the output shows the storage's state, which the sequencer ignores)
meas tran c_pre max v(cz) from=4n to=$&te
meas tran c_post min v(cz) from=$&td to=36n
meas tran vsup min v(vdda) from=1n to=2n
if c_pre > vsup/2 or c_post < vsup/2
  echo "error: chatter, more than one output edge on the slow ramp"
  let fail = 1
end
* ready: the two sequenced detectors store alike and see +20 mV and -20 mV from phi2, so
* whichever state the storage left, one of them starts on the wrong side; ready is the last
* instant before 8.5 ns at which either is on the wrong side
let win = (time gt tp2q) * (time lt 8.5e-9)
let nrdy = win * ((v(qz) lt vh) + (v(mz) gt vh))
let trdy = vecmax(time * (nrdy gt 0))
if tp2q < 0 or trdy <= tp2q or trdy > 8.4e-9
  echo "error: ready edge missing"
  let fail = 1
end
* 0.6 ns after phi2 the opposite-sign detector must be low and the other high, and stay so (no glitch); before
* phi2 the sequencer arms on nothing
let tmz = tp2q+0.6n
meas tran mz_max max v(mz) from=$&tmz to=9n
meas tran qz_min min v(qz) from=$&tmz to=9n
meas tran qz_off max v(qz) from=11n to=36n
if mz_max > vsup/4 or qz_min < vsup*3/4 or qz_off > vsup/10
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
let delay_cm060_ns = (tlz-tl1)*1e9
let delay_cm075_ns = (tuz-tu1)*1e9
let hyst_mv = ($vtu_s - $vtd_s)*1e3
let offset_mv = ($vtu_s + $vtd_s)/2*1e3
let gain = $g0_s
let vn_uv = $vn_s/gain*1e6
let cin_ff = $cin_s
let hyst_noise = hyst_mv*1e3/vn_uv
* ready: from phi2 rising (2 ns after enable) to the output edge, the inputs moving to
* +-20 mV at phi2 through the summing node's RC
let ready_ns = (trdy-tp2q)*1e9
let i_on_ua = (iq_on+im_on)/2*1e6
let i_s1_ua = iq_s1*1e6
let i_off_ua = iq_off*1e6
* duty at 20 MS/s: en 14 %, en1 alone 35 %, off 51 %
let i_avg_ua = 0.14*i_on_ua+0.35*i_s1_ua+0.51*i_off_ua
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_slow_ns = $&delay_slow_ns"
echo "delay_cm060_ns = $&delay_cm060_ns"
echo "delay_cm075_ns = $&delay_cm075_ns"
echo "hyst_mv = $&hyst_mv"
let hyst_r04_mv = (v1u-v1d)*1e3
let hyst_r02_mv = (v2u-v2d)*1e3
echo "hyst_r04_mv = $&hyst_r04_mv"
echo "hyst_r02_mv = $&hyst_r02_mv"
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

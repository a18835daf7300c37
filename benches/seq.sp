* seq: phase sequencer at transistor level, one crossing and one timeout
.include $ROOT/build/valset_seq.spice

* supplies: sequencer alone on Vddd
* supplies ramp from zero over the first 0.4 ns, before any input moves, so the operating point is
* a trivial one (at ss_cold the full-supply operating point failed once the detector stored its
* offset, and ngspice's transient fallback failed too)
Vddd vddd 0 PWL(0 0 0.4n {vddd})
Vdrv vdrv 0 PWL(0 0 0.4n {vddd})
Vdda vdda 0 PWL(0 0 0.4n {vdd})
Vmid mid 0 {vddd/2}

* Conversions are 31.25 ns apart (ten clk320 periods), with a short phi1, so that the
* clock stays locked to phi2: clk320 rises 1.5625 ns after phi2 and every 3.125 ns.
* Phase edges as in the stage: phi1e falls 2 ns and phi1 1.5 ns before phi2 rises,
* phi1 rises 1.1 ns after phi2 falls.
* conversion 1: phi2 at 8 ns, dir = 1, wrong wake-up side at phi2, crossing at 13 ns
* conversion 2: phi2 at 39.25 ns, dir = 0, no crossing: timeout on the 4th edge
Vphi1 s_phi1 0 PWL(0 0 0.475n 0 0.525n {vddd} 6.475n {vddd} 6.525n 0
+ 31.475n 0 31.525n {vddd} 37.725n {vddd} 37.775n 0)
Vphi1e s_phi1e 0 PWL(0 0 0.475n 0 0.525n {vddd} 5.975n {vddd} 6.025n 0
+ 31.475n 0 31.525n {vddd} 37.225n {vddd} 37.275n 0)
Vphi2 s_phi2 0 PWL(0 0 7.975n 0 8.025n {vddd} 30.375n {vddd} 30.425n 0
+ 39.225n 0 39.275n {vddd} 61.625n {vddd} 61.675n 0)
Vclk s_clk 0 PULSE(0 {vddd} 0.2875n 50p 50p 1.5125n 3.125n)
Vrst s_rst 0 PWL(0 0 1.975n 0 2.025n {vddd})
Vdir s_dir 0 PWL(0 {vddd} 32.975n {vddd} 33.025n 0)
Vlo s_lo 0 0

* input buffers, kit cells from the bench supply
Xb1 phi1 s_phi1 vdrv 0 sg13g2_buf_2
Xb2 phi1e s_phi1e vdrv 0 sg13g2_buf_2
Xb3 phi2 s_phi2 vdrv 0 sg13g2_buf_2
Xb4 clk320 s_clk vdrv 0 sg13g2_buf_2
Xb5 rst_n s_rst vdrv 0 sg13g2_buf_2
Xb7 dir s_dir vdrv 0 sg13g2_buf_2
Xb8 dcnt2 s_lo vdrv 0 sg13g2_buf_2
Xb9 dcnt1 s_lo vdrv 0 sg13g2_buf_2
Xb10 dcnt0 s_lo vdrv 0 sg13g2_buf_2
Xb11 holdc s_lo vdrv 0 sg13g2_buf_2

* The detector is the stage's own, on a summing-node ramp, so the sequencer's enable
* turns it off after the crossing exactly as in the stage.
* The detector stores its offset until its own phi2d, which rises 1 ns before the sequencer's
* phi2 (the stage's 2 ns of storage less 1 ns), so that vx can put it on the wrong side at
* phi2 as a wake-up state would: zero difference until 7 ns, +20 mV (wrong side) until 8.5 ns,
* -50 mV by 9.5 ns, then 0.1 V/ns through zero at 13 ns to +100 mV; zero while conversion 2
* stores, +50 mV from its phi2d (starting side, no crossing).
* Each source runs tau times the slope ahead of vx.
.param vxc=0.60 tau=1.1n pf={tau*0.05e9}
Vx_p sxp 0 PWL(0 {vxc} 7.0n {vxc} 7.05n {vxc+0.01} 8.5n {vxc+0.01} 9.5n {vxc-0.025} 12.5n {vxc-0.025}
+ 12.52n {vxc-0.025+pf} 14.0n {vxc+0.05+pf} 14.02n {vxc+0.05} 32n {vxc+0.05} 33n {vxc} 38.25n {vxc} 38.3n {vxc+0.025})
Vx_n sxn 0 PWL(0 {vxc} 7.0n {vxc} 7.05n {vxc-0.01} 8.5n {vxc-0.01} 9.5n {vxc+0.025} 12.5n {vxc+0.025}
+ 12.52n {vxc+0.025-pf} 14.0n {vxc-0.05-pf} 14.02n {vxc-0.05} 32n {vxc-0.05} 33n {vxc} 38.25n {vxc} 38.3n {vxc-0.025})
Vphi2d s_phi2d 0 PWL(0 0 6.975n 0 7.025n {vddd} 30.375n {vddd} 30.425n 0
+ 38.225n 0 38.275n {vddd} 61.625n {vddd} 61.675n 0)
Xb12 phi2d s_phi2d vdrv 0 sg13g2_buf_2
Rx_p sxp vxp 1k
Rx_n sxn vxn 1k
Cx_p vxp 0 1.1p
Cx_n vxn 0 1.1p
Ibz vdda vbz 10u
XDbz vbz vbz 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xzcd vxp vxn en_zcd en1 phi2d zcd vbz vdda 0 valset_zcd
Cw_zcd zcd 0 5f ; est. wire

* device under test, DCNT = 0, HOLDC = 0
Xseq phi1 phi1e phi2 clk320 rst_n zcd dir dcnt2 dcnt1 dcnt0 holdc ls comp en_zcd en1 vddd 0 valset_seq

* output loads: one local driver each
Xl1 l_ls ls vdrv 0 sg13g2_buf_4
Xl2 l_comp comp vdrv 0 sg13g2_buf_4
Cw_ls ls 0 5f ; est. wire
Cw_comp comp 0 5f ; est. wire
Cw_enz en_zcd 0 5f ; est. wire
Cw_en1 en1 0 5f ; est. wire

.save v(mid) v(zcd) v(phi1) v(phi2) v(clk320) v(ls) v(comp) v(en_zcd) v(en1) i(Vddd)
+ v(xseq.fire) v(xseq.ls_zcd)

.control
tran 10p 56n 0 100p
meas tran vh find v(mid) at=1n
let th = vh
let lo = 0.2*vh
let hi = 1.8*vh
let bad = 0
let faults = 0

* conversion 1: crossing
let t_zcd = -1
let t_ls1 = -1
let t_comp1 = -1
let t_enz = -1
let t_cf = -1
let t_p2 = -1
let t_p1 = -1
let t_lsc = -1
let t_fr = -1
let t_ff = -1
let t_lz = -1
meas tran t_p2 when v(phi2)=$&th rise=1 from=5n
meas tran t_zcd when v(zcd)=$&th rise=1 from=11n
meas tran t_ls1 when v(ls)=$&th rise=1 from=5n
meas tran t_comp1 when v(comp)=$&th rise=1 from=9n
meas tran t_enz when v(en_zcd)=$&th fall=1 from=9n
meas tran t_cf when v(comp)=$&th fall=1 from=5n
meas tran t_p1 when v(phi1)=$&th rise=1 from=25n
meas tran t_lsc when v(ls)=$&th fall=1 from=25n
meas tran t_fr when v(xseq.fire)=$&th rise=1 from=11n
meas tran t_ff when v(xseq.fire)=$&th fall=1 from=11n
meas tran t_lz when v(xseq.ls_zcd)=$&th rise=1 from=11n
if t_p2 < 0 | t_zcd < 0 | t_ls1 < 0 | t_comp1 < 0 | t_enz < 0 | t_cf < 0 | t_p1 < 0 | t_lsc < 0
  echo "ERROR: an edge of conversion 1 was not found"
  let bad = 1
end
if t_fr < 0 | t_ff < t_fr | t_lz < t_fr
  echo "ERROR: fire or crossing-latch edge not found"
  let bad = 1
end

* levels: wrong side ignored, LS held from its edge through the gap, cleared in phi1
let t_lsh = t_ls1 + 0.2e-9
meas tran zcd_wrong max v(zcd) from=8.2n to=8.6n
meas tran ls_pre max v(ls) from=7.0n to=12.5n
meas tran comp_d max v(comp) from=9.0n to=12.5n
meas tran enz_pre min v(en_zcd) from=8.0n to=12.5n
meas tran en1_p2 min v(en1) from=8.0n to=30.2n
meas tran ls_held min v(ls) from=$&t_lsh to=31.4n
meas tran en1_gap max v(en1) from=31.1n to=31.4n
meas tran ls_p1 max v(ls) from=33.0n to=50.0n
meas tran comp_p1 min v(comp) from=15n to=39.2n
meas tran enz_p1 max v(en_zcd) from=32.5n to=37.2n
meas tran enz_p1e min v(en_zcd) from=39.2n to=40.0n
if zcd_wrong < hi
  echo "FAULT: detector not on the wrong side at phi2"
  let faults = faults + 1
end
if ls_pre > lo
  echo "FAULT: LS set before the crossing"
  let faults = faults + 1
end
if comp_d > lo
  echo "FAULT: COMP high before D"
  let faults = faults + 1
end
if enz_pre < hi
  echo "FAULT: EN_ZCD low before LS"
  let faults = faults + 1
end
if en1_p2 < hi
  echo "FAULT: EN1 low before phi2 fell"
  let faults = faults + 1
end
if ls_held < hi
  echo "FAULT: LS not held from its edge through the gap"
  let faults = faults + 1
end
if en1_gap > lo
  echo "FAULT: EN1 high in the gap"
  let faults = faults + 1
end
if ls_p1 > lo
  echo "FAULT: LS not cleared in phi1"
  let faults = faults + 1
end
if comp_p1 < hi
  echo "FAULT: COMP low outside D"
  let faults = faults + 1
end
if enz_p1 > lo
  echo "FAULT: EN_ZCD high in phi1e"
  let faults = faults + 1
end
if enz_p1e < hi
  echo "FAULT: EN_ZCD low after phi1e fell"
  let faults = faults + 1
end

* conversion 2: timeout at the 4th clk320 edge
let t_ls2 = -1
let t_comp2 = -1
let t_ck4 = -1
meas tran t_ck4 when v(clk320)=$&th rise=4 from=39.3n
meas tran t_ls2 when v(ls)=$&th rise=1 from=39.3n
meas tran t_comp2 when v(comp)=$&th rise=1 from=39.8n
if t_ck4 < 0 | t_ls2 < 0 | t_comp2 < 0
  echo "ERROR: an edge of conversion 2 was not found"
  let bad = 1
end
meas tran ls_tmo max v(ls) from=39.8n to=49.9n

* supply: conversion 1 (31.25 ns), plus phi1 current for the 18.75 ns it lacks of 50 ns
meas tran q_conv integ i(Vddd) from=8n to=39.25n
meas tran i_p1 avg i(Vddd) from=32.5n to=37.0n

if bad > 0
  quit 1
end

if ls_tmo > lo
  echo "FAULT: LS before the timeout"
  let faults = faults + 1
end
let tmo_err = t_ls2 - t_ck4
if tmo_err < 0 | tmo_err > 1.5e-9
  echo "FAULT: timeout LS not at the 4th edge"
  let faults = faults + 1
end

* crossing hold: the fire pulse must outlast the latch's set time
let fire_pulse = (t_ff - t_fr)*1e9
let latch_need = (t_lz - t_fr)*1e9
let fire_margin = fire_pulse - latch_need
if fire_margin <= 0
  echo "FAULT: fire pulse ends before the crossing latch has LS"
  let faults = faults + 1
end

let ls_delay = (t_ls1 - t_zcd)*1e9
let d_delay = (t_comp1 - t_ls1)*1e9
let enz_delay = (t_enz - t_zcd)*1e9
let comp_fall = (t_cf - t_p2)*1e9
let tmo_delay = (t_ls2 - t_ck4)*1e9
let ls_clear = (t_lsc - t_p1)*1e9
let d_delay_tmo = (t_comp2 - t_ls2)*1e9
let supply = -(q_conv + i_p1*18.75e-9)/50e-9*1e6
echo "ls_delay_ns = $&ls_delay"
echo "d_delay_ns = $&d_delay"
echo "fire_pulse_ns = $&fire_pulse"
echo "latch_need_ns = $&latch_need"
echo "fire_margin_ns = $&fire_margin"
echo "enz_delay_ns = $&enz_delay"
echo "comp_fall_ns = $&comp_fall"
echo "tmo_delay_ns = $&tmo_delay"
echo "ls_clear_ns = $&ls_clear"
echo "d_delay_tmo_ns = $&d_delay_tmo"
echo "supply_ua = $&supply"
echo "faults = $&faults"
if faults > 0
  quit 1
end
.endc
.end

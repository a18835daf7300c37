* seq: phase sequencer at transistor level, one crossing and one timeout
.include $ROOT/build/valset_seq.spice

* supplies: sequencer alone on Vddd
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vmid mid 0 {vddd/2}

* conversion 1: phi2 at 30 ns, dir = 1, wrong wake-up edge, crossing at 35 ns
* conversion 2: phi2 at 80 ns, dir = 0, no crossing: timeout
Vphi1 s_phi1 0 PULSE(0 {vddd} 3.475n 50p 50p 24.95n 50n)
Vphi1e s_phi1e 0 PULSE(0 {vddd} 3.475n 50p 50p 24.45n 50n)
Vphi2 s_phi2 0 PULSE(0 {vddd} 29.975n 50p 50p 22.35n 50n)
Vclk s_clk 0 PULSE(0 {vddd} 0.2875n 50p 50p 1.5125n 3.125n)
Vrst s_rst 0 PWL(0 0 9.975n 0 10.025n {vddd})
Vdir s_dir 0 PWL(0 {vddd} 59.975n {vddd} 60.025n 0)
Vzcd s_zcd 0 PWL(0 0 28.975n 0 29.025n {vddd} 30.975n {vddd} 31.025n 0 34.975n 0 35.025n {vddd})
Vlo s_lo 0 0

* input buffers, kit cells from the bench supply
Xb1 phi1 s_phi1 vdrv 0 sg13g2_buf_2
Xb2 phi1e s_phi1e vdrv 0 sg13g2_buf_2
Xb3 phi2 s_phi2 vdrv 0 sg13g2_buf_2
Xb4 clk320 s_clk vdrv 0 sg13g2_buf_2
Xb5 rst_n s_rst vdrv 0 sg13g2_buf_2
Xb6 zcd s_zcd vdrv 0 sg13g2_buf_2
Xb7 dir s_dir vdrv 0 sg13g2_buf_2
Xb8 dcnt2 s_lo vdrv 0 sg13g2_buf_2
Xb9 dcnt1 s_lo vdrv 0 sg13g2_buf_2
Xb10 dcnt0 s_lo vdrv 0 sg13g2_buf_2
Xb11 holdc s_lo vdrv 0 sg13g2_buf_2

* device under test, DCNT = 0, HOLDC = 0
Xseq phi1 phi1e phi2 clk320 rst_n zcd dir dcnt2 dcnt1 dcnt0 holdc ls comp en_zcd en1 vddd 0 valset_seq

* output loads: one local driver each
Xl1 l_ls ls vdrv 0 sg13g2_buf_4
Xl2 l_comp comp vdrv 0 sg13g2_buf_4
Xl3 l_enz en_zcd vdrv 0 sg13g2_buf_4
Xl4 l_en1 en1 vdrv 0 sg13g2_buf_4
Cw_ls ls 0 5f ; est. wire
Cw_comp comp 0 5f ; est. wire
Cw_enz en_zcd 0 5f ; est. wire
Cw_en1 en1 0 5f ; est. wire

.save v(mid) v(zcd) v(phi1) v(phi2) v(clk320) v(ls) v(comp) v(en_zcd) v(en1) i(Vddd)

.control
tran 10p 106n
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
meas tran t_p2 when v(phi2)=$&th rise=1 from=25n
meas tran t_zcd when v(zcd)=$&th rise=1 from=33n
meas tran t_ls1 when v(ls)=$&th rise=1 from=20n
meas tran t_comp1 when v(comp)=$&th rise=1 from=31n
meas tran t_enz when v(en_zcd)=$&th fall=1 from=31n
meas tran t_cf when v(comp)=$&th fall=1 from=25n
meas tran t_p1 when v(phi1)=$&th rise=1 from=50n
meas tran t_lsc when v(ls)=$&th fall=1 from=50n
if t_p2 < 0 | t_zcd < 0 | t_ls1 < 0 | t_comp1 < 0 | t_enz < 0 | t_cf < 0 | t_p1 < 0 | t_lsc < 0
  echo "ERROR: an edge of conversion 1 was not found"
  let bad = 1
end

* levels: wrong wake-up edge ignored, LS held in the gap, cleared in phi1
meas tran ls_pre max v(ls) from=28.2n to=34.9n
meas tran comp_d max v(comp) from=31.0n to=34.9n
meas tran enz_pre min v(en_zcd) from=29.0n to=34.9n
meas tran en1_p2 min v(en1) from=29.0n to=52.2n
meas tran ls_gap min v(ls) from=36.0n to=53.4n
meas tran en1_gap max v(en1) from=52.8n to=53.4n
meas tran ls_p1 max v(ls) from=55.0n to=78.4n
meas tran comp_p1 min v(comp) from=37n to=79.9n
meas tran enz_p1 max v(en_zcd) from=54.0n to=77.9n
meas tran enz_p1e min v(en_zcd) from=78.6n to=80.5n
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
if ls_gap < hi
  echo "FAULT: LS not held through the gap"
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
meas tran t_ck4 when v(clk320)=$&th rise=4 from=80.05n
meas tran t_ls2 when v(ls)=$&th rise=1 from=80n
meas tran t_comp2 when v(comp)=$&th rise=1 from=80.5n
if t_ck4 < 0 | t_ls2 < 0 | t_comp2 < 0
  echo "ERROR: an edge of conversion 2 was not found"
  let bad = 1
end
meas tran ls_tmo max v(ls) from=80.5n to=90.8n

* supply: one whole conversion, phi2 to phi2
meas tran i_avg avg i(Vddd) from=30n to=80n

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

let ls_delay = (t_ls1 - t_zcd)*1e9
let d_delay = (t_comp1 - t_ls1)*1e9
let enz_delay = (t_enz - t_zcd)*1e9
let comp_fall = (t_cf - t_p2)*1e9
let tmo_delay = (t_ls2 - t_ck4)*1e9
let ls_clear = (t_lsc - t_p1)*1e9
let d_delay_tmo = (t_comp2 - t_ls2)*1e9
let supply = -i_avg*1e6
echo "ls_delay_ns = $&ls_delay"
echo "d_delay_ns = $&d_delay"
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

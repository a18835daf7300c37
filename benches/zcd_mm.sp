* zcd_mm: zero-crossing detector under mismatch (input-referred offset and 5 mV overdrive delay)

* One detector, timed as in the stage: en and en1 rise 2 ns before phi2, with the inputs at zero
* difference (the stage's summing nodes hold their sampled charge from PHI1E falling), and the
* offset is stored until phi2 rises. Four such conversions of 35 ns, each stored afresh:
*   0: inputs to -15 mV, then up at 1.25 mV/ns to +15 mV: the upward trip point
*   1: inputs to +15 mV, then down to -15 mV: the downward trip point
*   2: inputs at -50 mV, then a 50 ps step to +5 mV: delay at 5 mV overdrive, rising
*   3: inputs at +50 mV, then a step to -5 mV: delay at 5 mV overdrive, falling
* offset_mv is the trip points' midpoint; the ramp's slope times the delay moves each trip point
* by about 0.5 mV outward, and leaves the midpoint. Each delay runs from the pins' zero crossing
* to the output's mid-supply edge, and every edge is found before it is printed.

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* enables and phi2 through kit buffers as the sequencer and the frame drive them
.param tc=35n
Ven_s en_s 0 PULSE(0 {vddd} 1n 50p 50p 29.95n {tc})
Ven1_s en1_s 0 PULSE(0 {vddd} 1n 50p 50p 31.15n {tc})
Vp2_s p2_s 0 PULSE(0 {vddd} 3n 50p 50p 28.95n {tc})
XBen en en_s vddd 0 sg13g2_buf_4
XBen1 en1 en1_s vddd 0 sg13g2_buf_2
XBp2 phi2 p2_s vddd 0 sg13g2_buf_2
Cw_en en 0 5f ; est. wire
Cw_en1 en1 0 5f ; est. wire
Cw_p2 phi2 0 5f ; est. wire

* inputs: common mode at VCMI, difference vd split a half to each side, 100 ohm a side
.param vcm=0.60
Vd_s vd 0 PWL(0 0 3.5n 0 3.6n -0.015 5n -0.015 29n 0.015 33.5n 0.015 33.6n 0
+ 38.5n 0 38.6n 0.015 40n 0.015 64n -0.015 68.5n -0.015 68.6n 0
+ 73.5n 0 73.6n -0.05 78n -0.05 78.05n 0.005 103.5n 0.005 103.6n 0
+ 108.5n 0 108.6n 0.05 113n 0.05 113.05n -0.005 138.5n -0.005 138.6n 0)
Bs_p sxp 0 V={vcm}+v(vd)/2
Bs_n sxn 0 V={vcm}-v(vd)/2
Rs_p sxp vxp 100
Rs_n sxn vxn 100
Cw_xp vxp 0 10f ; est. wire
Cw_xn vxn 0 10f ; est. wire

* bias: the 10 uA diode the bias block gives the detector
Ib vdda bz 10u
XDb bz bz 0 0 sg13_lv_nmos w=2u l=1u ng=1
Xz vxp vxn en en1 phi2 zcd bz vdda 0 valset_zcd
XLz zl zcd vddd 0 sg13g2_inv_1
Cw_z zcd 0 5f ; est. wire

.save vxp vxn zcd vdda

.control
set noaskquit
tran 5p 140n 0 10p
let vin = v(vxp)-v(vxn)
let zh = v(zcd)-v(vdda)/2
let tup = -1
let tdn = -1
let tx2 = -1
let tz2 = -1
let tx3 = -1
let tz3 = -1
* the ramps' trip points: the first output edge each way after the ramp starts
meas tran tup when zh=0 rise=1 td=5n
meas tran tdn when zh=0 fall=1 td=40n
meas tran tx2 when vin=0 rise=1 td=77.9n
meas tran tz2 when zh=0 rise=1 td=77.9n
meas tran tx3 when vin=0 fall=1 td=112.9n
meas tran tz3 when zh=0 fall=1 td=112.9n
let fail = 0
if tup < 5n or tup > 29n or tdn < 40n or tdn > 64n
  echo "error: a ramp's trip point is missing (offset beyond +-15 mV, or no edge)"
  let fail = 1
end
if tx2 < 77.9n or tz2 < tx2 or tz2 > 101n or tx3 < 112.9n or tz3 < tx3 or tz3 > 136n
  echo "error: an overdrive edge is missing"
  let fail = 1
end
if fail > 0
  quit 1
end
* the output must hold its state before the step (no edge on the -50 mV and +50 mV holds)
meas tran z2pre max v(zcd) from=76n to=78n
meas tran z3pre min v(zcd) from=111n to=113n
meas tran vsup min v(vdda) from=0 to=140n
if z2pre > vsup/2 or z3pre < vsup/2
  echo "error: output on the wrong side before an overdrive step"
  quit 1
end
meas tran vtu find vin at=tup
meas tran vtd find vin at=tdn
let offset_mv = (vtu+vtd)/2*1e3
let trip_up_mv = vtu*1e3
let trip_dn_mv = vtd*1e3
let delay_od5_rise_ns = (tz2-tx2)*1e9
let delay_od5_fall_ns = (tz3-tx3)*1e9
let delay_od5_ns = delay_od5_rise_ns
if delay_od5_fall_ns > delay_od5_ns
  let delay_od5_ns = delay_od5_fall_ns
end
echo "offset_mv = $&offset_mv"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_dn_mv = $&trip_dn_mv"
echo "delay_od5_rise_ns = $&delay_od5_rise_ns"
echo "delay_od5_fall_ns = $&delay_od5_fall_ns"
echo "delay_od5_ns = $&delay_od5_ns"
.endc
.end

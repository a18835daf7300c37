* valset_subadc bench: thresholds, codes, decision time, current
* Run 1: both ends of the range, then a staircase across each threshold (20, 8, 3,
* 1.5, 1 and 0.5 mV either side, each step after one on the other side): thresholds, codes
* (inputs 5 mV or more from a threshold), current, kickback.
* Run 2: 1 mV below, above and below each measured threshold: decision time
* (phi1e falling to the last crossing of dp, dn or dir) and codes.
* Conversion k: phi1e falls (strobe) at 48 ns + k 50 ns, phi2 rises 2 ns
* later; Vin steps during phi2, one value a conversion.
* Latch outputs start low; phi1e high at t = 0 precharges the comparators.

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vdrv vdrv 0 {vddd}
Vrp vrp 0 0.8
Vrn vrn 0 0.4
Rrp vrp vrefp 25
Rrn vrn vrefn 25

* phases through kit buffers
* phi1e high from the start (defined state), low 48 to 73.5 ns each period
Vp1e p1es 0 pulse({vddd} 0 48n 100p 100p 25.4n 50n)
Vp2 p2s 0 pulse(0 {vddd} 50n 100p 100p 22.3n 50n)
Xb1 phi1e p1es vdrv 0 sg13g2_buf_2
Xb2 phi2 p2s vdrv 0 sg13g2_buf_2

* input: 100 ohm a side, MDAC sampling caps 1 pF a side
Vsp vsp 0 pwl(
+ 0n 0.75 60n 0.75 61n 0.8 110n 0.8 111n 0.4 160n 0.4
+ 161n 0.69 210n 0.69 211n 0.71 260n 0.71 261n 0.696 310n 0.696
+ 311n 0.704 360n 0.704 361n 0.6985 410n 0.6985 411n 0.7015 460n 0.7015
+ 461n 0.69925 510n 0.69925 511n 0.70075 560n 0.70075 561n 0.6995 610n 0.6995
+ 611n 0.7005 660n 0.7005 661n 0.69975 710n 0.69975 711n 0.70025 760n 0.70025
+ 761n 0.64 810n 0.64 811n 0.66 860n 0.66 861n 0.646 910n 0.646
+ 911n 0.654 960n 0.654 961n 0.6485 1010n 0.6485 1011n 0.6515 1060n 0.6515
+ 1061n 0.64925 1110n 0.64925 1111n 0.65075 1160n 0.65075 1161n 0.6495 1210n 0.6495
+ 1211n 0.6505 1260n 0.6505 1261n 0.64975 1310n 0.64975 1311n 0.65025 1360n 0.65025
+ 1361n 0.59 1410n 0.59 1411n 0.61 1460n 0.61 1461n 0.596 1510n 0.596
+ 1511n 0.604 1560n 0.604 1561n 0.5985 1610n 0.5985 1611n 0.6015 1660n 0.6015
+ 1661n 0.59925 1710n 0.59925 1711n 0.60075 1760n 0.60075 1761n 0.5995 1810n 0.5995
+ 1811n 0.6005 1860n 0.6005 1861n 0.59975 1910n 0.59975 1911n 0.60025 1960n 0.60025
+ 1961n 0.54 2010n 0.54 2011n 0.56 2060n 0.56 2061n 0.546 2110n 0.546
+ 2111n 0.554 2160n 0.554 2161n 0.5485 2210n 0.5485 2211n 0.5515 2260n 0.5515
+ 2261n 0.54925 2310n 0.54925 2311n 0.55075 2360n 0.55075 2361n 0.5495 2410n 0.5495
+ 2411n 0.5505 2460n 0.5505 2461n 0.54975 2510n 0.54975 2511n 0.55025 2560n 0.55025
+ 2561n 0.49 2610n 0.49 2611n 0.51 2660n 0.51 2661n 0.496 2710n 0.496
+ 2711n 0.504 2760n 0.504 2761n 0.4985 2810n 0.4985 2811n 0.5015 2860n 0.5015
+ 2861n 0.49925 2910n 0.49925 2911n 0.50075 2960n 0.50075 2961n 0.4995 3010n 0.4995
+ 3011n 0.5005 3060n 0.5005 3061n 0.49975 3110n 0.49975 3111n 0.50025 )
Vsn vsn 0 pwl(
+ 0n 0.45 60n 0.45 61n 0.4 110n 0.4 111n 0.8 160n 0.8
+ 161n 0.51 210n 0.51 211n 0.49 260n 0.49 261n 0.504 310n 0.504
+ 311n 0.496 360n 0.496 361n 0.5015 410n 0.5015 411n 0.4985 460n 0.4985
+ 461n 0.50075 510n 0.50075 511n 0.49925 560n 0.49925 561n 0.5005 610n 0.5005
+ 611n 0.4995 660n 0.4995 661n 0.50025 710n 0.50025 711n 0.49975 760n 0.49975
+ 761n 0.56 810n 0.56 811n 0.54 860n 0.54 861n 0.554 910n 0.554
+ 911n 0.546 960n 0.546 961n 0.5515 1010n 0.5515 1011n 0.5485 1060n 0.5485
+ 1061n 0.55075 1110n 0.55075 1111n 0.54925 1160n 0.54925 1161n 0.5505 1210n 0.5505
+ 1211n 0.5495 1260n 0.5495 1261n 0.55025 1310n 0.55025 1311n 0.54975 1360n 0.54975
+ 1361n 0.61 1410n 0.61 1411n 0.59 1460n 0.59 1461n 0.604 1510n 0.604
+ 1511n 0.596 1560n 0.596 1561n 0.6015 1610n 0.6015 1611n 0.5985 1660n 0.5985
+ 1661n 0.60075 1710n 0.60075 1711n 0.59925 1760n 0.59925 1761n 0.6005 1810n 0.6005
+ 1811n 0.5995 1860n 0.5995 1861n 0.60025 1910n 0.60025 1911n 0.59975 1960n 0.59975
+ 1961n 0.66 2010n 0.66 2011n 0.64 2060n 0.64 2061n 0.654 2110n 0.654
+ 2111n 0.646 2160n 0.646 2161n 0.6515 2210n 0.6515 2211n 0.6485 2260n 0.6485
+ 2261n 0.65075 2310n 0.65075 2311n 0.64925 2360n 0.64925 2361n 0.6505 2410n 0.6505
+ 2411n 0.6495 2460n 0.6495 2461n 0.65025 2510n 0.65025 2511n 0.64975 2560n 0.64975
+ 2561n 0.71 2610n 0.71 2611n 0.69 2660n 0.69 2661n 0.704 2710n 0.704
+ 2711n 0.696 2760n 0.696 2761n 0.7015 2810n 0.7015 2811n 0.6985 2860n 0.6985
+ 2861n 0.70075 2910n 0.70075 2911n 0.69925 2960n 0.69925 2961n 0.7005 3010n 0.7005
+ 3011n 0.6995 3060n 0.6995 3061n 0.70025 3110n 0.70025 3111n 0.69975 )
Rsp vsp vinp 100
Rsn vsn vinn 100
Csp vinp 0 1p
Csn vinn 0 1p

Xdut vinp vinn vrefp vrefn phi1e phi2 dp dn dir vdda vddd 0 valset_subadc

* output loads: switch drivers and sequencer input
Cdp dp 0 20f
Cdn dn 0 20f
Cdir dir 0 20f

.ic v(xdut.cp1)=0 v(xdut.cm1)=0 v(xdut.dirq)=0

.save v(dp) v(dn) v(dir) v(phi1e) v(vsp) v(vsn) v(vinp) v(vinn) i(Vdda) i(Vddd) i(Vrp) i(Vrn) v(vddd)

.control
set noaskquit
* ---- run 1: staircase ----
tran 10p 3198n 0 0.5n
meas tran vdv find v(vddd) at=1n
let vh = vdv/2
let n = 63
let thr = vector(5)*0.1 - 0.2
let olo = vector(5)*0 - 1
let ohi = vector(5)*0 + 1
let vind = v(vsp) - v(vsn)
let kd = v(vinp) - v(vinn) - vind
let kc = (v(vinp) + v(vinn) - v(vsp) - v(vsn))/2
let kdm = 0
let kcm = 0
let kdl = 0
let nbad = 0
let nfail = 0
let ntd = 0
let tmax = 0
let dpo = 0
let dno = 0
let diro = 0
let k = 0
while k lt n
  let ts = 48e-9 + 50e-9*k
  let ta = ts + 1.95e-9
  let tb = ts + 49.8e-9
  let tw = ts + 20e-9
  let tp = ts - 1e-9
  let tq = ts + 1e-9
  let vin = -9
  meas tran vin find vind at=$&ts
  let tf = -1
  meas tran tf when v(phi1e)=$&vh fall=1 from=$&tp to=$&tq
  if (vin lt -1) or (tf lt 0)
    let nfail = nfail + 1
  end
  let tk2 = ts + 2e-9
  meas tran kx1 max kd from=$&ts to=$&tk2
  meas tran kx2 min kd from=$&ts to=$&tk2
  meas tran kx3 min kc from=$&ts to=$&tk2
  if abs(kx1) gt kdm
    let kdm = abs(kx1)
  end
  if abs(kx2) gt kdm
    let kdm = abs(kx2)
  end
  if -kx3 gt kcm
    let kcm = -kx3
  end
  let tk5 = ts + 0.5e-9
  meas tran kx4 find kd at=$&tk5
  if abs(kx4) gt kdl
    let kdl = abs(kx4)
  end
  let dpa = -9
  let dpb = -9
  meas tran dpa find v(dp) at=$&ta
  meas tran dpb find v(dp) at=$&tb
  if (dpa lt -1) or (dpb lt -1)
    let nfail = nfail + 1
  end
  let dna = -9
  let dnb = -9
  meas tran dna find v(dn) at=$&ta
  meas tran dnb find v(dn) at=$&tb
  if (dna lt -1) or (dnb lt -1)
    let nfail = nfail + 1
  end
  let dira = -9
  let dirb = -9
  meas tran dira find v(dir) at=$&ta
  meas tran dirb find v(dir) at=$&tb
  if (dira lt -1) or (dirb lt -1)
    let nfail = nfail + 1
  end
  let dp1 = dpa gt vh
  let dn1 = dna gt vh
  let dir1 = dira gt vh
  let lv = 2*(dp1 - dn1 + 1) + dir1
  let lvb = 2*((dpb gt vh) - (dnb gt vh) + 1) + (dirb gt vh)
  let lexp = (vin gt -0.2) + (vin gt -0.1) + (vin gt 0) + (vin gt 0.1) + (vin gt 0.2)
  let dist = 1
  let jj = 0
  while jj lt 5
    let o = vin - thr[jj]
    let ao = abs(o)
    if ao lt dist
      let dist = ao
    end
    if ao lt 0.025
      if lv gt jj
        if o lt ohi[jj]
          let ohi[jj] = o
        end
      else
        if o gt olo[jj]
          let olo[jj] = o
        end
      end
    end
    let jj = jj + 1
  end
  let chk = dist ge 4.99e-3
  if k gt 0
    if chk and ((lv ne lexp) or (lvb ne lexp) or (dp1 and dn1))
      let nbad = nbad + 1
      echo "code error: conversion $&k vin $&vin V, level $&lv, held $&lvb, expected $&lexp"
    end
    let tk = 0
    if dp1 ne dpo
      let tx = -1
      meas tran tx when v(dp)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if dn1 ne dno
      let tx = -1
      meas tran tx when v(dn)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if dir1 ne diro
      let tx = -1
      meas tran tx when v(dir)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if tk gt 0
      let ntd = ntd + 1
    end
    if tk gt tmax
      let tmax = tk
    end
  end
  let dpo = dp1
  let dno = dn1
  let diro = dir1
  let k = k + 1
end
set nbad1 = "$&nbad"
set nfail1 = "$&nfail"
set ntd1 = "$&ntd"
let tmax_ns = tmax*1e9
set tmax1 = "$&tmax_ns"
* thresholds: midpoint of the last below and the first above
let terr = 0
let thm = vector(5)
let jj = 0
while jj lt 5
  let a = olo[jj]
  let b = ohi[jj]
  if (a lt -0.5) or (b gt 0.5)
    let nfail = nfail + 1
    let errj = 0.099
  else
    if a lt b
      let errj = abs((a + b)/2)
    else
      let errj = abs(a)
      if abs(b) gt errj
        let errj = abs(b)
      end
    end
  end
  let thm[jj] = thr[jj] + floor((a + b)/2*1e6 + 0.5)/1e6
  let thj = thm[jj]*1e3
  let alo = a*1e3
  let bhi = b*1e3
  echo "threshold $&jj: $&thj mV (last below $&alo, first above $&bhi mV from nominal)"
  if errj gt terr
    let terr = errj
  end
  let jj = jj + 1
end
set nfail1 = "$&nfail"
let thr_err_mv = floor(terr*1e6 + 0.5)/1e3
set terr1 = "$&thr_err_mv"
let x = thm[4]*1e3
set thp2 = "$&x"
let x = thm[3]*1e3
set thp1 = "$&x"
let x = thm[2]*1e3
set th0 = "$&x"
let x = thm[1]*1e3
set thm1 = "$&x"
let x = thm[0]*1e3
set thm2 = "$&x"
* current over whole periods
let t1 = 50e-9
let t2 = 50e-9*n
meas tran ia avg i(Vdda) from=$&t1 to=$&t2
meas tran id avg i(Vddd) from=$&t1 to=$&t2
let x = -(ia + id)*1e6
set iavg = "$&x"
let x = -ia*1e6
set ia1 = "$&x"
let x = -id*1e6
set id1 = "$&x"
* ladder current from its reference pins
meas tran irp avg i(Vrp) from=$&t1 to=$&t2
meas tran irn avg i(Vrn) from=$&t1 to=$&t2
let x = -irp*1e6
set irp1 = "$&x"
let x = irn*1e6
set irn1 = "$&x"
* kickback in the strobe windows: pin minus source
let x = kdm*1e3
set kdiff = "$&x"
let x = kcm*1e3
set kcm = "$&x"
let x = kdl*1e3
set kdl = "$&x"
* ---- run 2: 1 mV either side of each measured threshold ----
let n2 = 16
let vv = vector(n2)
let vv[0] = 0.3
let jj = 0
while jj lt 5
  let b = 1 + 3*jj
  let vv[b] = thm[jj] - 1e-3
  let vv[b+1] = thm[jj] + 1e-3
  let vv[b+2] = thm[jj] - 1e-3
  let jj = jj + 1
end
let pp = vector(4*n2 - 2)
let pn = vector(4*n2 - 2)
let pp[0] = 0
let pn[0] = 0
let pp[1] = 0.6 + vv[0]/2
let pn[1] = 0.6 - vv[0]/2
let kk = 1
while kk lt n2
  let i0 = 4*kk - 2
  let t0 = 10e-9 + 50e-9*kk
  let pp[i0] = t0
  let pn[i0] = t0
  let pp[i0+1] = 0.6 + vv[kk-1]/2
  let pn[i0+1] = 0.6 - vv[kk-1]/2
  let pp[i0+2] = t0 + 1e-9
  let pn[i0+2] = t0 + 1e-9
  let pp[i0+3] = 0.6 + vv[kk]/2
  let pn[i0+3] = 0.6 - vv[kk]/2
  let kk = kk + 1
end
alter @Vsp[pwl] = pp
alter @Vsn[pwl] = pn
tran 10p 848n 0 0.5n
meas tran vdv find v(vddd) at=1n
let vh = vdv/2
let n = 16
let thm = vector(5)
let thm[0] = $thm2/1000
let thm[1] = $thm1/1000
let thm[2] = $th0/1000
let thm[3] = $thp1/1000
let thm[4] = $thp2/1000
let vind = v(vsp) - v(vsn)
let kd = v(vinp) - v(vinn) - vind
let kc = (v(vinp) + v(vinn) - v(vsp) - v(vsn))/2
let kdm = 0
let kcm = 0
let kdl = 0
let nbad = 0
let nfail = 0
let ntd = 0
let tmax = 0
let dpo = 0
let dno = 0
let diro = 0
let k = 0
while k lt n
  let ts = 48e-9 + 50e-9*k
  let ta = ts + 1.95e-9
  let tb = ts + 49.8e-9
  let tw = ts + 20e-9
  let tp = ts - 1e-9
  let tq = ts + 1e-9
  let vin = -9
  meas tran vin find vind at=$&ts
  let tf = -1
  meas tran tf when v(phi1e)=$&vh fall=1 from=$&tp to=$&tq
  if (vin lt -1) or (tf lt 0)
    let nfail = nfail + 1
  end
  let dpa = -9
  let dpb = -9
  meas tran dpa find v(dp) at=$&ta
  meas tran dpb find v(dp) at=$&tb
  if (dpa lt -1) or (dpb lt -1)
    let nfail = nfail + 1
  end
  let dna = -9
  let dnb = -9
  meas tran dna find v(dn) at=$&ta
  meas tran dnb find v(dn) at=$&tb
  if (dna lt -1) or (dnb lt -1)
    let nfail = nfail + 1
  end
  let dira = -9
  let dirb = -9
  meas tran dira find v(dir) at=$&ta
  meas tran dirb find v(dir) at=$&tb
  if (dira lt -1) or (dirb lt -1)
    let nfail = nfail + 1
  end
  let dp1 = dpa gt vh
  let dn1 = dna gt vh
  let dir1 = dira gt vh
  let lv = 2*(dp1 - dn1 + 1) + dir1
  let lvb = 2*((dpb gt vh) - (dnb gt vh) + 1) + (dirb gt vh)
  let lexp = (vin gt thm[0]) + (vin gt thm[1]) + (vin gt thm[2]) + (vin gt thm[3]) + (vin gt thm[4])
  let chk = 1
  if k gt 0
    if chk and ((lv ne lexp) or (lvb ne lexp) or (dp1 and dn1))
      let nbad = nbad + 1
      echo "code error: conversion $&k vin $&vin V, level $&lv, held $&lvb, expected $&lexp"
    end
    let tk = 0
    if dp1 ne dpo
      let tx = -1
      meas tran tx when v(dp)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if dn1 ne dno
      let tx = -1
      meas tran tx when v(dn)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if dir1 ne diro
      let tx = -1
      meas tran tx when v(dir)=$&vh cross=last from=$&ts to=$&tw
      if tx lt 0
        let nfail = nfail + 1
      end
      if tx - tf gt tk
        let tk = tx - tf
      end
    end
    if tk gt 0
      let ntd = ntd + 1
    end
    if tk gt tmax
      let tmax = tk
    end
    let tkn = tk*1e9
    echo "conversion $&k: vin $&vin V, decision $&tkn ns"
  end
  let dpo = dp1
  let dno = dn1
  let diro = dir1
  let k = k + 1
end
let t_dec_ns = tmax*1e9
let nbad = nbad + $nbad1
let nfail = nfail + $nfail1
let ntd = ntd + $ntd1
let codes_ok = nbad eq 0
echo "conversions: 63 + 16, timed $&ntd, failed measures $&nfail, code errors $&nbad"
if (nfail gt 0) or (ntd lt 30) or (t_dec_ns le 0)
  echo "ERROR: a measure found no edge"
  quit 1
end
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_max_ns = $tmax1"
echo "thr_err_mv = $terr1"
echo "thr_p2_mv = $thp2"
echo "thr_p1_mv = $thp1"
echo "thr_0_mv = $th0"
echo "thr_m1_mv = $thm1"
echo "thr_m2_mv = $thm2"
echo "codes_ok = $&codes_ok"
echo "i_avg_ua = $iavg"
echo "i_vdda_ua = $ia1"
echo "i_vddd_ua = $id1"
echo "i_refp_ua = $irp1"
echo "i_refn_ua = $irn1"
echo "kick_diff_mv = $kdiff"
echo "kick_cm_mv = $kcm"
echo "kick_diff_late_mv = $kdl"
.endc
.end

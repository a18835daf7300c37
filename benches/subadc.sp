* valset_subadc bench: thresholds, codes, decision time, current
* Run 1: both ends of the range, then a staircase across each threshold (20 mV,
* 6 to 2 mV in 1 mV steps, then 1.5, 1 and 0.5 mV either side, each step after one
* on the other side): thresholds, codes (inputs 5 mV or more from a threshold),
* current, kickback.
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
+ 161n 0.69 210n 0.69 211n 0.71 260n 0.71 261n 0.697 310n 0.697
+ 311n 0.703 360n 0.703 361n 0.6975 410n 0.6975 411n 0.7025 460n 0.7025
+ 461n 0.698 510n 0.698 511n 0.702 560n 0.702 561n 0.6985 610n 0.6985
+ 611n 0.7015 660n 0.7015 661n 0.699 710n 0.699 711n 0.701 760n 0.701
+ 761n 0.69925 810n 0.69925 811n 0.70075 860n 0.70075 861n 0.6995 910n 0.6995
+ 911n 0.7005 960n 0.7005 961n 0.69975 1010n 0.69975 1011n 0.70025 1060n 0.70025
+ 1061n 0.64 1110n 0.64 1111n 0.66 1160n 0.66 1161n 0.647 1210n 0.647
+ 1211n 0.653 1260n 0.653 1261n 0.6475 1310n 0.6475 1311n 0.6525 1360n 0.6525
+ 1361n 0.648 1410n 0.648 1411n 0.652 1460n 0.652 1461n 0.6485 1510n 0.6485
+ 1511n 0.6515 1560n 0.6515 1561n 0.649 1610n 0.649 1611n 0.651 1660n 0.651
+ 1661n 0.64925 1710n 0.64925 1711n 0.65075 1760n 0.65075 1761n 0.6495 1810n 0.6495
+ 1811n 0.6505 1860n 0.6505 1861n 0.64975 1910n 0.64975 1911n 0.65025 1960n 0.65025
+ 1961n 0.59 2010n 0.59 2011n 0.61 2060n 0.61 2061n 0.597 2110n 0.597
+ 2111n 0.603 2160n 0.603 2161n 0.5975 2210n 0.5975 2211n 0.6025 2260n 0.6025
+ 2261n 0.598 2310n 0.598 2311n 0.602 2360n 0.602 2361n 0.5985 2410n 0.5985
+ 2411n 0.6015 2460n 0.6015 2461n 0.599 2510n 0.599 2511n 0.601 2560n 0.601
+ 2561n 0.59925 2610n 0.59925 2611n 0.60075 2660n 0.60075 2661n 0.5995 2710n 0.5995
+ 2711n 0.6005 2760n 0.6005 2761n 0.59975 2810n 0.59975 2811n 0.60025 2860n 0.60025
+ 2861n 0.54 2910n 0.54 2911n 0.56 2960n 0.56 2961n 0.547 3010n 0.547
+ 3011n 0.553 3060n 0.553 3061n 0.5475 3110n 0.5475 3111n 0.5525 3160n 0.5525
+ 3161n 0.548 3210n 0.548 3211n 0.552 3260n 0.552 3261n 0.5485 3310n 0.5485
+ 3311n 0.5515 3360n 0.5515 3361n 0.549 3410n 0.549 3411n 0.551 3460n 0.551
+ 3461n 0.54925 3510n 0.54925 3511n 0.55075 3560n 0.55075 3561n 0.5495 3610n 0.5495
+ 3611n 0.5505 3660n 0.5505 3661n 0.54975 3710n 0.54975 3711n 0.55025 3760n 0.55025
+ 3761n 0.49 3810n 0.49 3811n 0.51 3860n 0.51 3861n 0.497 3910n 0.497
+ 3911n 0.503 3960n 0.503 3961n 0.4975 4010n 0.4975 4011n 0.5025 4060n 0.5025
+ 4061n 0.498 4110n 0.498 4111n 0.502 4160n 0.502 4161n 0.4985 4210n 0.4985
+ 4211n 0.5015 4260n 0.5015 4261n 0.499 4310n 0.499 4311n 0.501 4360n 0.501
+ 4361n 0.49925 4410n 0.49925 4411n 0.50075 4460n 0.50075 4461n 0.4995 4510n 0.4995
+ 4511n 0.5005 4560n 0.5005 4561n 0.49975 4610n 0.49975 4611n 0.50025 )
Vsn vsn 0 pwl(
+ 0n 0.45 60n 0.45 61n 0.4 110n 0.4 111n 0.8 160n 0.8
+ 161n 0.51 210n 0.51 211n 0.49 260n 0.49 261n 0.503 310n 0.503
+ 311n 0.497 360n 0.497 361n 0.5025 410n 0.5025 411n 0.4975 460n 0.4975
+ 461n 0.502 510n 0.502 511n 0.498 560n 0.498 561n 0.5015 610n 0.5015
+ 611n 0.4985 660n 0.4985 661n 0.501 710n 0.501 711n 0.499 760n 0.499
+ 761n 0.50075 810n 0.50075 811n 0.49925 860n 0.49925 861n 0.5005 910n 0.5005
+ 911n 0.4995 960n 0.4995 961n 0.50025 1010n 0.50025 1011n 0.49975 1060n 0.49975
+ 1061n 0.56 1110n 0.56 1111n 0.54 1160n 0.54 1161n 0.553 1210n 0.553
+ 1211n 0.547 1260n 0.547 1261n 0.5525 1310n 0.5525 1311n 0.5475 1360n 0.5475
+ 1361n 0.552 1410n 0.552 1411n 0.548 1460n 0.548 1461n 0.5515 1510n 0.5515
+ 1511n 0.5485 1560n 0.5485 1561n 0.551 1610n 0.551 1611n 0.549 1660n 0.549
+ 1661n 0.55075 1710n 0.55075 1711n 0.54925 1760n 0.54925 1761n 0.5505 1810n 0.5505
+ 1811n 0.5495 1860n 0.5495 1861n 0.55025 1910n 0.55025 1911n 0.54975 1960n 0.54975
+ 1961n 0.61 2010n 0.61 2011n 0.59 2060n 0.59 2061n 0.603 2110n 0.603
+ 2111n 0.597 2160n 0.597 2161n 0.6025 2210n 0.6025 2211n 0.5975 2260n 0.5975
+ 2261n 0.602 2310n 0.602 2311n 0.598 2360n 0.598 2361n 0.6015 2410n 0.6015
+ 2411n 0.5985 2460n 0.5985 2461n 0.601 2510n 0.601 2511n 0.599 2560n 0.599
+ 2561n 0.60075 2610n 0.60075 2611n 0.59925 2660n 0.59925 2661n 0.6005 2710n 0.6005
+ 2711n 0.5995 2760n 0.5995 2761n 0.60025 2810n 0.60025 2811n 0.59975 2860n 0.59975
+ 2861n 0.66 2910n 0.66 2911n 0.64 2960n 0.64 2961n 0.653 3010n 0.653
+ 3011n 0.647 3060n 0.647 3061n 0.6525 3110n 0.6525 3111n 0.6475 3160n 0.6475
+ 3161n 0.652 3210n 0.652 3211n 0.648 3260n 0.648 3261n 0.6515 3310n 0.6515
+ 3311n 0.6485 3360n 0.6485 3361n 0.651 3410n 0.651 3411n 0.649 3460n 0.649
+ 3461n 0.65075 3510n 0.65075 3511n 0.64925 3560n 0.64925 3561n 0.6505 3610n 0.6505
+ 3611n 0.6495 3660n 0.6495 3661n 0.65025 3710n 0.65025 3711n 0.64975 3760n 0.64975
+ 3761n 0.71 3810n 0.71 3811n 0.69 3860n 0.69 3861n 0.703 3910n 0.703
+ 3911n 0.697 3960n 0.697 3961n 0.7025 4010n 0.7025 4011n 0.6975 4060n 0.6975
+ 4061n 0.702 4110n 0.702 4111n 0.698 4160n 0.698 4161n 0.7015 4210n 0.7015
+ 4211n 0.6985 4260n 0.6985 4261n 0.701 4310n 0.701 4311n 0.699 4360n 0.699
+ 4361n 0.70075 4410n 0.70075 4411n 0.69925 4460n 0.69925 4461n 0.7005 4510n 0.7005
+ 4511n 0.6995 4560n 0.6995 4561n 0.70025 4610n 0.70025 4611n 0.69975 )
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
tran 10p 4698n 0 0.5n
meas tran vdv find v(vddd) at=1n
let vh = vdv/2
let n = 93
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
echo "conversions: 93 + 16, timed $&ntd, failed measures $&nfail, code errors $&nbad"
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

VALSET loop: differential and common-mode loop gain, by double injection
.include $ROOT/benches/dphase.inc

* The detector's output starts the operating point's search from the levels its enable holds when
* low (out high, zcd low): without it, E at ss, 1.08 V, 85 C, bcs fell to the transient fallback.
* (The model bench's decks, which run a tf analysis, leave it out: ngspice's tf stops with a
* segmentation fault on a deck with a nodeset.)
.nodeset v(xzcd.out)=0.9 v(zcdo)=0.1

.control
* the 15 bootstraps of dphase.inc in the order of its bq_k: top plate, gate, the node it passes
set cts = ( xsw.xbip.ct xsw.xbin.ct xsw.xbt.ct xsw.xbfp.ct xsw.xbfn.ct xsw.xbz.ct
+ xsw.xcd.xbcp.ct xsw.xcd.xbcn.ct xsw.xcd.xbhp.ct xsw.xcd.xbhn.ct xsw.xcd.xbep.ct xsw.xcd.xben.ct
+ xsw.xcd.xblv.ct xsw.xcd.xblp.ct xsw.xcd.xbln.ct )
set gts = ( xsw.gip xsw.gin xsw.gt xsw.gfp xsw.gfn xsw.gz gcp gcn ghp ghn gep gen glv glp gln )
set ins = ( vinp vinn vcmi voutp voutn vcm s1p s1n s1p s1n vap van vcm vap van )
let vdq = @vddd[dc]
set vq = "$&vdq"
* phases: D (differential), D, E and PHI1 (common mode), E with HOLDC (differential)
* The detector's later stages stay off (en low) in every phase: the summing nodes see its first
* preamplifier, on with en1, as in E; with the later stages on in E, their latch's two states left
* the operating point without a solution at ff_cold.
compose p_phi1 values 0 0 0 1 0
compose p_phi1e values 0 0 0 1 0
compose p_phi2 values 1 1 1 0 1
compose p_ls values 1 1 0 0 0
compose p_comp values 1 1 0 1 1
compose p_holdc values 0 0 0 0 1
compose p_en values 0 0 0 0 0
compose p_en1 values 1 1 1 0 0
compose p_dm values 1 0 0 0 1
set wr_singlescale
set wr_vecnames
set k = 0
repeat 5
  let idx = $k
  let tmp = const.p_phi1[idx]
  alterparam c_phi1 = $&tmp
  let tmp = const.p_phi1e[idx]
  alterparam c_phi1e = $&tmp
  let tmp = const.p_phi2[idx]
  alterparam c_phi2 = $&tmp
  let tmp = const.p_ls[idx]
  alterparam c_ls = $&tmp
  let tmp = const.p_comp[idx]
  alterparam c_comp = $&tmp
  let tmp = const.p_holdc[idx]
  alterparam c_holdc = $&tmp
  let tmp = const.p_en[idx]
  alterparam c_en = $&tmp
  let tmp = const.p_en1[idx]
  alterparam c_en1 = $&tmp
  let tmp = const.p_dm[idx]
  set dm = "$&tmp"

  alterparam vdm = 0
  alterparam idm = 0
  alterparam vcmac = 0
  alterparam icmac = 0
  * precharge: the transient from the precharge state into the phase (dphase.inc) gives each
  * closed bootstrap's charge as its top plate over the node it passes; the operating point then
  * holds that over the node's own DC level (read in a first operating point), and each open one's
  * top plate at VDDD, where its recharge device holds it
  set j = 1
  while $j le 15
    alterparam bq$j = $vq
    let jj = $j + 1
    set j = "$&jj"
  end
  reset
  tran 0.005n 5n
  set boost = ( )
  set j = 1
  while $j le 15
    * a failed let keeps the old vector, so each read starts from a single point
    let qc = 0
    let qg = 0
    let qi = 0
    let qc = v($cts[$j])
    let qg = v($gts[$j])
    let qi = v($ins[$j])
    let n1 = length(qc) - 1
    if (n1 < 100) | (length(qi) <> length(qc)) | (length(qg) <> length(qc))
      echo "loop: the precharge transient stopped, or a bootstrap node was not found"
      quit 1
    end
    let qb = qc[n1] - qi[n1]
    let qon = (qg[n1] - qi[n1]) gt 0.3
    if qon > 0.5
      if (qb lt 0.5*$vq) | (qb gt $vq)
        echo "loop: a closed bootstrap holds $&qb V over its node, outside half to all of VDDD"
        quit 1
      end
      set boost = ( $boost "$&qb" )
      let qa = qc[n1]
      alterparam bq$j = $&qa
    else
      set boost = ( $boost -9 )
    end
    let jj = $j + 1
    set j = "$&jj"
  end
  reset
  op
  set j = 1
  while $j le 15
    if $boost[$j] lt -5
      alterparam bq$j = $vq
    else
      let lv = v($ins[$j]) + $boost[$j]
      alterparam bq$j = $&lv
    end
    let jj = $j + 1
    set j = "$&jj"
  end
  echo "# precharge: closed bootstraps' top plates over their nodes in V (-9: open), in the order of dphase.inc: $boost"
  reset
  op
  let vapcm = (v(vap)+v(van))/2
  let s1cm = (v(s1p)+v(s1n))/2
  let fb = v(fbs)
  let vref1 = v(vcm1ref)
  echo "# phase $k: vcmfb $&fb V, vap CM $&vapcm V, stage-1 CM $&s1cm V, vcm1ref $&vref1 V"
  * the gates of the switches closed in the phase, over the nodes they pass
  let bcc = v(gcp) - v(s1p)
  let bls = v(glp) - v(vap)
  let bee = v(gep) - v(vap)
  let blv = v(glv) - v(vcm)
  let bff = v(xsw.gfp) - v(voutp)
  let bzz = v(xsw.gz) - v(vcm)
  let bip = v(xsw.gip) - v(vinp)
  let btt = v(xsw.gt) - v(vcmi)
  echo "# phase $k: gates over their nodes: Cc $&bcc, LS $&bls, E $&bee, plate to VCM $&blv, flip $&bff, DAC zero $&bzz, input $&bip, top plate $&btt V"

  * voltage injection, then current injection
  if $dm > 0.5
    alterparam vdm = 1
  else
    alterparam vcmac = 1
  end
  reset
  ac dec 20 1e6 1e11
  if $dm > 0.5
    let tv = -(v(xps)-v(xns))/(v(xpc)-v(xnc))
  else
    let tv = -v(fbs)/v(fbc)
  end
  let re = real(tv)
  let im = imag(tv)
  wrdata loopv$k re im
  alterparam vdm = 0
  alterparam vcmac = 0
  if $dm > 0.5
    alterparam idm = 1
  else
    alterparam icmac = 1
  end
  reset
  ac dec 20 1e6 1e11
  if $dm > 0.5
    let iy = i(vzp) - i(vzn)
    let ti = iy/(2 - iy)
  else
    let iy = i(vzc)
    let ti = iy/(1 - iy)
  end
  let re = real(ti)
  let im = imag(ti)
  wrdata loopi$k re im
  let kk = $k + 1
  set k = "$&kk"
end

* low-frequency loop gain of the D configuration, with the amplifier's gain and the CLS divider
* The bias-only resistors go to 10 Gohm so that the summing and output nodes' caps, not the
* resistors, set their loads above 100 Hz; the sweep lies below the dominant pole (0.1 MHz and up).
alterparam c_phi1 = 0
alterparam c_phi1e = 0
alterparam c_phi2 = 1
alterparam c_ls = 1
alterparam c_comp = 1
alterparam c_holdc = 0
alterparam c_en = 0
alterparam c_en1 = 1
alterparam rbias = 10G
alterparam idm = 0
alterparam vcmac = 0
alterparam icmac = 0
alterparam vdm = 0
* precharge: the transient from the precharge state into the phase (dphase.inc) gives each
* closed bootstrap's charge as its top plate over the node it passes; the operating point then
* holds that over the node's own DC level (read in a first operating point), and each open one's
* top plate at VDDD, where its recharge device holds it
set j = 1
while $j le 15
  alterparam bq$j = $vq
  let jj = $j + 1
  set j = "$&jj"
end
reset
tran 0.005n 5n
set boost = ( )
set j = 1
while $j le 15
  * a failed let keeps the old vector, so each read starts from a single point
  let qc = 0
  let qg = 0
  let qi = 0
  let qc = v($cts[$j])
  let qg = v($gts[$j])
  let qi = v($ins[$j])
  let n1 = length(qc) - 1
  if (n1 < 100) | (length(qi) <> length(qc)) | (length(qg) <> length(qc))
    echo "loop: the precharge transient stopped, or a bootstrap node was not found"
    quit 1
  end
  let qb = qc[n1] - qi[n1]
  let qon = (qg[n1] - qi[n1]) gt 0.3
  if qon > 0.5
    if (qb lt 0.5*$vq) | (qb gt $vq)
      echo "loop: a closed bootstrap holds $&qb V over its node, outside half to all of VDDD"
      quit 1
    end
    set boost = ( $boost "$&qb" )
    let qa = qc[n1]
    alterparam bq$j = $&qa
  else
    set boost = ( $boost -9 )
  end
  let jj = $j + 1
  set j = "$&jj"
end
reset
op
set j = 1
while $j le 15
  if $boost[$j] lt -5
    alterparam bq$j = $vq
  else
    let lv = v($ins[$j]) + $boost[$j]
    alterparam bq$j = $&lv
  end
  let jj = $j + 1
  set j = "$&jj"
end
echo "# precharge: closed bootstraps' top plates over their nodes in V (-9: open), in the order of dphase.inc: $boost"
alterparam vdm = 1
reset
ac dec 10 1e3 1e4
let tv = -(v(xps)-v(xns))/(v(xpc)-v(xnc))
let amp = (v(vap)-v(van))/(v(xpc)-v(xnc))
let cls = (v(voutp)-v(voutn))/(v(vap)-v(van))
let re = real(tv)
let im = imag(tv)
wrdata loopv_lf re im
let a0re = real(amp)
let a0im = imag(amp)
let clsre = real(cls)
let clsim = imag(cls)
wrdata loopa_lf a0re a0im clsre clsim
alterparam vdm = 0
alterparam idm = 1
reset
ac dec 10 1e3 1e4
let iy = i(vzp) - i(vzn)
let ti = iy/(2 - iy)
let re = real(ti)
let im = imag(ti)
wrdata loopi_lf re im
.endc
.end

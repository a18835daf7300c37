VALSET core loop: differential loop gain of the core alone in the damped phase
.include $ROOT/ip/valset_bias.spice
.include $ROOT/ip/valset_cmfb.spice
.include $ROOT/ip/valset_swnet.spice
.param vdm=0 idm=0

* supplies, reference current and levels, each through its pin resistance
Vdda vdda 0 {vdd}
Vdd2 vddd 0 {vddd}
Iref vdda iref 10u
Vcm cm0 0 0.6
Rcm cm0 vcm 25
Vcmi cmi0 0 0.60
Rcmi cmi0 vcmi 25

* bias and common-mode feedback of the stage
Xbias iref vbz vbp vbcp vcm1ref vdda 0 valset_bias
Xcmfb vap van voutp voutn vcmfb phi1 vdda vddd 0 valset_cmfb

* the core, damped phase: Miller Cc and the LS switches closed, E, PHI1 and HOLDC open
* Its gates come from the stage's own core drivers with their bootstraps, fed at the damped
* phase's logic levels by plain sources on the sequencer's pins. Each source's DC value is the
* phase, which the operating point and the sweeps see; its PWL is only the precharge transient's:
* it starts with LS and COMP low, where the Cc and LS bootstraps are open and charge, as in E,
* and enters the phase at 1 ns.
Xcore xpc xnc vap van voutp voutn clsbp clsbn s1p s1n vcmfb iref vbp vbcp vcm1ref vcm
+ cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln vdda 0 valset_core
Xcd phi1 comp holdc ls s1p s1n vap van vcm cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln
+ vddd 0 valset_swnet_coredrv
Vp1 phi1 0 0
Vch holdc 0 0
Vls ls 0 DC {vddd} PWL(0 0 1n 0 1.1n {vddd})
Vcp comp 0 DC {vddd} PWL(0 0 1n 0 1.1n {vddd})

* bootstrap charge, bias only
* A bootstrap cap's top plate (ct, and the gate it holds while on) floats, so the operating point
* cannot know its charge. Each of the 9 bootstraps' ct gets a 1 MH inductor to a bench source
* bq_k: a short at DC that sets the charge, open in the sweep (6 Tohm at 1 MHz), so the gate
* follows its node through the cap as it does in the stage. bq_k is read from the precharge
* transient (the control section), the stage's own mechanism; the inductors are at VDDD for
* the transient's operating point, where an open bootstrap pins ct there itself and a closed one
* floats, so they carry no current into it.
.param bq1={vddd} bq2={vddd} bq3={vddd} bq4={vddd} bq5={vddd} bq6={vddd} bq7={vddd} bq8={vddd}
.param bq9={vddd}
Vbq1 bq1 0 {bq1}
Lbq1 xcd.xbcp.ct bq1 1e6
Vbq2 bq2 0 {bq2}
Lbq2 xcd.xbcn.ct bq2 1e6
Vbq3 bq3 0 {bq3}
Lbq3 xcd.xbhp.ct bq3 1e6
Vbq4 bq4 0 {bq4}
Lbq4 xcd.xbhn.ct bq4 1e6
Vbq5 bq5 0 {bq5}
Lbq5 xcd.xbep.ct bq5 1e6
Vbq6 bq6 0 {bq6}
Lbq6 xcd.xben.ct bq6 1e6
Vbq7 bq7 0 {bq7}
Lbq7 xcd.xblv.ct bq7 1e6
Vbq8 bq8 0 {bq8}
Lbq8 xcd.xblp.ct bq8 1e6
Vbq9 bq9 0 {bq9}
Lbq9 xcd.xbln.ct bq9 1e6

* flip-around network, D = 0: Cs to VCM, Cf to the output, CLS caps, next stage 0.5 pF
XCsp xps vcm cap_cmim w=18.26u l=18.26u
XCsn xns vcm cap_cmim w=18.26u l=18.26u
XCfp xps voutp cap_cmim w=18.26u l=18.26u
XCfn xns voutn cap_cmim w=18.26u l=18.26u
XClp voutp clsbp cap_cmim w=25.8u l=25.8u
XCln voutn clsbn cap_cmim w=25.8u l=25.8u
XCnp voutp vcm cap_cmim w=18.26u l=18.26u
XCnn voutn vcm cap_cmim w=18.26u l=18.26u
Cw_xp xps 0 10f
Cw_xn xns 0 10f

* loop break at the summing nodes: voltage and current injection
Vzp xpc xps DC 0 AC {vdm}
Vzn xnc xns DC 0 AC {vdm} 180
Izp 0 xpc DC 0 AC {idm}
Izn 0 xnc DC 0 AC {idm} 180

* bias-only DC paths
* The summing nodes, the outputs and vcmfb have no DC path through capacitors. Each gets a very
* large resistor to its level, vcmfb through a 0.16 Hz filter to where the CMFB's PHI1 diode
* leaves it, the stage-2 balance with vap at VCM. That servo is the deck's only behavioural
* source: Bfb senses vap, van and vcm without loading them and drives the bench node vfbn alone,
* which reaches the IP only through the filter and 100 Mohm. It drives VCM plus 1000 times vap's
* common-mode error, held within the supply, as benches/dphase.inc's does and for its reason.
Rxp xps vcmi 1G
Rxn xns vcmi 1G
Rop voutp vcm 1G
Ron voutn vcm 1G
Bfb vfbn 0 V=min(max(v(vcm)+1000*((v(vap)+v(van))/2-v(vcm)),0),v(vdda))
Rff vfbn vfbf 1k
Cff vfbf 0 1m
Rfb vcmfb vfbf 100Meg
.option rshunt=1e12

.control
* the 9 bootstraps in the order of bq_k: top plate, gate, the node it passes
set cts = ( xcd.xbcp.ct xcd.xbcn.ct xcd.xbhp.ct xcd.xbhn.ct xcd.xbep.ct xcd.xben.ct xcd.xblv.ct
+ xcd.xblp.ct xcd.xbln.ct )
set gts = ( gcp gcn ghp ghn gep gen glv glp gln )
set ins = ( s1p s1n s1p s1n vap van vcm vap van )
let vdq = @vdd2[dc]
set vq = "$&vdq"

* precharge: the transient from the precharge state into the phase gives each closed
* bootstrap's charge as its top plate over the node it passes; the operating point then holds
* that over the node's own DC level (read in a first operating point), and each open one's top
* plate at VDDD, where its recharge device holds it
* (at a 0.005 ns step, as the noise bench's: at 0.01 ns the transient crawled past 30 minutes at
* ss_hot on the core for the fast, hot corners)
tran 0.005n 5n
set boost = ( )
set j = 1
while $j le 9
  * a failed let keeps the old vector, so each read starts from a single point
  let qc = 0
  let qg = 0
  let qi = 0
  let qc = v($cts[$j])
  let qg = v($gts[$j])
  let qi = v($ins[$j])
  let n1 = length(qc) - 1
  if (n1 < 100) | (length(qi) <> length(qc)) | (length(qg) <> length(qc))
    echo "core_loop: the precharge transient stopped, or a bootstrap node was not found"
    quit 1
  end
  let qb = qc[n1] - qi[n1]
  let qon = (qg[n1] - qi[n1]) gt 0.3
  if qon > 0.5
    if (qb lt 0.5*$vq) | (qb gt $vq)
      echo "core_loop: a closed bootstrap holds $&qb V over its node, outside half to all of VDDD"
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
while $j le 9
  if $boost[$j] lt -5
    alterparam bq$j = $vq
  else
    let lv = v($ins[$j]) + $boost[$j]
    alterparam bq$j = $&lv
  end
  let jj = $j + 1
  set j = "$&jj"
end
echo "# precharge: closed bootstraps' top plates over their nodes in V (-9: open), in the order of bq_k: $boost"
reset
op
let bcc = v(gcp) - v(s1p)
let bls = v(glp) - v(vap)
echo "# gates over their nodes: Cc $&bcc V, LS $&bls V"
let s1cm = (v(s1p)+v(s1n))/2
let vapcm = (v(vap)+v(van))/2
echo "# vcmfb $&v(vcmfb) V, vap CM $&vapcm V, stage-1 CM $&s1cm V"

* voltage injection, then current injection
alterparam vdm = 1
reset
ac dec 40 1e6 1e11
let tv = -(v(xps)-v(xns))/(v(xpc)-v(xnc))
set vplot = $curplot
alterparam vdm = 0
alterparam idm = 1
reset
ac dec 40 1e6 1e11
let iy = i(vzp) - i(vzn)
let ti = iy/(2 - iy)
let tl = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let mg = mag(tl)
let ph = 180*cph(tl)/pi
let f = frequency
let n = length(f)

* first unity crossing, interpolated on log scales; it must exist and be single
if mg[0] <= 1
  echo "core_loop: loop gain under one at the lowest frequency"
  quit 1
end
let k = 1
let found = 0
let crossings = 0
while k < n
  if (mg[k] < 1) & (mg[k-1] >= 1)
    let crossings = crossings + 1
    if found = 0
      let share = ln(mg[k-1])/(ln(mg[k-1]) - ln(mg[k]))
      let fc = exp(ln(f[k-1]) + share*(ln(f[k]) - ln(f[k-1])))
      let phc = ph[k-1] + share*(ph[k] - ph[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo "core_loop: loop gain never falls to one"
  quit 1
end
let pm = 180 + phc
while pm > 180
  let pm = pm - 360
end
let fc_mhz = fc/1e6
echo "# crossings $&crossings"
echo "fc_dm_mhz = $&fc_mhz"
echo "pm_dm_deg = $&pm"
.endc
.end

VALSET core loop: differential loop gain of the core alone in the damped phase
.include $ROOT/ip/valset_bias.spice
.include $ROOT/ip/valset_cmfb.spice
.param vboost={0.8*vddd} vdm=0 idm=0

* supplies, reference current and levels, each through its pin resistance
Vdda vdda 0 {vdd}
Iref vdda iref 10u
Vcm cm0 0 0.6
Rcm cm0 vcm 25
Vcmi cmi0 0 0.65
Rcmi cmi0 vcmi 25

* bias and common-mode feedback of the stage
Xbias iref vbz vbp vbcp vcm1ref vdda 0 valset_bias
Vp1 phi1 0 0
Vp2 phi2 0 {vddd}
Vdd2 vddd 0 {vddd}
Xcmfb vap van voutp voutn vcmfb phi1 vdda vddd 0 valset_cmfb

* the core, damped phase: Miller Cc and the LS switches closed, E, PHI1 and HOLDC open
* Each closed switch gate sits vboost over the node it passes and follows it, as its bootstrap
* driver holds it; the gate lines reach only the core's ports.
Xcore xpc xnc vap van voutp voutn clsbp clsbn s1p s1n vcmfb iref vbp vbcp vcm1ref vcm
+ phi1 phi1b gcp gcn ghp ghn gep gen glv glp gln vdda 0 valset_core
Vp1b phi1b 0 {vddd}
Vgh ghp 0 0
Vgh2 ghn 0 0
Vge gep 0 0
Vge2 gen 0 0
Vglv glv 0 0
Bgcp gcps 0 V=v(s1p)+{vboost}
Bgcn gcns 0 V=v(s1n)+{vboost}
Bglp glps 0 V=v(vap)+{vboost}
Bgln glns 0 V=v(van)+{vboost}
Rgcp gcps gcp 1k
Rgcn gcns gcn 1k
Rglp glps glp 1k
Rgln glns gln 1k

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
* leaves it, the stage-2 balance with vap at VCM.
Rxp xps vcmi 1G
Rxn xns vcmi 1G
Rop voutp vcm 1G
Ron voutn vcm 1G
Bfb vfbn 0 V=v(vcmfb)+(v(vap)+v(van))/2-v(vcm)
Rff vfbn vfbf 1k
Cff vfbf 0 1m
Rfb vcmfb vfbf 100Meg
.option rshunt=1e12

.control
op
let s1cm = (v(s1p)+v(s1n))/2
let vapcm = (v(vap)+v(van))/2
echo "# vcmfb $&v(vcmfb) V, vap CM $&vapcm V, stage-1 CM $&s1cm V"

* voltage injection, then current injection
alterparam vdm = 1
reset
ac dec 40 1e6 1e11
let tv = -(v(xps)-v(xns))/(v(xpc)-v(xnc))
alterparam vdm = 0
alterparam idm = 1
reset
ac dec 40 1e6 1e11
let iy = i(vzp) - i(vzn)
let ti = iy/(2 - iy)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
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

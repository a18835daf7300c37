* valset_swnet: sampling, flip-around and DAC switches with the CLS caps
.subckt valset_swnet vinp vinn vxp vxn voutp voutn clsbp clsbn vcm vcmi vrefp vrefn
+ phi1 phi1e phi2 dp dn comp holdc ls s1p s1n vap van cphi1 cphi1b gcp gcn ghp ghn gep gen glv
+ glp gln vdda vddd vss

* sampling and feedback caps, top plates on the summing nodes
XCsp   vxp bsp cap_cmim w=18.26u l=18.26u                   ; Cs 0.5 pF, kT/C with Cf: 1 pF a side
XCfp   vxp bfp cap_cmim w=18.26u l=18.26u                   ; Cf 0.5 pF, gain 1 + Cs/Cf = 2
XCsn   vxn bsn cap_cmim w=18.26u l=18.26u
XCfn   vxn bfn cap_cmim w=18.26u l=18.26u
Cw_bsp bsp vss 15f                                          ; est. bottom plate and wire
Cw_bfp bfp vss 15f                                          ; est. bottom plate and wire
Cw_bsn bsn vss 15f
Cw_bfn bfn vss 15f
Cw_vxp vxp vss 10f                                          ; est. summing-node wire
Cw_vxn vxn vss 10f

* CLS caps, bottom plate on the switched side
XClp   voutp clsbp cap_cmim w=25.8u l=25.8u                 ; 1 pF, keeps overshoot storage error small
XCln   voutn clsbn cap_cmim w=25.8u l=25.8u
Cw_clp clsbp vss 25f                                        ; est. bottom plate
Cw_cln clsbn vss 25f
Cw_vop voutp vss 10f                                        ; est. output wire
Cw_von voutn vss 10f

* Switches on mid-rail nodes are NMOS with a bootstrapped gate: Vgs stays at 0.83 to 0.9 VDD
* whatever the node's level, so their resistance holds at 1.08 V and their channel charge does
* not follow the signal. Resistances are at ss, 1.08 V, -20 C, over the node's range; a
* transmission gate of the same area there has 3 to 7 kohm near 0.6 V.

* PHI1: bottom plates track the input, top plates at VCMI until PHI1E falls
Xbip   vinp gip p1d p1b vddd vss valset_swnet_boot wc=11.5u     ; gate at vinp + 0.88 VDD
Xbin   vinn gin p1d p1b vddd vss valset_swnet_boot wc=11.5u
XSisp  bsp gip vinp vss sg13_lv_nmos w=6u l=0.13u ng=2          ; 200 to 260 ohm at 0.4 to 0.8 V
XSifp  bfp gip vinp vss sg13_lv_nmos w=6u l=0.13u ng=2
XSisn  bsn gin vinn vss sg13_lv_nmos w=6u l=0.13u ng=2
XSifn  bfn gin vinn vss sg13_lv_nmos w=6u l=0.13u ng=2
Xbt    vcmi gt e1d e1b vddd vss valset_swnet_boot wc=9u wp3=0.5u ; one gate for both top plates
XStp   vxp gt vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1           ; under 400 ohm at VCMI 0.60 V; sampling tau 0.6 ns
XStn   vxn gt vcmi vss sg13_lv_nmos w=4u l=0.13u ng=1

* PHI2: Cf flips to the output, Cs to the DAC level chosen by D
Xbfp   voutp gfp p2d p2b vddd vss valset_swnet_boot wc=14u      ; tracks the output
Xbfn   voutn gfn p2d p2b vddd vss valset_swnet_boot wc=14u
XSfp   bfp gfp voutp vss sg13_lv_nmos w=20u l=0.13u ng=4        ; 55 to 70 ohm at 0.4 to 0.8 V
XSfn   bfn gfn voutn vss sg13_lv_nmos w=20u l=0.13u ng=4
XSdpp  bsp vrefp sp spb vdda vss valset_swnet_tg wn=8u wp=16u     ; D = +1, 390 ohm at 0.8 V
XSdpn  bsn vrefn sp spb vdda vss valset_swnet_tg wn=8u wp=16u     ; 640 ohm at 0.4 V
Xbz    vcm gz sz szb vddd vss valset_swnet_boot wc=11.5u        ; D = 0, one gate for both plates
XSdzp  bsp gz vcm vss sg13_lv_nmos w=8u l=0.13u ng=2            ; 175 ohm at 0.6 V
XSdzn  bsn gz vcm vss sg13_lv_nmos w=8u l=0.13u ng=2
XSdnp  bsp vrefn sn snb vdda vss valset_swnet_tg wn=8u wp=16u     ; D = -1
XSdnn  bsn vrefp sn snb vdda vss valset_swnet_tg wn=8u wp=16u

* switch drivers and DAC decode
Xi1    p1b phi1 vddd vss sg13g2_inv_4
Xi1b   p1d p1b vddd vss sg13g2_inv_4
Xie    e1b phi1e vddd vss sg13g2_inv_2
Xieb   e1d e1b vddd vss sg13g2_inv_2
Xi2    p2b phi2 vddd vss sg13g2_inv_4
Xi2b   p2d p2b vddd vss sg13g2_inv_4
Xap    spb dp phi2 vddd vss sg13g2_nand2_2
Xapb   sp spb vddd vss sg13g2_inv_4
Xan    snb dn phi2 vddd vss sg13g2_nand2_2
Xanb   sn snb vddd vss sg13g2_inv_4
Xaz    sz dp dn p2b vddd vss sg13g2_nor3_2
Xazb   szb sz vddd vss sg13g2_inv_4

* core switch drivers
Xcd    phi1 comp holdc ls s1p s1n vap van vcm cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln
+      vddd vss valset_swnet_coredrv
.ends valset_swnet

* core switch drivers with the CLS break-before-make decode
* E and the plate-to-VCM switch each wait for the LS switch's own enable to fall, and the LS
* switch waits for both of theirs, so no two switches that share a CLS plate are on together.
* The core's mid-rail switches get bootstrapped gates, a constant Vgs of about 0.8 VDD.
* E opens one gate after LS: the vout that E carries past its target until then is what the
* damped phase must correct (about 0.16 V/ns at full scale), so the LS legs are wide and the
* slow legs (phi1, lsd) only time the turn-on, 25 ns later.
.subckt valset_swnet_coredrv phi1 comp holdc ls s1p s1n vap van vcm phi1d phi1b gcp gcn ghp ghn
+ gep gen glv glp gln vddd vss
Xp1    phi1b phi1 vddd vss sg13g2_inv_4
Xp1d   phi1d phi1b vddd vss sg13g2_inv_4
Xc1    compb comp vddd vss sg13g2_inv_1
Xc1d   compd compb vddd vss sg13g2_inv_4                   ; sinks the Cc gates' charge in 0.3 ns
Xh1    holdcb holdc vddd vss sg13g2_inv_1
Xh1d   holdcd holdcb vddd vss sg13g2_inv_1
Xl0    lsq ls vddd vss sg13g2_inv_1

* E enable ed = not(ls or phi1 or lsd), one stage from LS
XMen0  ed ls vss vss sg13_lv_nmos w=4u l=0.13u ng=2         ; sinks both E gates and their boost tops, 0.3 pC in 0.1 ns
XMen1  ed phi1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMen2  ed lsd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMep2  ep2 lsd vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1  ; series pull-up: E closes at PHI1's fall, 25 ns early
XMep1  ep1 phi1 ep2 vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMep0  ed ls ep1 vddd sg13_lv_pmos w=1.12u l=0.13u ng=1      ; LS device at the output, least LS load
Xe1    eb ed vddd vss sg13g2_inv_1                         ; boost bottoms to ground once the gates are down

* plate-to-VCM enable lvd = not(ls or lsd), one stage from LS
XMvn0  lvd ls vss vss sg13_lv_nmos w=3u l=0.13u ng=2        ; one boost, two 20 um gates
XMvn1  lvd lsd vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
XMvp1  vp1 lsd vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
XMvp0  lvd ls vp1 vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
Xv1    lvb lvd vddd vss sg13g2_inv_1

* LS switch: closes only once LS is high and both E's and the plate-to-VCM enables are low
Xs0    sn lsq ed lvd vddd vss sg13g2_nor3_1
Xs1    lsb sn vddd vss sg13g2_inv_1
Xs1d   lsd lsb vddd vss sg13g2_inv_4

* bootstrapped gates, each referred to the node its switch passes
Xbcp   s1p gcp compd compb vddd vss valset_swnet_boot wc=12u
Xbcn   s1n gcn compd compb vddd vss valset_swnet_boot wc=12u
Xbhp   s1p ghp holdcd holdcb vddd vss valset_swnet_boot wc=12u
Xbhn   s1n ghn holdcd holdcb vddd vss valset_swnet_boot wc=12u
Xbep   vap gep ed eb vddd vss valset_swnet_boot wc=12u
Xben   van gen ed eb vddd vss valset_swnet_boot wc=12u
Xblv   vcm glv lvd lvb vddd vss valset_swnet_boot wc=12u
Xblp   vap glp lsd lsb vddd vss valset_swnet_boot wc=12u
Xbln   van gln lsd lsb vddd vss valset_swnet_boot wc=12u
.ends valset_swnet_coredrv

* bootstrapped gate: g = in + VDD Cb/(Cb + Cg) while en is high, 0 otherwise
* Cb is charged to VDD while the switch is open. Every gate-source, gate-drain and
* drain-source voltage, and every PMOS well difference, stays within VDD. The NMOS gates
* on g rise to the input level plus VDD above the substrate; only their channel sees VDD.
.subckt valset_swnet_boot in g en enb vdd vss wc=10u wp3=2u
XCb    ct cb cap_cmim w={wc} l={wc}                                 ; boost cap, 4 to 6x the gate load
Cw_cb  cb vss {0.1*1.5e-3*wc*wc}                                    ; est. bottom plate, 10 %
XMp1   ct g vdd ct sg13_lv_pmos w=1u l=0.13u ng=1                   ; recharges Cb while g is low
XMp2   g gp ct ct sg13_lv_pmos w=3u l=0.13u ng=1                    ; Cb top onto the gate
XMp3   gp en vdd vdd sg13_lv_pmos w={wp3} l=0.13u ng=1                 ; holds XMp2 off while open, beats XMn4b at turn-off
XMn4a  gp en cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; starts XMp2 at turn-on
XMn4b  gp g cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1                 ; then holds its gate at cb
XMn1   cb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1                ; Cb bottom to ground while open
XMin   cb g in vss sg13_lv_nmos w=2u l=0.13u ng=1                   ; Cb bottom onto the input
* discharge into the driver, whose output sits at VDD while on: drain-source is the input level
XMn3   g vdd en vss sg13_lv_nmos w=3u l=0.13u ng=1                  ; cascode, gate at VDD
Cw_g   g vss 2f                                                     ; est. wire
.ends valset_swnet_boot

* transmission gate
.subckt valset_swnet_tg a b en enb vdda vss wn=1u wp=2u
XMn    a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp    a enb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends valset_swnet_tg

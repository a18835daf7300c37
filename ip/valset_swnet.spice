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

* PHI1: bottom plates track the input, top plates at VCMI until PHI1E falls
XSisp  vinp bsp p1d p1b vdda vss valset_swnet_tg wn=4u wp=8u     ; ~300 ohm, tau 0.4 ns with 100 ohm
XSifp  vinp bfp p1d p1b vdda vss valset_swnet_tg wn=4u wp=8u
XSisn  vinn bsn p1d p1b vdda vss valset_swnet_tg wn=4u wp=8u
XSifn  vinn bfn p1d p1b vdda vss valset_swnet_tg wn=4u wp=8u
XStp   vxp vcmi e1d e1b vdda vss valset_swnet_tg wn=2u wp=4u      ; small, charge on vx is common mode
XStn   vxn vcmi e1d e1b vdda vss valset_swnet_tg wn=2u wp=4u

* PHI2: Cf flips to the output, Cs to the DAC level chosen by D
XSfp   bfp voutp p2d p2b vdda vss valset_swnet_tg wn=10u wp=20u   ; ~120 ohm in the feedback path
XSfn   bfn voutn p2d p2b vdda vss valset_swnet_tg wn=10u wp=20u
XSdpp  bsp vrefp sp spb vdda vss valset_swnet_tg wn=8u wp=16u     ; D = +1
XSdpn  bsn vrefn sp spb vdda vss valset_swnet_tg wn=8u wp=16u
XSdzp  bsp vcm sz szb vdda vss valset_swnet_tg wn=8u wp=16u       ; D = 0
XSdzn  bsn vcm sz szb vdda vss valset_swnet_tg wn=8u wp=16u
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
.subckt valset_swnet_coredrv phi1 comp holdc ls s1p s1n vap van vcm phi1d phi1b gcp gcn ghp ghn
+ gep gen glv glp gln vddd vss
Xp1    phi1b phi1 vddd vss sg13g2_inv_4
Xp1d   phi1d phi1b vddd vss sg13g2_inv_4
Xc1    compb comp vddd vss sg13g2_inv_1
Xc1d   compd compb vddd vss sg13g2_inv_1
Xh1    holdcb holdc vddd vss sg13g2_inv_1
Xh1d   holdcd holdcb vddd vss sg13g2_inv_1
Xl0    lsq ls vddd vss sg13g2_inv_1
Xe0    en ls phi1 lsd vddd vss sg13g2_nor3_1
Xe1    eb en vddd vss sg13g2_inv_1
Xe1d   ed eb vddd vss sg13g2_inv_1
Xv0    vn ls lsd vddd vss sg13g2_nor2_1
Xv1    lvb vn vddd vss sg13g2_inv_1
Xv1d   lvd lvb vddd vss sg13g2_inv_1
Xs0    sn lsq ed lvd vddd vss sg13g2_nor3_1
Xs1    lsb sn vddd vss sg13g2_inv_1
Xs1d   lsd lsb vddd vss sg13g2_inv_1

* bootstrapped gates, each referred to the node its switch passes
Xbcp   s1p gcp compd compb vddd vss valset_swnet_boot
Xbcn   s1n gcn compd compb vddd vss valset_swnet_boot
Xbhp   s1p ghp holdcd holdcb vddd vss valset_swnet_boot
Xbhn   s1n ghn holdcd holdcb vddd vss valset_swnet_boot
Xbep   vap gep ed eb vddd vss valset_swnet_boot
Xben   van gen ed eb vddd vss valset_swnet_boot
Xblv   vcm glv lvd lvb vddd vss valset_swnet_boot
Xblp   vap glp lsd lsb vddd vss valset_swnet_boot
Xbln   van gln lsd lsb vddd vss valset_swnet_boot
.ends valset_swnet_coredrv

* bootstrap gate driver: while on, the gate rides Cb's charge over node a
* Cb charges to VDD while off. The PMOS wells ride on t, which is above VDD while on, and the gate
* pull-down is cascoded, so no device sees more than VDD.
.subckt valset_swnet_boot a g en enb vdd vss
XCb    t x cap_cmim w=12u l=12u                             ; 0.22 pF: Vgs about 0.8 VDD on a 20u gate
XMc    t g vdd t sg13_lv_pmos w=1u l=0.3u ng=1              ; charges Cb while off, long L: little leakage on
XMx0   x enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; Cb bottom to ground while off
XMgc   g vdd gn vss sg13_lv_nmos w=1u l=0.13u ng=1          ; cascode of the gate pull-down
XMg0   gn enb vss vss sg13_lv_nmos w=1u l=0.3u ng=1         ; gate pull-down, long L: little leakage on
XMgt   g p t t sg13_lv_pmos w=2u l=0.13u ng=1               ; Cb top to the gate while on
XMp1   p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; holds XMgt off while off
XMp2   p en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; turns XMgt on, then rides on a
XMxa   x g a vss sg13_lv_nmos w=1u l=0.13u ng=1             ; Cb bottom to a while on
Cw_g   g vss 5f                                             ; est. wire to the core
.ends valset_swnet_boot

* transmission gate
.subckt valset_swnet_tg a b en enb vdda vss wn=1u wp=2u
XMn    a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp    a enb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends valset_swnet_tg

* valset_swnet: sampling, flip-around and DAC switches with the CLS caps
.subckt valset_swnet vinp vinn vxp vxn voutp voutn clsbp clsbn vcm vcmi vrefp vrefn
+ phi1 phi1e phi2 dp dn vdda vddd vss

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
.ends valset_swnet

* transmission gate
.subckt valset_swnet_tg a b en enb vdda vss wn=1u wp=2u
XMn    a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp    a enb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends valset_swnet_tg

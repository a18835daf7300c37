* valset_core: two-stage amplifier with switched Miller compensation and CLS switches
.subckt valset_core vxp vxn vap van voutp voutn clsbp clsbn vcmfb vbn vbp vbcn vbcp vcm1ref
+ phi1 comp holdc ls vcm vdda vddd vss

* stage 1: telescopic NMOS pair, VCMI 0.65 V on the gates
XMt    tail vbn vss vss sg13_lv_nmos w=40u l=1u ng=8        ; 200 uA, 20x the IREF diode
XM1a   da vxp tail vss sg13_lv_nmos w=19.5u l=0.3u ng=4     ; 100 uA, gm/Id 15, gm1 1.5 mS for noise
XM1b   db vxn tail vss sg13_lv_nmos w=19.5u l=0.3u ng=4     ; matched to XM1a
XMc1a  s1n vbcn da vss sg13_lv_nmos w=8u l=0.2u ng=2        ; cascode, gm/Id 12, holds da near 0.45 V
XMc1b  s1p vbcn db vss sg13_lv_nmos w=8u l=0.2u ng=2        ; matched to XMc1a

* stage-1 loads: fixed part plus a part steered by the local CM loop
XMla   pa vbp vdda vdda sg13_lv_pmos w=25u l=0.5u ng=4      ; 75 uA at 0.27 V Vsd (100 uA as a diode), gm/Id 8
XMlb   pb vbp vdda vdda sg13_lv_pmos w=25u l=0.5u ng=4      ; matched
XMka   pa cmg vdda vdda sg13_lv_pmos w=6.25u l=0.5u ng=1    ; 25 uA at the load's density, 0 to 50 uA range
XMkb   pb cmg vdda vdda sg13_lv_pmos w=6.25u l=0.5u ng=1    ; matched
XMpca  s1n vbcp pa vdda sg13_lv_pmos w=20u l=0.2u ng=4      ; cascode, lifts stage-1 gain to ~150
XMpcb  s1p vbcp pb vdda sg13_lv_pmos w=20u l=0.2u ng=4      ; matched
Cw_s1p s1p vss 8f                                           ; est. wire
Cw_s1n s1n vss 8f                                           ; est. wire

* stage-1 local CM loop: two sense pairs against the stage-2 replica level
* A quarter of the load is steered: enough range for mirror errors, little loop gain.
XMct1  ct1 vbn vss vss sg13_lv_nmos w=1u l=1u ng=1          ; 5 uA
XMct2  ct2 vbn vss vss sg13_lv_nmos w=1u l=1u ng=1          ; 5 uA
XMs1   cmx s1p ct1 vss sg13_lv_nmos w=2u l=0.3u ng=1        ; senses s1p
XMr1   cmg vcm1ref ct1 vss sg13_lv_nmos w=2u l=0.3u ng=1    ; reference side
XMs2   cmx s1n ct2 vss sg13_lv_nmos w=2u l=0.3u ng=1        ; senses s1n
XMr2   cmg vcm1ref ct2 vss sg13_lv_nmos w=2u l=0.3u ng=1    ; reference side
XMdx   cmx cmx vdda vdda sg13_lv_pmos w=2.5u l=0.5u ng=1    ; dummy diode, keeps the pairs' drains alike
XMdy   cmg cmg vdda vdda sg13_lv_pmos w=1.25u l=0.5u ng=1   ; 5 uA at balance, mirrors 5x into XMka/XMkb

* stage 2: NMOS common source, PMOS sources set by the CMFB
XM2p   vap s1p vss vss sg13_lv_nmos w=6.9u l=0.3u ng=2      ; 230 uA at Vgs = stage-1 CM, gm2 ~1.5 mS
XM2n   van s1n vss vss sg13_lv_nmos w=6.9u l=0.3u ng=2      ; matched
XM3p   vap vcmfb vdda vdda sg13_lv_pmos w=36u l=0.3u ng=6   ; 230 uA, gm/Id 8, 0.2 V headroom at 1.08 V
XM3n   van vcmfb vdda vdda sg13_lv_pmos w=36u l=0.3u ng=6   ; matched
Cw_vap vap vss 10f                                          ; est. wire
Cw_van van vss 10f                                          ; est. wire

* switch drivers
Xi_c   compb comp vddd vss sg13g2_inv_2
Xi_cb  compd compb vddd vss sg13g2_inv_2
Xi_h   holdcb holdc vddd vss sg13g2_inv_1
Xi_hb  holdcd holdcb vddd vss sg13g2_inv_1
Xi_p   phi1b phi1 vddd vss sg13g2_inv_4
Xi_pb  phi1d phi1b vddd vss sg13g2_inv_4
Xi_l   lsb ls vddd vss sg13g2_inv_4
Xn_e   e ls phi1 vddd vss sg13g2_nor2_2
Xi_e   eb e vddd vss sg13g2_inv_4
Xn_l   lson e lsb vddd vss sg13g2_nor2_2
Xi_ln  lsonb lson vddd vss sg13g2_inv_4
Xi_lp  lsnd lsb vddd vss sg13g2_inv_4
Xi_lq  lsbd lsnd vddd vss sg13g2_inv_4
Xi_eb  ed eb vddd vss sg13g2_inv_4
Xi_lo  lsond lsonb vddd vss sg13g2_inv_4

* Miller Cc, switched at both plates so it keeps the PHI1 level while open
XScpt  s1p ccpt compd compb vdda vss valset_core_tg wn=2u wp=4u
XCcp   ccpt ccpb cap_cmim w=20u l=20u                       ; 0.6 pF, D-loop crossover ~100 MHz
XScpb  ccpb vap compd compb vdda vss valset_core_tg wn=2u wp=4u
XScnt  s1n ccnt compd compb vdda vss valset_core_tg wn=2u wp=4u
XCcn   ccnt ccnb cap_cmim w=20u l=20u                       ; matched
XScnb  ccnb van compd compb vdda vss valset_core_tg wn=2u wp=4u
Cw_ccb ccpb vss 12f                                         ; est. bottom plate
Cw_ccn ccnb vss 12f                                         ; est. bottom plate

* added Cc for HOLDC, closed only in that mode
XShpt  s1p chpt holdcd holdcb vdda vss valset_core_tg wn=1u wp=2u
XChp   chpt chpb cap_cmim w=20u l=20u                       ; 0.6 pF more for the E-phase load
XShpb  chpb vap holdcd holdcb vdda vss valset_core_tg wn=1u wp=2u
XShnt  s1n chnt holdcd holdcb vdda vss valset_core_tg wn=1u wp=2u
XChn   chnt chnb cap_cmim w=20u l=20u                       ; matched
XShnb  chnb van holdcd holdcb vdda vss valset_core_tg wn=1u wp=2u
Cw_chb chpb vss 12f                                         ; est. bottom plate
Cw_chn chnb vss 12f                                         ; est. bottom plate

* PHI1 reset: both stages shorted differentially, outputs and CLS plates to VCM
XSr1   s1p s1n phi1d phi1b vdda vss valset_core_tg wn=1u wp=2u
XSr2   vap van phi1d phi1b vdda vss valset_core_tg wn=4u wp=8u
XSrop  voutp vcm phi1d phi1b vdda vss valset_core_tg wn=4u wp=8u
XSron  voutn vcm phi1d phi1b vdda vss valset_core_tg wn=4u wp=8u

* CLS: E drives vout directly, LS puts the CLS cap between vap and vout
XSep   vap voutp ed eb vdda vss valset_core_tg wn=10u wp=20u       ; ~120 ohm into 1.8 pF
XSen   van voutn ed eb vdda vss valset_core_tg wn=10u wp=20u
XSbp   clsbp vcm lsbd lsnd vdda vss valset_core_tg wn=10u wp=20u   ; CLS plate to VCM in PHI1 and E
XSbn   clsbn vcm lsbd lsnd vdda vss valset_core_tg wn=10u wp=20u
XSlp   clsbp vap lsond lsonb vdda vss valset_core_tg wn=10u wp=20u ; break-before-make after E opens
XSln   clsbn van lsond lsonb vdda vss valset_core_tg wn=10u wp=20u
.ends valset_core

* transmission gate
.subckt valset_core_tg a b en enb vdda vss wn=1u wp=2u
XMn    a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMp    a enb b vdda sg13_lv_pmos w={wp} l=0.13u ng=1
.ends valset_core_tg

* valset_bias: reference diode and mirrors
* Every line has its own diode branch copied from IREF, so gating or kicking one block never moves
* another block's bias. vbn is the IREF diode itself and feeds only the core's static mirrors.
.subckt valset_bias iref vbz vbp vbcn vbcp vcm1ref vbref vdda vss

* reference diode
XMref  iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1        ; 10 uA, gm/Id ~12, long L for mirror accuracy
Cw_ir  iref vss 20f                                         ; est. wire to the core

* PMOS turn-round
XMn1   pd iref vss vss sg13_lv_nmos w=2u l=1u ng=1          ; 10 uA copy
XMp1   pd pd vdda vdda sg13_lv_pmos w=4u l=1u ng=1          ; PMOS diode for the sourced branches

* detector reference: own diode, the detector gates its tails and never this line
XMp2   vbz pd vdda vdda sg13_lv_pmos w=4u l=1u ng=1         ; 10 uA
XMn2   vbz vbz vss vss sg13_lv_nmos w=2u l=1u ng=1          ; detector reference diode
Cw_vbz vbz vss 20f                                          ; est. wire to the detector

* stage-1 fixed load bias
XMn3   vbp iref vss vss sg13_lv_nmos w=1u l=1u ng=1         ; 5 uA
XMp3   vbp vbp vdda vdda sg13_lv_pmos w=1.25u l=0.5u ng=1   ; 5 uA at the loads' density, 4 uA/um

* NMOS cascode gate: stacked diodes, the lower one sets the input pair's drain
XMp4   vbcn pd vdda vdda sg13_lv_pmos w=2u l=1u ng=1        ; 5 uA
XMc4   vbcn vbcn nc4 vss sg13_lv_nmos w=0.4u l=0.2u ng=1    ; cascode replica, 100 uA in 8u at 1/20
XMd4   nc4 nc4 vss vss sg13_lv_nmos w=0.8u l=0.5u ng=1      ; input drain near 0.4 V

* PMOS cascode gate: long-L diode leaves the load device about 0.2 V
XMn5   vbcp iref vss vss sg13_lv_nmos w=1u l=1u ng=1        ; 5 uA
XMp5   vbcp vbcp vdda vdda sg13_lv_pmos w=0.35u l=1u ng=1   ; Vsg ~0.87 V at 5 uA, load keeps 0.3 V

* stage-1 CM reference: replica of the stage-2 NMOS
XMp6   vcm1ref pd vdda vdda sg13_lv_pmos w=4u l=1u ng=1     ; 10 uA
XMr6   vcm1ref vcm1ref vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1   ; 230 uA in 6.9u/0.3u at 1/23

* CMFB reference: replica of the stage-2 PMOS source
XMn7   vbref iref vss vss sg13_lv_nmos w=1u l=1u ng=1       ; 5 uA
XMr7   vbref vbref vdda vdda sg13_lv_pmos w=0.7u l=0.3u ng=1     ; 230 uA in 36u/0.3u at 1/46, narrow-width corrected
.ends valset_bias

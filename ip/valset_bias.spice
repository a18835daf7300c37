* valset_bias: reference diode and mirrors
* Every line has its own diode branch copied from IREF, so gating or kicking one block never moves
* another block's bias. vbn is the IREF diode itself and feeds only the core's static mirrors.
.subckt valset_bias iref vbz vbp vbcp vcm1ref vdda vss

* reference diode
XMref  iref iref vss vss sg13_lv_nmos w=4u l=0.7u ng=1      ; 10 uA, gm/Id ~14, the core tail's 0.7 um
Cw_ir  iref vss 20f                                         ; est. wire to the core

* PMOS turn-round
XMn1   pd iref vss vss sg13_lv_nmos w=4u l=0.7u ng=1        ; 10 uA copy
XMp1   pd pd vdda vdda sg13_lv_pmos w=4u l=1u ng=1          ; PMOS diode for the sourced branches

* detector reference: own diode, the detector gates its tails and never this line
XMp2   vbz pd vdda vdda sg13_lv_pmos w=4u l=1u ng=1         ; 10 uA
XMn2   vbz vbz vss vss sg13_lv_nmos w=2u l=1u ng=1          ; detector reference diode
Cw_vbz vbz vss 20f                                          ; est. wire to the detector

* stage-1 fixed load bias
XMn3   vbp iref vss vss sg13_lv_nmos w=2u l=0.7u ng=1       ; 5 uA
XMp3   vbp vbp vdda vdda sg13_lv_pmos w=2.67u l=0.5u ng=1   ; 5 uA at the loads' density

* stage-1 CM reference: replica of the stage-2 NMOS
XMr6   vcm1ref vcm1ref vss vss sg13_lv_nmos w=1u l=0.7u ng=1    ; 10 uA, sets about 220 uA in XM2's 14u (narrow-width effect), at its 0.7 um

* PMOS cascode gate, riding on the stage-1 output level it must clear
* 20 uA into sc: 10 uA down the resistor into the vcm1ref diode, 10 uA through the cascode
* replica. The load's drain then sits 0.22 V over the stage-1 CM at every corner, and the load
* takes what is left of VDD.
XMp6   sc pd vdda vdda sg13_lv_pmos w=8u l=1u ng=2          ; 20 uA
XRc6   sc vcm1ref vss rppd w=0.5u l=42u b=0                 ; 22 kohm, 0.22 V at 10 uA: cascode vdss + 50 mV
XMp5   sc vbcp vbcp vdda sg13_lv_pmos w=2u l=0.2u ng=1      ; cascode replica, 100 uA in 20u at 1/10
XMn5   vbcp iref vss vss sg13_lv_nmos w=4u l=0.7u ng=1      ; 10 uA

.ends valset_bias

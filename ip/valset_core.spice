* valset_core: two-stage amplifier with switched Miller compensation and CLS switches
.subckt valset_core vxp vxn vap van voutp voutn clsbp clsbn s1p s1n vcmfb vbn vbp vbcp vcm1ref vcm
+ phi1 phi1b gcp gcn ghp ghn gep gen glv glp gln vdda vss

* stage 1: NMOS pair, no NMOS cascode
* The pair's drain sits Vgs1 + Vgs2 - VCMI over the tail. Both gate voltages fall with a fast process
* and heat, so VCMI is 0.60 V and stage 2 runs at 0.7 um to lift the stage-1 level: the pair's Vds
* stays within 10 mV of its Vdsat at ff, 1.08 V, 85 C, and there is no NMOS cascode.
XMt    tail vbn vss vss sg13_lv_nmos w=80u l=0.7u ng=16     ; 200 uA, 20x the IREF diode; 0.7 um: vdss 0.15 V for VCMI 0.60 V, ro enough for the E-phase CM margin (0.5 um gives 38 deg at ff_cold)
XM1a   s1n vxp tail vss sg13_lv_nmos w=40u l=0.4u ng=8    ; 100 uA, gm/Id 17, gm1 1.7 mS; Vds 0.28 V at tt
XM1b   s1p vxn tail vss sg13_lv_nmos w=40u l=0.4u ng=8    ; matched to XM1a

* stage-1 loads: fixed part plus a part steered by the local CM loop
XMla   pa vbp vdda vdda sg13_lv_pmos w=42.4u l=0.5u ng=8    ; 78 uA, 63 to 93 over corners, vdss 0.17 V
XMlb   pb vbp vdda vdda sg13_lv_pmos w=42.4u l=0.5u ng=8    ; matched
XMka   pa cmg vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2      ; 28 uA at tt, 0 to 75 uA range; the fixed part's density, so it clears ss_hot as XMla does
XMkb   pb cmg vdda vdda sg13_lv_pmos w=20u l=0.5u ng=2      ; matched
XMpca  s1n vbcp pa vdda sg13_lv_pmos w=20u l=0.2u ng=4      ; cascode, doubles stage-1 gain against the pair's ro
XMpcb  s1p vbcp pb vdda sg13_lv_pmos w=20u l=0.2u ng=4      ; matched
XCsp   s1p vss cap_cmim w=11.5u l=11.5u                     ; 0.2 pF: makes s1 the local CM loop's dominant pole
XCsn   s1n vss cap_cmim w=11.5u l=11.5u                     ; matched

* stage-1 cross-coupled pair: a negative conductance against the pair's output conductance
XMxa   s1n s1p vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1      ; 7.5 uA, -62 uS against the pair's 105 uS: stage-1 gain 36 at tt; 33 uS or more left at every corner
XMxb   s1p s1n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1      ; matched

* stage-1 local CM loop: two sense pairs against the stage-2 replica level
* A fifth of the load is steered, with range for the fixed part's 59 to 85 uA over corners.
XMct1  ct1 vbn vss vss sg13_lv_nmos w=2u l=0.7u ng=1        ; 5 uA
XMct2  ct2 vbn vss vss sg13_lv_nmos w=2u l=0.7u ng=1        ; 5 uA
XMs1   cmx s1p ct1 vss sg13_lv_nmos w=4u l=0.3u ng=1        ; senses s1p
XMr1   cmg vcm1ref ct1 vss sg13_lv_nmos w=4u l=0.3u ng=1    ; reference side
XMs2   cmx s1n ct2 vss sg13_lv_nmos w=4u l=0.3u ng=1        ; senses s1n
XMr2   cmg vcm1ref ct2 vss sg13_lv_nmos w=4u l=0.3u ng=1    ; reference side
XMdx   cmx cmx vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1      ; dummy diode, keeps the pairs' drains alike
XMdy   cmg cmg vdda vdda sg13_lv_pmos w=2.68u l=0.5u ng=1   ; mirrors 7.5x into XMka

* stage 2: NMOS common source, PMOS sources set by the CMFB
XM2p   d2p s1p vss vss sg13_lv_nmos w=14u l=0.7u ng=2       ; 217 uA at tt from the stage-1 level (vcm1ref replica), gm2 1.6 mS; 0.7 um lifts Vgs2 to 0.51 V; Vds 0.32 V, 0.08 over Vdsat
XM2n   d2n s1n vss vss sg13_lv_nmos w=14u l=0.7u ng=2       ; matched
XM4p   vap vbcn d2p vss sg13_lv_nmos w=56u l=0.3u ng=8      ; cascode, gm4 ro4 14: NMOS side 6 uS against XM3's 21 uS, so A0 rests on XM3; 56 um for vdss 0.14 V at the fast, hot corners
XM4n   van vbcn d2n vss sg13_lv_nmos w=56u l=0.3u ng=8      ; matched
XM3p   vap vcmfb vdda vdda sg13_lv_pmos w=72u l=0.6u ng=6   ; 217 uA from the CMFB, 0.6 um for 21 uS (stage-2 gain 57); 0.31 pF gate, k = 0.49 with the CMFB's 300 fF
XM3n   van vcmfb vdda vdda sg13_lv_pmos w=72u l=0.6u ng=6   ; matched

* stage-2 cascode bias
XMbc   vbcn vbp vdda vdda sg13_lv_pmos w=5.34u l=0.5u ng=1  ; 10 uA from the load bias, tracks the stage-1 load over corners
XMbd   vbcn vbcn rbc vss sg13_lv_nmos w=2.28u l=0.3u ng=1   ; XM4's current density (4.4 against 3.9 uA/um), so vbcn = Vgs4 + V(rbc)
XRbc   rbc vss vss rppd w=0.5u l=60u b=0                    ; 31 kohm, 0.30 V at 9.7 uA: XM2's Vds, 0.08 V over its Vdsat at tt

* Miller Cc: switched at the stage-1 plate, explicit nulling resistor, bottom plate on vap
* The switch gates are bootstrapped by their drivers to about 0.8 VDD over the switched node.
XScp   ccp gcp s1p vss sg13_lv_nmos w=20u l=0.13u ng=2      ; 75 ohm at ss_cold, under a tenth of Rz
XRzp   ccp czp vss rppd w=1u l=3.8u b=0                     ; 1.05 kohm (1.15 at wcs), 1.3 to 1.7/gm2 over corners: LHP zero near p2
XCcp   czp vap cap_cmim w=22.35u l=22.35u                   ; 0.75 pF: D-phase crossing 55 to 90 MHz over corners
XScn   ccn gcn s1n vss sg13_lv_nmos w=20u l=0.13u ng=2      ; matched
XRzn   ccn czn vss rppd w=1u l=3.8u b=0
XCcn   czn van cap_cmim w=22.35u l=22.35u

* added Cc for HOLDC, closed only in that mode
XShp   chp ghp s1p vss sg13_lv_nmos w=10u l=0.13u ng=2      ; 150 ohm at ss_cold
XRhp   chp chzp vss rppd w=1u l=2.4u b=0                    ; same nulling resistor
XChp   chzp vap cap_cmim w=20u l=20u                        ; 0.6 pF more for the E-phase load
XShn   chn ghn s1n vss sg13_lv_nmos w=10u l=0.13u ng=2
XRhn   chn chzn vss rppd w=1u l=2.4u b=0
XChn   chzn van cap_cmim w=20u l=20u

* PHI1 reset: both stages shorted differentially, outputs to VCM
* These only need to settle within PHI1, so plain gates at mid-rail serve.
XSr1n  s1p phi1 s1n vss sg13_lv_nmos w=4u l=0.13u ng=1      ; with XSr1p 5 kohm at 0.5 V, ss_cold: stage-1 gain under 5
XSr1p  s1p phi1b s1n vdda sg13_lv_pmos w=4u l=0.13u ng=1
XSr2n  vap phi1 van vss sg13_lv_nmos w=10u l=0.13u ng=2     ; with XSr2p 5.4 kohm at 0.6 V, ss_cold: PHI1 gain under 20
XSr2p  vap phi1b van vdda sg13_lv_pmos w=10u l=0.13u ng=2
XSrpn  voutp phi1 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2   ; with XSrpp 5.4 kohm at 0.6 V, ss_cold: 1.5 pF in 8 ns
XSrpp  voutp phi1b vcm vdda sg13_lv_pmos w=10u l=0.13u ng=2
XSrnn  voutn phi1 vcm vss sg13_lv_nmos w=10u l=0.13u ng=2
XSrnp  voutn phi1b vcm vdda sg13_lv_pmos w=10u l=0.13u ng=2

* CLS: E drives vout directly, then the CLS cap goes between vap and vout (gates bootstrapped)
XSep   voutp gep vap vss sg13_lv_nmos w=20u l=0.13u ng=2    ; 80 ohm at ss_cold into 1.8 pF
XSen   voutn gen van vss sg13_lv_nmos w=20u l=0.13u ng=2
XSbp   clsbp glv vcm vss sg13_lv_nmos w=20u l=0.13u ng=2    ; CLS plate to VCM in PHI1 and E, 80 ohm at ss_cold
XSbn   clsbn glv vcm vss sg13_lv_nmos w=20u l=0.13u ng=2
XSlp   clsbp glp vap vss sg13_lv_nmos w=20u l=0.13u ng=2    ; CLS plate to vap, 80 ohm at ss_cold
XSln   clsbn gln van vss sg13_lv_nmos w=20u l=0.13u ng=2
.ends valset_core

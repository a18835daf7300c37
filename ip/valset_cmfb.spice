* valset_cmfb: switched-capacitor common-mode feedback
* Sense caps are kept small so the CLS divider on vap stays high (about 0.1 pF of load a side).
.subckt valset_cmfb vap van vcm vbref vcmfb phi1 phi2 vdda vddd vss

* sense caps
XCsp   vcmfb vap cap_cmim w=8.2u l=8.2u                     ; 100 fF, half the stage-2 gate load
XCsn   vcmfb van cap_cmim w=8.2u l=8.2u                     ; matched
Cw_fb  vcmfb vss 10f                                        ; est. wire to the stage-2 gates

* refresh caps: charged to VCM - vbref in PHI1, across sense caps in PHI2
XCrp   rap rbp cap_cmim w=8.2u l=8.2u                       ; 100 fF, error halves each cycle
XCrn   ran rbn cap_cmim w=8.2u l=8.2u                       ; matched
XSa1p  rap vcm p1d p1b vdda vss valset_cmfb_tg
XSb1p  rbp vbref p1d p1b vdda vss valset_cmfb_tg
XSa2p  rap vap p2d p2b vdda vss valset_cmfb_tg
XSb2p  rbp vcmfb p2d p2b vdda vss valset_cmfb_tg
XSa1n  ran vcm p1d p1b vdda vss valset_cmfb_tg
XSb1n  rbn vbref p1d p1b vdda vss valset_cmfb_tg
XSa2n  ran van p2d p2b vdda vss valset_cmfb_tg
XSb2n  rbn vcmfb p2d p2b vdda vss valset_cmfb_tg
Cw_r   rbp vss 3f                                           ; est. bottom plate
Cw_rn  rbn vss 3f                                           ; est. bottom plate

* switch drivers
Xi1    p1b phi1 vddd vss sg13g2_inv_1
Xi1b   p1d p1b vddd vss sg13g2_inv_1
Xi2    p2b phi2 vddd vss sg13g2_inv_1
Xi2b   p2d p2b vddd vss sg13g2_inv_1
.ends valset_cmfb

* small transmission gate
.subckt valset_cmfb_tg a b en enb vdda vss
XMn    a en b vss sg13_lv_nmos w=2u l=0.13u ng=1            ; 100 fF settles within the phase at ss_cold, mid-rail
XMp    a enb b vdda sg13_lv_pmos w=4u l=0.13u ng=1
.ends valset_cmfb_tg

* valset_cmfb: common-mode feedback that senses the stage output and zeroes itself in PHI1
* What must be held is vout's common mode in the damped phase D, where vout is a floating island
* driven through the CLS cap. A loop that sensed vap would hold vap and leave vout off by whatever
* common mode the CLS cap carried from E, so the sense caps Cso sit on vout itself, in every phase,
* with no switch on the island side (the island keeps its charge across LS).
* PHI1: vout is reset to VCM by the core, and vcmfb is joined to the amplifier outputs (which the
* core shorts together), so the stage-2 PMOS sources are diode-connected and carry exactly what the
* stage-2 NMOS sink: vcmfb settles at the level that balances stage 2, and Cso stores VCM - vcmfb.
* PHI2: vcmfb floats on Cso. The loop then holds vout's CM within dVcmfb*/k of VCM, where
* dVcmfb* is the change of the balancing level between PHI1 and D and k = Cso/(Cso + stage-2
* gates), 0.49. No reference line: the stage-2 devices are their own replica at every corner.
* dVcmfb* is not small: the stage-1 level is lower in D than in PHI1 (11 mV at tt), and stage 2's
* gm turns that into a gate change that leaves vout's CM -86 to +55 mV off VCM over the corners
* (settle bench, runs/vout_cm.md), against an aim of 20 mV.
.subckt valset_cmfb vap van voutp voutn vcmfb phi1 vdda vddd vss

* output sense caps, counted in the output island
XCop   vcmfb voutp cap_cmim w=14.14u l=14.14u               ; 300 fF, k = 0.49 against 0.62 pF of stage-2 gates: pm_cm 52 deg at ss 1.32 V -20 C (40 with 150 fF)
XCon   vcmfb voutn cap_cmim w=14.14u l=14.14u               ; matched; each adds 0.3 pF to its half of the island
Cw_fb  vcmfb vss 10f                                        ; est. wire to the stage-2 gates

* PHI1 diode connection of the stage-2 PMOS sources: vcmfb sits 0.5 to 0.7 V, mid-rail
XSdp   vcmfb vap p1d p1b vdda vss valset_cmfb_tg            ; estimate: with the diode's 1/gm, vcmfb's 1.2 pF settles within PHI1 at ss_cold
XSdn   vcmfb van p1d p1b vdda vss valset_cmfb_tg            ; matched, so both outputs see the same switch

* phase drivers
Xi1    p1b phi1 vddd vss sg13g2_inv_1
Xi1b   p1d p1b vddd vss sg13g2_inv_1
.ends valset_cmfb

* transmission gate: about 3 kohm at ss_cold and 0.6 V (estimate); small, so its channel charge at
* PHI1's fall (about 1 fC, estimate) is a mV or so on vcmfb
.subckt valset_cmfb_tg a b en enb vdda vss
XMn    a en b vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp    a enb b vdda sg13_lv_pmos w=4u l=0.13u ng=1
.ends valset_cmfb_tg

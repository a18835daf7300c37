* VALSET small-signal frame: the blocks joined at their ports, the switches driven by their own
* drivers from the phase's logic levels
* The c_* parameters (0 or 1) set the phase. The summing nodes, the outputs and vcmfb have no
* DC path through capacitors, so each gets a very large resistor to its level for the bias only.
* vcmfb's level is where the CMFB's PHI1 diode leaves it, the stage-2 balance with vap at VCM,
* through a 0.16 Hz filter and 100 Mohm, so that path holds under 1% of the loop gain from 1 MHz,
* where the analysis starts. rshunt gives the floating plates of the open switches a DC path,
* without which the operating point falls back to a pseudo-transient one that never charges the
* filter.
.param c_phi1=0 c_phi1e=0 c_phi2=1 c_ls=1 c_comp=1 c_holdc=0 c_en=0 c_en1=1
.param vdm=0 idm=0 vcmac=0 icmac=0 rbias=10Meg

* supplies, bias and pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref vdda iref 10u
Vrp rp0 0 0.8
Rrp rp0 vrefp 25
Vrn rn0 0 0.4
Rrn rn0 vrefn 25
Vcm cm0 0 0.6
Rcm cm0 vcm 25
Vcmi cmi0 0 0.60
Rcmi cmi0 vcmi 25
Vip vip0 0 0.6
Rip vip0 vinp 100
Vin vin0 0 0.6
Rin vin0 vinn 100

* logic pins: the sequencer's outputs and the clocks, plain sources at the phase's levels
* Each source's DC value (the phase) is what the operating point and the sweeps see. Its PWL is
* only the precharge transient's (below): it starts in a state where every bootstrapped switch
* that is on in the phase is off, as each of them is in the real sequence before the phase (flip
* and DAC switches in PHI1, the Cc switches in E, the LS switches in PHI1 and E, E and the plate
* to VCM in D), and enters the phase at 1 ns. The detector's enable starts low too, as it is in
* PHI1: enabled at the transient's operating point, its latch sits metastable on a balanced
* summing node and the first time step fails (E at ss_hot).
.param tq=1n tq1=1.1n
Vc1 phi1 0 DC {c_phi1*vddd} PWL(0 0 {tq} 0 {tq1} {c_phi1*vddd})
Vc1e phi1e 0 DC {c_phi1e*vddd} PWL(0 0 {tq} 0 {tq1} {c_phi1e*vddd})
Vc2 phi2 0 DC {c_phi2*vddd} PWL(0 0 {tq} 0 {tq1} {c_phi2*vddd})
Vcls ls 0 DC {c_ls*vddd} PWL(0 {(1-c_ls)*vddd} {tq} {(1-c_ls)*vddd} {tq1} {c_ls*vddd})
Vccp comp 0 DC {c_comp*vddd} PWL(0 0 {tq} 0 {tq1} {c_comp*vddd})
Vch holdc 0 DC {c_holdc*vddd} PWL(0 0 {tq} 0 {tq1} {c_holdc*vddd})
Vcen en 0 DC {c_en*vddd} PWL(0 0 {tq} 0 {tq1} {c_en*vddd})
Vce1 en1 0 {c_en1*vddd}
Vdp dp 0 0
Vdn dn 0 0

* the blocks, broken at vx (differential loop) and at vcmfb (common-mode loop); the switch
* network's core drivers drive the core's gates, as in valset_top
Xbias iref vbz vbp vbcp vcm1ref vdda 0 valset_bias
Xsw vinp vinn xps xns voutp voutn clsbp clsbn vcm vcmi vrefp vrefn phi1 phi1e phi2 dp dn
+ comp holdc ls s1p s1n vap van cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln
+ vdda vddd 0 valset_swnet
Xcore xpc xnc vap van voutp voutn clsbp clsbn s1p s1n fbc iref vbp vbcp vcm1ref vcm
+ cphi1 cphi1b gcp gcn ghp ghn gep gen glv glp gln vdda 0 valset_core
Xcmfb vap van voutp voutn fbs phi1 vdda vddd 0 valset_cmfb
Xzcd xps xns en en1 phi2 zcdo vbz vdda 0 valset_zcd
Xzl zcdl zcdo vddd 0 sg13g2_inv_1

* bootstrap charge, bias only
* A bootstrap cap's top plate (ct, and the gate it holds while on) floats, so the operating point
* cannot know its charge. Each of the 15 bootstraps' ct gets a 1 MH inductor to a bench source
* bq_k: a short at DC that sets the charge, open in every sweep (6 Gohm at 1 kHz against the
* cap's 0.7 Gohm, 6 Tohm at 1 MHz), so the gate follows its node through the cap as it does in
* the stage. bq_k is read from the precharge transient, the whole stage's own mechanism: the logic
* pins step from the precharge state into the phase, each bootstrap that turns on lifts its
* gate onto its node, and ct at the transient's end is the level set for the sweeps. The
* inductors are set to VDDD for the transient's operating point (where a closed bootstrap pins
* ct to VDDD itself and an open one floats), so they carry no current into it.
.param bq1={vddd} bq2={vddd} bq3={vddd} bq4={vddd} bq5={vddd} bq6={vddd} bq7={vddd} bq8={vddd}
.param bq9={vddd} bq10={vddd} bq11={vddd} bq12={vddd} bq13={vddd} bq14={vddd} bq15={vddd}
Vbq1 bq1 0 {bq1}
Lbq1 xsw.xbip.ct bq1 1e6
Vbq2 bq2 0 {bq2}
Lbq2 xsw.xbin.ct bq2 1e6
Vbq3 bq3 0 {bq3}
Lbq3 xsw.xbt.ct bq3 1e6
Vbq4 bq4 0 {bq4}
Lbq4 xsw.xbfp.ct bq4 1e6
Vbq5 bq5 0 {bq5}
Lbq5 xsw.xbfn.ct bq5 1e6
Vbq6 bq6 0 {bq6}
Lbq6 xsw.xbz.ct bq6 1e6
Vbq7 bq7 0 {bq7}
Lbq7 xsw.xcd.xbcp.ct bq7 1e6
Vbq8 bq8 0 {bq8}
Lbq8 xsw.xcd.xbcn.ct bq8 1e6
Vbq9 bq9 0 {bq9}
Lbq9 xsw.xcd.xbhp.ct bq9 1e6
Vbq10 bq10 0 {bq10}
Lbq10 xsw.xcd.xbhn.ct bq10 1e6
Vbq11 bq11 0 {bq11}
Lbq11 xsw.xcd.xbep.ct bq11 1e6
Vbq12 bq12 0 {bq12}
Lbq12 xsw.xcd.xben.ct bq12 1e6
Vbq13 bq13 0 {bq13}
Lbq13 xsw.xcd.xblv.ct bq13 1e6
Vbq14 bq14 0 {bq14}
Lbq14 xsw.xcd.xblp.ct bq14 1e6
Vbq15 bq15 0 {bq15}
Lbq15 xsw.xcd.xbln.ct bq15 1e6

* next stage, its switch closed in PHI2 (a bench load: its gates are the bench's)
Vns nsg 0 {c_phi2*vddd}
Vnsb nsgb 0 {(1-c_phi2)*vddd}
XMnp voutp nsg nsp 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMpp voutp nsgb nsp vddd sg13_lv_pmos w=8u l=0.13u ng=1
XMnn voutn nsg nsn 0 sg13_lv_nmos w=4u l=0.13u ng=1
XMpn voutn nsgb nsn vddd sg13_lv_pmos w=8u l=0.13u ng=1
XCnp nsp vcm cap_cmim w=18.26u l=18.26u
XCnn nsn vcm cap_cmim w=18.26u l=18.26u
Rnp nsp vcm 1G
Rnn nsn vcm 1G

* loop breaks: voltage and current injection
Vzp xpc xps DC 0 AC {vdm}
Vzn xnc xns DC 0 AC {vdm} 180
Izp 0 xpc DC 0 AC {idm}
Izn 0 xnc DC 0 AC {idm} 180
Vzc fbc fbs DC 0 AC {vcmac}
Izc 0 fbc DC 0 AC {icmac}

* bias-only DC paths. The 1 MH inductors pin the summing nodes to VCMI at DC, so no leakage
* through rbias moves them (10 Gohm in the loop bench's low-frequency sweep let them fall to 0.25 V
* at ss 1.32 V -20 C, and the stage railed), and are open in every sweep (6 Gohm at 1 kHz); the
* resistors set the bias paths' loads and noise. The output keeps its resistors only: in E it is
* joined to vap, whose common mode the CMFB servo below sets, and a DC short to VCM there would
* fight the servo and starve the stage-2 PMOS sources.
Rxp xps vcmi {rbias}
Rxn xns vcmi {rbias}
Rop voutp vcm {rbias}
Ron voutn vcm {rbias}
Lxp xps vcmi 1e6
Lxn xns vcmi 1e6
* The CMFB bias servo is the deck's only behavioural source: Bfb senses vap, van and vcm without
* loading them and drives the bench node vfbn alone, which reaches the IP only through the 0.16 Hz
* filter and 100 Mohm. It drives VCM plus 1000 times vap's common-mode error, held within the
* supply, so vcmfb's row in the operating point's Newton matrix keeps the 100 Mohm's own term while
* an iterate rails the stage (a servo on vcmfb plus the error had none, and the E phase found no
* operating point at ss_cold); vap's common mode lands within (vcmfb - VCM) / 1000 plus the leakage
* into vcmfb times 100 Mohm over 1000 of VCM. Where the PHI1 diode holds vcmfb, the servo's 10 nA
* at most moves it by under 0.2 mV.
Bfb vfbn 0 V=min(max(v(vcm)+1000*((v(vap)+v(van))/2-v(vcm)),0),v(vdda))
Rff vfbn vfbf 1k
Cff vfbf 0 1m
Rfb fbs vfbf 100Meg
.option rshunt=1e12

* valset_core, extracted by Magic (hand-written case with known capacitances, in fF:
* vxp 6.0, vxn 5.7; s1p 32.0, s1n 31.4; vap 34.5, van 36.5; voutp 20.5, voutn 10.5;
* clsbp 9.75, clsbn 9.75; czp 10.5, czn 11.5; chzp 8.0, chzn 8.0)
.subckt valset_core vxp vxn vap van voutp voutn clsbp clsbn s1p s1n vcm vss
X0 s1p vxn tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u
+ pre_layout=0
X1 s1n vxp tail vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0
X2 czp vap cap_cmim l=22.35u w=22.35u
C0 vxp vss 5e-15
C1 vxn vss 4.7e-15
C2 vxp vxn 1e-15
C3 s1p vss 2e-14
C4 s1n vss 1.94e-14
C5 s1p s1n 2e-15
C6 s1p tail 8e-15
C7 tail s1n 8e-15
C8 vap vss 3e-14
C9 van vss 3.2e-14
C10 vap van 3e-15
C11 s1p vap 1.5e-15
C12 van s1n 1.5e-15
C13 voutp vcm 2e-14
C14 voutn vcm 1e-14
C15 voutn voutp 0.5f
C16 clsbp vss 9.75e-15
C17 clsbn vss 9.75e-15
C18 czp vss 1.0e-14
C19 czn vss 1.1e-14
C20 chzp vss 8e-15
C21 chzn vss 8e-15
C22 czp s1p 500a
C23 czn s1n 500a
.ends

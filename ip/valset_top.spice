* valset_top: the whole stage
* The sub-ADC's ladder has its own reference pins, so its current never shifts the DAC's levels.
.subckt valset_top vinp vinn voutp voutn vrefp vrefn vrefpa vrefna vcm vcmi iref
+ phi1 phi1e phi2 clk320 rst_n dcnt2 dcnt1 dcnt0 holdc vdda vddd vss

Xbias  iref vbz vbp vbcn vbcp vcm1ref vbref vdda vss valset_bias
Xsw    vinp vinn vxp vxn voutp voutn clsbp clsbn vcm vcmi vrefp vrefn phi1 phi1e phi2 dp dn
+      vdda vddd vss valset_swnet
Xcore  vxp vxn vap van voutp voutn clsbp clsbn vcmfb iref vbp vbcn vbcp vcm1ref phi1 comp holdc ls
+      vcm vdda vddd vss valset_core
Xcmfb  vap van vcm vbref vcmfb phi1 phi2 vdda vddd vss valset_cmfb
Xzcd   vxp vxn en_zcd en1 zcd vbz vdda vss valset_zcd
Xsadc  vinp vinn vrefpa vrefna phi1e phi2 dp dn dir vdda vddd vss valset_subadc
Xseq   phi1 phi1e phi2 clk320 rst_n zcd dir dcnt2 dcnt1 dcnt0 holdc ls comp en_zcd en1 vddd vss
+      valset_seq
.ends valset_top

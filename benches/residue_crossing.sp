VALSET residue at the crossings: the residue bench's inputs and the outer codes' zero residues
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* inputs: a warm-up conversion, then the residue bench's 12 with -0.2 and +0.2 V added, where
* D = -1 and +1 leave a zero residue, so the detector fires within a nanosecond of PHI2
Vd vd 0 PWL(0n 0.3 48n 0.3 48.2n -0.4 98n -0.4 98.2n -0.21 148n -0.21 148.2n -0.2 198n -0.2
+ 198.2n -0.19 248n -0.19 248.2n -0.105 298n -0.105 298.2n -0.095 348n -0.095 348.2n 0 398n 0
+ 398.2n 0.01 448n 0.01 448.2n 0.095 498n 0.095 498.2n 0.105 548n 0.105 548.2n 0.19 598n 0.19
+ 598.2n 0.2 648n 0.2 648.2n 0.21 698n 0.21 698.2n 0.4)
.param tstop=747.8n

.include $ROOT/benches/residue_run.inc
.end

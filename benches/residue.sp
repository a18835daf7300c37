VALSET residue: whole stage over the input range
.include $ROOT/benches/frame.inc
.include $ROOT/ip/valset_top.spice
.include $ROOT/build/valset_seq.spice

* inputs: a warm-up conversion, then 12: both ends, thresholds +/-5 mV, zero, and small residues
* of both signs (+/-20 mV at -0.21, -0.19, 0.01, 0.19 and 0.21 V)
Vd vd 0 PWL(0n 0.3 48n 0.3 48.2n -0.4 98n -0.4 98.2n -0.21 148n -0.21 148.2n -0.19 198n -0.19
+ 198.2n -0.105 248n -0.105 248.2n -0.095 298n -0.095 298.2n 0 348n 0 348.2n 0.01 398n 0.01
+ 398.2n 0.095 448n 0.095 448.2n 0.105 498n 0.105 498.2n 0.19 548n 0.19 548.2n 0.21 598n 0.21
+ 598.2n 0.4)
.param tstop=647.8n

.include $ROOT/benches/residue_run.inc
.end

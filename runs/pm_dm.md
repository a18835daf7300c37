# pm_dm attempts

The loop bench's D-phase margin at ss_cold is below 60 degrees on this integration, before and after
the Miller cap change. Its loop gain there is 9 at 1 MHz where the transient's D-phase decay implies
about 60: the flip switch between Cf and the output is nearly off in the bench's operating point.
The bench sets the core's switch gates at vboost over their nodes, but the switch network's own
bootstrapped gates (flip, DAC zero, input, top plate) have no charge on their boost caps at DC; the
flip gate sits at 0.94 V over an output at 0.60 V, 0.34 V of Vgs against a threshold near 0.5 V at
ss, -20 C.

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-24 | integrated stage as received (Cc 1 pF) | ngspice on the loop deck of `signoff sim signoff/valset.toml loop --corner ss_cold --schematic` with Cc at 1 pF | pm_dm 48.5 deg at 4.3 MHz, DC loop gain 8.9 |
| 1 | 2026-12-24 | Cc 0.75 pF, bootstrap pull-up 2 um, inv_4 core drivers | `signoff sim signoff/valset.toml loop --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 1 --out build/loop2` | tt 86.2, ss_hot 69.7, ff_cold 83.9 deg; ss_cold 53.6 deg at 4.9 MHz |
| 2 | 2026-12-24 | stage-1 CM sense pairs 12u/0.3u (trial, not kept: stage-1 CM stays 0.50 V against 0.54 V) | loop deck at ss_cold, edited copy | 54.0 deg at 4.9 MHz: no change |
| 3 | 2026-12-24 | operating-point print of the flip gate in the loop deck | loop deck at ss_cold with an echo of v(xsw.gfp) | gfp 0.940 V, voutp 0.600 V in the D configuration: the flip switch is off in the bench, not in the transient |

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

## The stage's own switch drivers in the loop benches (review W5), and the D decay (review V2)

From 2026-12-25 the loop benches (benches/dphase.inc with benches/loop.sp, and benches/core_loop.sp)
drive every switch gate from the stage's own drivers and bootstraps (valset_swnet and
valset_swnet_coredrv), fed by plain sources on the logic pins. Each bootstrap's charge comes from a
5 ns precharge transient from the state before the phase into the phase, and a 1 MH inductor holds
it for the operating point. The sweeps are as before. The closed bootstraps' gates over their nodes
at tt in D: Cc 1.019 V, LS 0.973 V, flip 1.069 V, against 1.012/0.996, 0.992/0.972 and
1.068/1.051 V in the settle transient's D phase at tt (the settle deck of
`signoff sim signoff/valset.toml settle --corner tt`, run by hand with the gates saved). The old
benches had 0.96 V on every gate.

tau_d_pred_ns is the D decay that the loop's crossing and margin predict for a two-pole loop
(benches/measure.py two_pole_decay). It is compared with the settle bench's tau_d_ns (V2's 30 % test).
All figures below are from the extracted core.

| # | Date | Change | Command and corner | Result (extracted core) |
|---|---|---|---|---|
| 4 | 2026-12-25 | loop bench as received, gates from B-sources | `signoff sim signoff/valset.toml loop --corner tt --out build/l0_tt` | pm_dm 75.5 deg at 60.1 MHz, pm_cm 63.7 deg, pm_hold 55.1 deg |
| 5 | 2026-12-25 | real drivers; the precharge read as ct's absolute level at the transient's end | `signoff sim signoff/valset.toml loop --corner tt --out build/l1_tt` (failed) | LS gate 1.21 V over vap: vap's common mode at the transient's end is not the operating point's. The charge is now read as ct over its node and set back over the node's own operating-point level |
| 6 | 2026-12-25 | real drivers, precharge as ct over its node | `signoff sim signoff/valset.toml loop --corner tt --out build/l1_tt` | pm_dm 75.1 deg at 59.9 MHz, pm_cm 66.9 deg (cm_e 66.9 at 61.4 MHz, was 63.7 at 77.1), pm_hold 45.7 deg (was 55.1) |
| 7 | 2026-12-25 | the same at the other corners | `signoff sim signoff/valset.toml loop --corner ss_hot,ss_cold,ff_cold -j 2 --out build/l1_c` | ss_cold pm_dm 75.2, ff_cold 76.3 deg; ss_hot failed: the E phase's precharge transient stopped at its first step (docs/failures.md) and the deck carried on with a meaningless operating point |
| 8 | 2026-12-25 | detector enable low before the phase in the precharge; the deck quits when a precharge transient stops or a bootstrap holds less than half or more than all of VDDD | `signoff sim signoff/valset.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/l2` | pm_dm 75.1 / 74.1 / 75.2 / 76.3 deg at tt / ss_hot / ss_cold / ff_cold (59.9 / 45.4 / 67.3 / 77.4 MHz); pm_cm 66.9 / 75.8 / 62.3 / 56.9 deg; pm_hold 45.7 / 43.3 / 44.2 / 48.4 deg; A0 64.2 / 59.6 / 64.5 / 68.4 dB, A0 beta 473 / 318 / 502 / 642; tau_d_pred_ns 1.41 / 2.00 / 1.25 / 1.01 |
| 9 | 2026-12-25 | core_loop with the core drivers and their precharge | `signoff sim signoff/valset_core.toml core_loop --corner tt --out build/c1_tt`, then `--corner ss_hot,ss_cold,ff_cold -j 2 --out build/c1_c` | core pm_dm 71.7 / 68.0 / 68.0 / 74.5 deg at tt / ss_hot / ss_cold / ff_cold (64.0 / 47.4 / 62.0 / 83.6 MHz); CI of 8192ea4 had 73.2, 69.4, 69.7 and 76.0 with B-sources |
| 10 | 2026-12-25 | V2's test: settle bench's tau_d_ns against the loop bench's tau_d_pred_ns (row 8), decay_ns as received | `signoff sim signoff/valset.toml settle --corner tt --out build/s0_tt` and `--corner ss_hot,ss_cold -j 2 --out build/s2` | tau_d 1.43 / 1.88 / 1.62 ns at tt / ss_hot / ss_cold against 1.41 / 2.00 / 1.25 predicted: +1.2 %, -6.0 %, +29.7 %. Against 1/(2 pi f_c) the same tau_d reads -46 % at tt. A two-mode fit of the D-phase error (by hand, not a bench figure) gives a pole pair at 1.5 to 1.6 ns and 53 to 60 MHz at tt, and 1.5 ns and 36 to 42 MHz at ss_cold |
| 11 | 2026-12-25 | decay_ns fits on an even 20 ps grid from the error's peak after COMP (docs/failures.md) | `python3 benches/measure.py settle settle.txt --skip 1` in the run folders of row 10 (the settle bench's post step on the same waveforms) | tau_d 1.41 / 1.86 / 1.52 ns at tt / ss_hot / ss_cold against 1.41 / 2.00 / 1.25 predicted: +0.2 %, -6.8 %, +21.6 %, within the 30 % at the three corners |
| 12 | 2026-12-26 | the core for the fast, hot corners (VCMI 0.60 V, stage 2 at 0.7 um, tail at 0.7 um), extracted; the frame's servo at VCM plus 1000 times the error; the detector's later stages off | `signoff sim signoff/valset.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/l16` | pm_dm 77.3 / 75.5 / 80.3 / 78.9 deg, pm_cm 58.5 / 69.9 / 59.6 / 47.7 deg, pm_hold 44.8 / 41.6 / 46.0 / 47.8 deg, A0 66.3 / 60.8 / 65.7 / 72.4 dB, A0 beta 527 / 341 / 524 / 764 at tt / ss_hot / ss_cold / ff_cold; no transient fallback |
| 13 | 2026-12-26 | the same at the fast, hot crossings | `signoff sim crossings/valset_crossings.toml loop --corner ff_hot_lowv,ff_hot_highv -j 2 --out build/l16x` | ff_hot_lowv: A0 55.1 dB, A0 beta 186 (49 with the core before), pm_dm 73.6, pm_cm 68.1, pm_hold 44.6 deg; ff_hot_highv: A0 62.8 dB, A0 beta 384, pm_dm 73.8, pm_cm 60.4, pm_hold 44.0 deg |

# residue_error attempts

The residue error at tt is proportional to the residue (about +0.6% of it), which points at a gain
error at the output rather than an offset. Attempts to remove it are recorded here, failures too.

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-23 | first whole-stage run, next stage sampled through a plain switch onto a grounded cap | scratch ngspice run of benches/residue.sp, tt | 2.93 mV, function_faults 0 |
| 1 | 2026-12-23 | next stage bottom-plate sampled at phi2n (22.0 ns), read across its cap | `signoff run signoff/valset.toml` (CI on a clean clone), tt | 2.50 mV, function_faults 0, supply 1083.6 uA |
| 2 | 2026-12-23 | sub-ADC strobe delayed by a kit delay cell so its kickback is not sampled | `signoff sim signoff/valset.toml residue --corner tt` | 2.59 mV: no change, so kickback is not the cause; reverted |

The error follows the residue's sign in every D segment (-2.6 mV at -FS, +1.9 mV at +FS, -1.3 mV
and +1.1 mV at the D = 0 ends), and the settle bench's slow tail at tt (15.9 ns to 0.8 mV, while
the output looks settled at 3 ns in the plot) suggests a slow settling component in D rather than a
capacitor ratio. The next attempt is to find that component (D-phase pole-zero doublet) with the
loop bench's closed-loop response.

## Closing the integrated stage at the corners (2026-12-24, schematic)

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 3 | 2026-12-24 | integrated stage as received | `signoff sim signoff/valset.toml residue --corner C --schematic --out build/res_C` | ss_hot 2.24 mV (LS 8.5 to 11.6 ns, D phase not finished), ss_cold 13.60 mV with 7 faults, ff_cold 1.26 mV (D = +1 -1.2 mV, D = -1 +1.2 mV) |
| 4 | 2026-12-24 | bootstrap pull-up 2 um in every bootstrapped gate, inv_4 drivers for COMP, E, LS, CLS plate; Cc 0.75 pF | same, `--out build/res2_C` | ss_hot 1.06 mV (LS 4.1 to 4.6 ns), ss_cold 13.75 mV with 6 faults, ff_cold 2.23 mV, now proportional to the input (-0.39 % of 2 Vin) |
| 5 | 2026-12-24 | top-plate bootstrap back to the 0.5 um pull-up (wp3 parameter) | settle at tt and ff_cold, `--out build/set3_C` | +FS final error tt -0.74 mV (-1.12 with 2 um, -0.20 as received), ff_cold -1.58 mV (-2.21, -1.07) |

ss_cold: the stage's own output is within 0.7 mV at 21.9 ns in every conversion of run 4 (vout -399.85,
-209.55, +189.31, +209.35, +398.25 mV for -0.4, -0.105, +0.095, +0.105, +0.4 V), but the next stage's
capacitor lags it by 5 to 13 mV: its two bench transmission gates (4u/8u at mid-rail, 1.08 V, -20 C)
charge 0.5 pF with a time constant of about 5 ns. The six faults there are that lag.

ff_cold and tt: the sub-ADC's latches strobe one inv_16 after PHI1E falls, and their kickback reaches
the input (13 to 25 mV differential at ss_hot, 0.3 to 0.5 ns after the edge) while the top-plate gate
is still falling (1.40 V at 73.4 ns, 0.52 V at 73.5 ns, conversion at 75 ns). The sampled charge then
depends on the race between the top-plate gate and the kick; sizing the top-plate driver moves the
error between a D-signed offset and a gain error. The strobe has to come after the top plate is open.
| 6 | 2026-12-24 | run 4 with the top-plate bootstrap at 0.5 um (branch head) | `signoff sim signoff/valset.toml residue --corner C --schematic --out build/res3_C` | tt 0.70 mV (D-signed, +-0.7 mV), ss_hot 0.87 mV, ff_cold 1.59 mV (D = +1 -1.24 to -1.59, D = -1 +1.18 to +1.58, D = 0 -0.27 % of the residue); no faults. ss_cold not rerun (run 4 stands) |

At ss_hot the +0.4 V conversion of run 6 (after +0.21 V) got its LS at 11.58 ns, the timeout, with a
0.40 V residue, and function_faults did not count it: the residue post command passes no --tmo.

## Drawn core in the whole stage (2026-12-24)

| # | Date | Change | Command and corner | Result (extracted core) |
|---|---|---|---|---|
| 7 | 2026-12-24 | extracted core, delayed sub-ADC strobe, bootstrapped next stage, CMFB switches 2/4 um | `signoff sim signoff/valset.toml residue --corner C --out build/r5_C` | tt 0.82 mV, ff_cold 0.65 mV (one LS from the timeout at -FS); ss_hot and ss_cold not read: the next stage's two edges crossed at ss |
| 8 | 2026-12-24 | next stage's clock edges from buf_8 | same, `--out build/r6_C` | ss_hot 0.94 mV, ss_cold 1.04 mV, no faulty conversion |

The errors at tt follow the residue in the D = 0 segment (-0.69 mV at -0.19 V, +0.82 mV at
+0.21 V): the gain error of runs/gain_error.md, not an offset.

## Cause and one more attempt (2026-12-24)

| # | Date | Change | Command and corner | Result (extracted core) |
|---|---|---|---|---|
| 9 | 2026-12-24 | CLS caps 2 pF (see runs/gain_error.md, G2) | ngspice on an edited copy of the deck of `signoff sim signoff/valset.toml mismatch --corner tt --samples 0`, read by `benches/measure.py gain`; `signoff sim signoff/valset.toml settle --corner ss_hot --out build/c2set_ss_hot` | tt residue_err 0.41 mV (0.80 with 1 pF), but settle 20.84 ns at ss_hot misses its row; the ss_cold residue run was stopped unfinished. Rejected |

The error is the charge the output holds when E opens (25 mV past the target at 0.168 V, tt),
which the damped phase corrects only through the CLS cap's share of the output node and A0 beta;
runs/gain_error.md has the runs that show it. The row stays pending at 1.04 mV (ss_cold; 0.99 mV at tt
in the clean-clone CI run of 6dfb41f).


## Loop gain from output resistance (2026-12-25)

| # | Date | Change | Command and corner | Result |
|---|---|---|---|---|
| 10 | 2026-12-25 | new core, CMFB on the island, E enable one gate from LS (e5dabda), core's schematic | `signoff sim signoff/valset.toml residue --corner tt --schematic --out build/res_tt` | 0.069 mV tt, supply 978 uA |
| 11 | 2026-12-25 | 10 with the references ramped with the supplies (efb1baa), extracted mirrored core | `signoff sim signoff/valset.toml residue --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/res4` | tt 0.056, ss_hot 0.158, ss_cold 0.237, ff_cold 0.045 mV; no faulty conversion; supply 724 to 1232 uA: met |
| 12 | 2026-12-25 | 11 with 300 fF CMFB sense caps | `signoff sim signoff/valset.toml residue --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/res4c` | tt 0.064, ss_hot 0.120, ss_cold 0.232, ff_cold 0.037 mV; no faulty conversion; supply 725 to 1221 uA: met |

runs/gain_error.md gives the reading. The row leaves signoff/pending.

## Fast, hot crossings (2026-12-25)

The row `residue_error_fast_hot` of crossings/valset_crossings.toml runs benches/residue_crossing.sp
(the residue bench's inputs with -0.2 and +0.2 V added) at ff, 85 C, bcs, at 1.32 V and 1.08 V.

| # | Date | Change | Command and corner | Result (extracted core) |
|---|---|---|---|---|
| 13 | 2026-12-25 | core of b14c2d9 | `signoff sim crossings/valset_crossings.toml residue_crossing --corner C --out build/rc0_C` | ff_hot_highv 1.70 mV, ff_hot_lowv 2.82 mV with 2 faulty conversions (LS from the timeout at -0.105 and +0.105 V): missed |
| 14 | 2026-12-25 | D1: VCMI 0.60 V, pair at 0.6 um, tail at 0.5 um, stage 2 at 0.7 um | the same command on a copy of the tree with the change, `--schematic` | 0.355 mV ff_hot_highv, 0.638 mV ff_hot_lowv (core's schematic); settle 19.7 ns at ss_hot (`signoff sim signoff/valset.toml settle --corner ss_hot --schematic`): rejected for settle's margin |
| 15 | 2026-12-25 | E1: pair back at 0.4 um, stage 2 11 um / 0.7 um, tail 0.5 um | `signoff sim signoff/valset.toml loop --corner ff_cold` on the redrawn core | pm_cm 37.7 deg at ff_cold, extracted, against 45: rejected (docs/failures.md) |
| 16 | 2026-12-25 | E3: E1 with the tail at 0.7 um, nulling resistor 4.0 um | `signoff sim crossings/valset_crossings.toml residue_crossing --corner C`; settle at tt and ss_hot | 0.418 mV ff_hot_highv, 0.726 mV ff_hot_lowv, extracted; settle 19.67 ns ss_hot, 15.35 ns tt: rejected for settle (docs/failures.md) |
| 17 | 2026-12-26 | E5: stage 2 14 um / 0.7 um, nulling resistor 3.8 um, tail 0.7 um, VCMI 0.60 V; core redrawn and extracted | `make crossings CROSSINGS_JOBS=8` (residue_crossing at both crossings) | 0.420 mV ff_hot_highv, 0.728 mV ff_hot_lowv, no faulty conversion: met; the four sign-off corners in the CI run (README) |

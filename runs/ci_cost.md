# CI cost: core-minutes of a whole sign-off run

The plan's budget is 200 core-minutes for the whole `signoff run` of every configuration, with no
bench run over 20 minutes (CI about 30 minutes on 8 cores, inside the two-hour limit on 2). CI
prints each run's minutes and the total (.ci/bench_minutes.py, from the run folders' file times).
The same benches cost 166, 195 and 218 core-minutes in three clean-clone CI runs of 2026-12-24, so a
run's cost moves by about 15 % with the machine's load.

## Clean-clone CI of 7367c1d (2026-12-24), by bench

| Bench | Runs | Core-minutes |
|---|---|---|
| mismatch | 30 samples at tt, 147.8 ns each | 104.9 |
| residue | 4 corners, 647.8 ns each | 57.7 |
| startup | 4 corners, 247.8 ns each | 22.1 |
| settle | 4 corners, 147.8 ns each | 13.9 |
| planted CLS fault | the residue deck at tt | 11.5 |
| held | tt, two transients of 97.8 ns | 4.3 |
| loop, noise | AC, 4 corners each | 3.4 |
| total | | 217.8 |

## Levers tried

| # | Change | Command and corner | Result | Kept |
|---|---|---|---|---|
| 1 | mismatch deck from an operating point at full supply (no ramp), two conversions with no warm-up | copy of the mismatch run folder, `ngspice -b run.sp`, tt, nominal, 2026-12-24 | the first conversion is 10.3 mV off (LS 0.6 ns late): the switched-capacitor CMFB's floating node starts at 0 V and its error halves each cycle | no |
| 2 | every clock shifted by 25 ns so the warm-up is only the amplification phase under the supply ramp (122.8 ns a run) | same, tt, nominal | the first whole conversion's LS comes from the timeout, 19 mV off; the second is 1.8 ns late | no |
| 3 | mismatch deck at reltol 3e-4 | same, tt, nominal | gain error +0.440 % against +0.447 % at 1e-4; 3970 time points against 5560 | no (4 is cheaper) |
| 4 | mismatch deck at reltol 1e-3 | same, tt, nominal; then `signoff sim signoff/valset.toml mismatch --corner tt --samples 30 -j 2` | nominal +0.438 % against +0.447 %, residues within 0.02 mV; 30 samples: 3-sigma span -0.114 to +0.890 % against -0.110 to +0.903 % at 1e-4 (CI of 6dfb41f), function faults alike; 40.1 core-minutes for the 30 samples (1.2 to 1.6 min a sample, two runs sharing the machine with four others) against 104.9 | yes |
| 5 | residue deck at reltol 1e-3 | `signoff sim signoff/valset.toml residue --corner ss_cold`, deck edited for the run | residue_err 1.073 mV against 1.042 mV at 1e-4; the -FS input's LS moves from 3.67 to 4.06 ns and its residue by 0.28 mV: the detector's edge is not resolved at this tolerance on a large step; 5.7 min against 14 | no |
| 6 | startup deck at reltol 1e-3 | `signoff sim signoff/valset.toml startup --corner tt,ss_hot,ss_cold,ff_cold -j 2`, deck edited for the run | startup_cycles 1, 1, 1, 2 as at 1e-4 (CI of 6dfb41f); each conversion's error within 0.03 mV of that run's; 2.0 to 2.4 min a corner against 5.2 to 5.8 | yes |

The detector's edge on a large step (row 5) is why residue, settle and held stay at 1e-4: their
figures are read near the edge or on steps of up to full scale. The mismatch bench's steps are
+/-0.17 V, and the start-up bench counts conversions to a 4 mV band.

At ss_cold the residue, settle and start-up decks take their operating point from ngspice's
transient fallback ("Transient op started"), at either tolerance: the review's V10, still open.

## Clean-clone CI of f332024 (2026-12-24), by bench

Exit 0, 36 minutes on 8 cores. The stage's config ended SIGNOFF OPEN, the core's SIGNOFF PASS.

| Bench | Core-minutes |
|---|---|
| residue, 4 corners | 62.4 |
| mismatch, 30 samples at reltol 1e-3 | 51.6 |
| settle, 4 corners | 14.0 |
| planted CLS fault (residue at tt) | 13.9 |
| planted Cf fault (residue at tt) | 13.8 |
| model, 4 corners | 11.4 |
| startup, 4 corners at reltol 1e-3 | 11.0 |
| held | 4.7 |
| loop, noise | 3.4 |
| flow | 1.0 |
| logic and the planted logic fault | 0.0 |
| core_loop (signoff/valset_core.toml) | 0.2 |
| total | 187.4 |

The longest run was 16.3 minutes. A command bench is counted by its wall time: the model bench runs
its three decks side by side (152 to 249 s of ngspice CPU a corner in the runs of 2026-12-24, against
155 to 191 s of wall time here) and the flow two OpenROAD threads, so the cores spent are about 3
core-minutes more than the count, about 190. Since the model's rework from block runs (W3,
2026-12-25) the model bench runs five decks, two at a time: 108 to 119 s of wall time and 187 to 194 s
of ngspice CPU a corner (`signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold
-j 1 --out build/m2`, outside CI).

A second clean-clone CI, of 9122a01 (docs changed only), gave the same figures in 37 minutes and
198.7 + 0.2 core-minutes by the count (longest run 17.8 min), about 202 with the parallel decks: the
budget holds with no margin, so V6 stays open in docs/review.md.

## New core (2026-12-25)

Two clean-clone `bash .ci/run` on the new core, CMFB and benches, counted by .ci/bench_minutes.py:

| Run | Minutes on 8 cores | Stage's benches | Core's | Longest run | Largest items |
|---|---|---|---|---|---|
| b17d8f1 | 34 | 176.7 | 0.2 | 16.7 min (residue, ff_cold) | residue 61.0, mismatch 48.3, the two circuit faults' residue runs 13.4 each |
| 240659d (model step deck ramped, docs) | 34 | 170.3 | 0.2 | 14.7 min | residue 54.0, mismatch 45.0, faults 14.4 and 14.1 |
| 8192ea4 (review pass: comments, a test, docs) | 35 | 175.1 | 0.2 | 15.2 min | same figures as 240659d |

The parallel decks of the model bench and the flow's two threads add about 3 core-minutes to what
was spent, about 174 in the second run, under the budget of 200; the
planted faults' residue reruns (28.5 counted) are the next lever.


## Detector with offset storage, switch replicas, faults on the nominal mismatch deck (2026-12-25)

Two clean-clone `bash .ci/run`, counted by .ci/bench_minutes.py. The two planted circuit faults
now fail the project's row gain_error_nominal, which reruns only the nominal mismatch deck.

| Run | Minutes on 8 cores | Stage's benches | Core's | Longest run | Largest items | Verdict |
|---|---|---|---|---|---|---|
| b851c9c | 23 | 163.8 | 0.7 | 13.9 min | residue, mismatch | SIGNOFF FAIL: the noise bench's precharge transient stopped at ss_hot (docs/failures.md) |
| 46aa5a8 (noise precharge at 0.005 ns) | 23 | 165.1 | 0.8 | 15.0 min (residue) | residue 54.7, mismatch 45.5 (30 samples and the nominal), model 16.4, settle 12.0, startup 11.7, loop 9.8, zcd_mm 5.2 (30 samples), held 4.6, the two circuit faults 1.5 and 1.4, noise 1.3, flow 0.9 | SIGNOFF OPEN (model_agreement, zcd_offset pending); core SIGNOFF PASS |
| 60c2b04 (review pass: the seq bench, which CI does not run, and docs) | 24 | 172.8 | 0.7 | 14.9 min (residue) | every figure equal to 46aa5a8's | SIGNOFF OPEN, as above; core SIGNOFF PASS; exit 0 |

The model bench runs two decks side by side at each corner, so it spends about twice its counted
16.4 core-minutes, and the flow runs two OpenROAD threads: about 183 spent in all, against 165.9 counted.

## The core for the fast, hot corners (2026-12-26)

Four clean-clone `bash .ci/run`, counted by .ci/bench_minutes.py.

| Run | Minutes on 8 cores | Stage's benches | Core's | Longest run | Largest items | Verdict |
|---|---|---|---|---|---|---|
| b0a5939 | 57 | 198.1 | 0.7 (core_loop at ss_hot counted 0.0: its log stopped at the time-out) | 19.1 min (residue) | residue 69.4, mismatch 55.6, settle 16.9, loop 14.6, startup 12.5, model 10.9 (every corner stopped at its loop deck) | SIGNOFF OPEN on the stage, with model_agreement and sfdr not measured (the model bench's loop deck ended with a segmentation fault: docs/failures.md); core SIGNOFF FAIL: core_loop at ss_hot unfinished after 30 minutes; exit 1 |
| 191c607 (nodeset in the loop bench alone, core loop precharge at 0.005 ns, pending reasons) | 33 | 233.0 | 1.4 | 20.1 min (residue at ff_cold) | residue 75.4, mismatch 61.2 (30 samples and the nominal), model 26.4, loop 20.2, settle 19.0, startup 12.7, zcd_mm 5.7, held 5.6, noise 2.2, the two circuit faults 1.7 each, flow 1.1 | SIGNOFF OPEN (model_agreement and zcd_offset pending); core SIGNOFF PASS; exit 0 |
| 4ab6db6 (documents, plots and model/params_tt.json only) | 33 | 231.3 | 1.4 | 18.6 min (residue) | residue 71.0, mismatch 58.9, model 29.1, loop 21.9, settle 17.3, startup 13.5, held 6.0, zcd_mm 5.7, noise 3.0, flow 1.1 | every figure equal to 191c607's; SIGNOFF OPEN, as above; core SIGNOFF PASS; exit 0 |
| 8619b36 (documents only) | 27 | 191.4 | 1.7 | 15.7 min | residue 59.7, mismatch 49.4, model 23.4, loop 17.3, settle 13.4, startup 11.6, held 5.1, zcd_mm 5.1, noise 2.2, the two circuit faults 1.6 each, flow 1.0 | every figure equal to 191c607's; SIGNOFF OPEN (model_agreement, zcd_offset), core SIGNOFF PASS; exit 0 |

In the run of 191c607, two of the datasheet's plot runs (the residue bench at tt and the loop bench)
shared the machine for its first quarter hour; the run of 4ab6db6 had the machine to itself and
counted nearly the same. The run of 8619b36 counted 191.4 + 1.7; the model bench's two decks side by
side spend about 6 core-minutes more than its count (6.4 to 7.9 ngspice core-minutes a corner
against 4.3 to 5.3 minutes of wall time in the runs of 2026-12-26, runs/model_agreement.md), about
198 spent, within 200 with no margin; the runs of 191c607 and 4ab6db6 were over it (docs/review.md,
V6 and R11).

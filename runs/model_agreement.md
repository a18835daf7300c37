# model_agreement attempts

Row: settle_gap_pct = |settle_ns (model) - settle_tr_ns (transistors)| / settle_tr_ns, at most 15 % at
every corner, aim 5 %. The transistors' figure is the bench's own whole-stage +FS step
(`step.sp` in the run folder). Attempts 0 to 3 ran on the netlist of head 491ad29 (only tests and
the flow came in with the merge of main, so that head's transistor figures held for them).

Bench command (one corner per run while designing):
`signoff sim signoff/valset.toml model --corner C -j 1 --out build/NAME`

| # | Date | Change | Command, corner | settle_ns model / transistors / gap: tt; ss_hot; ss_cold; ff_cold | Kept |
|---|---|---|---|---|---|
| 0 | 2026-12-24 | base model: E phase a two-pole loop (E-loop AC) capped at the slew i3 / C_load; D phase a second-order step at the D-loop AC from rest | head 491ad29, `... model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m7` | 13.63 / 13.51 / 0.9 %; 18.03 / 19.06 / 5.4 %; 15.12 / 17.39 / 13.1 %; 11.00 / 7.80 / 41.0 % | base |
| 1 | 2026-12-24 | D phase starting at the integrator's rate instead of from rest (earlier designer) | head before 491ad29, same command, four corners | gaps 5.1 %; 10.4 %; 16.2 %; 33.7 % (settle figures not kept) | dropped: worse at the slow corners, ff_cold still out |
| 2 | 2026-12-24 | E-phase slew from the E loop stepped alone in the dphase.inc configuration (0.28 to 0.45 V/ns) instead of i3 / C_load (earlier designer) | head before 491ad29, same command, four corners | gaps 2.0 %; 8.9 %; 21.6 %; 38.6 % (settle figures not kept) | dropped: the isolated loop slews two to three times faster than the whole stage |
| 0' | 2026-12-24 | base again after merging main (c1b5fa8: only the capacitor reader moved to model/netlist_caps.py) | `... model --corner tt -j 1 --out build/b_tt`; `... --corner ff_cold -j 1 --out build/b0` (b0 at 4ef6df3) | 13.63 / 13.51 / 0.9 %; -; -; 11.00 / 7.80 / 41.0 % | base (reproduces 0) |
| 0'' | 2026-12-24 | bench after the reader change and the parameter file's source key (9ed1ad0); wrote model/params_tt.json | `... model --corner tt -j 1 --out build/b_tt2` | 13.63 / 13.51 / 0.9 %; -; -; - (ngspice 152 core-seconds; ff_cold 202 in build/b0) | base |
| 3 | 2026-12-24 | E phase: the output slope may grow no faster than the second stage turns the stage-1 slew into current, du/dt <= gm2 I_tail / (C_s1 C_L) (Thesis 2.3.1, the two-stage Miller amplifier's stages; Lecture notes, slewing of the two-stage amplifier), gm2 and I_tail from the loop deck's D operating point (M2 and the tail devices' gm and ids, echoed in a copy of each corner's loop deck, 15 s a corner), C_s1 and C_L from the netlist's caps | loop decks copied from build/m7 with two echoes (`cd build/lx_C && ngspice -b run.sp`), then the model on build/m7's parameters with the limit (a scratch script, not committed) | 13.63 / 13.51 / 0.9 %; 18.03 / 19.06 / 5.4 %; 15.12 / 17.39 / 13.1 %; 11.00 / 7.80 / 41.0 % (limit 0.98, 0.55, 0.63, 1.67 V/ns^2) | dropped: the limit never binds; the transistors' slope grows at about 0.14 V/ns^2 at ff_cold, ten times below it |
| 4 | 2026-12-25 | W3's rework (5115983 before its last sweep change): beta and the island from a 10 kHz DC run of the D configuration; E as two states, C1 ds/dt = i_pair(vx) - i_load(s) and C_E dv/dt = 2 i_2(s), with i_load and i_2 from the E configuration's DC sweep (output held, vap to van 0 V) and C1 from a charge step on the summing node; D as the D configuration's own step (a charge onto the island); the detector's delay and threshold from the bench's detector deck as before | `signoff sim signoff/valset.toml model --corner tt -j 1 --out build/m1_tt`; `... --corner ss_hot,ss_cold,ff_cold -j 1 --out build/m1_c` (extracted core) | 10.45 / 10.59 / 1.3 %; 13.99 / 13.65 / 2.5 %; 10.48 / 12.87 / 18.6 %; 8.40 / 11.80 / 28.8 % | kept, with 5 |
| 5 | 2026-12-25 | 4 with the DC sweep taken from 0 mV outwards on one side and mirrored (at ss_cold the sweep from -160 mV read +0.106 V at +2 mV against -0.052 V at -2 mV: the cross-coupled pair's second state) | `signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m2` (extracted core; 1.8 to 2.0 minutes of wall time and 3.1 to 3.2 ngspice core-minutes a corner) | 10.45 / 10.59 / 1.3 %; 13.99 / 13.65 / 2.5 %; 10.48 / 12.87 / 18.6 %; 8.40 / 11.80 / 28.8 % | kept: met at tt and ss_hot, missed at ss_cold and ff_cold |
| 6 | 2026-12-25 | 5 with the E configuration's DC sweep taken at the E phase's common modes: a block run (`ecm`: switch network, core, CMFB and detector on their own drivers and bootstraps, benches/dphase.inc, through PHI1 and the flip into E with the +FS input and code, no sequencer) gives the summing node's and vap's common modes, averaged from the flip's kick to vx's crossing; the swing deck moves VCMI and the servo's VCM to them by currents into the pins (vap trimmed on two operating points, fails beyond 3 mV); loop, swing and D-step decks still on dphase_ideal.inc | `signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m6` (extracted core; 104 to 120 s of wall time a corner) | 10.43 / 10.59 / 1.6 %; 13.72 / 13.65 / 0.5 %; 9.75 / 12.87 / 24.3 %; 8.48 / 11.80 / 28.2 % | kept (the block run and its figures); missed at ss_cold and ff_cold |
| 6f | 2026-12-25 | 6 with the loop, swing and D-step decks on benches/dphase.inc: the stage's own drivers and bootstraps drive every gate, each bootstrap precharged by a 5 ns transient into the deck's phase and held by its 1 MH inductor (the loop deck precharges into D and again into E for the E island run); no B-source of the model's decks drives an IP net | `signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m7` (extracted core; 135 to 152 s of wall time a corner: the block decks' thread, 148 s at tt, now outlasts the step deck's 100 s) | 10.40 / 10.59 / 1.8 %; 13.47 / 13.65 / 1.3 %; 12.01 / 12.87 / 6.7 %; 8.46 / 11.80 / 28.4 % | kept: the bench as committed; model/params_tt.json from build/m7 at tt |
| 7 | 2026-12-25 | 6f with stage 1's common mode also held at the E run's level in the sweep (the same current into both stage-1 outputs, trimmed by Newton steps on four operating points) | `signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m8`, stopped after tt | tt: no figure: the trim left stage 1 at 0.362 V against 0.405 V asked and vap at 0.619 against 0.611 V, the sweep's operating point at -5 mV failed (timestep too small at iref), and the points that ran read a starved stage (-0.22 V and 65 uA at 160 mV) | dropped: stage 1's local CM loop is too stiff and too nonlinear to be moved by a DC current; not committed |
| 8 | 2026-12-26 | the core for the fast, hot corners; the loop, ecm, swing and D-step decks on a copy of benches/dphase.inc whose next-stage switch is benches/frame.inc's (a 6 um NMOS on its own bootstrap from PHI2, precharged as the stage's, two more bq inductors) in place of dphase.inc's transmission gate | head 4ea9b43 with the change, `signoff sim signoff/valset.toml model --corner ss_cold -j 1 --out build/a8`; `... --corner tt,ss_hot,ff_cold -j 3 --out build/a8b` (extracted core) | tt: no figure (the loop deck's precharge transient stopped, time step too small at vddd); 16.09 / 13.75 / 17.0 %; 11.44 / 14.65 / 21.9 %; ff_cold: no figure (the ecm deck ran past 8 minutes) | dropped: ss_hot out, tt and ff_cold not run through; not committed |
| 9 | 2026-12-26 | the bench as committed, with D a single exponential from the D start toward the static error at the closed loop's slowest pole of the D loop's crossing and margin (benches/measure.py two_pole_decay, review V2) in place of the D configuration's step | the parameter files of build/a1 (tt, ss_hot, ff_cold) and build/a0 (ss_cold) below, a scratch script, not committed | 12.07 / 10.23 / 18.0 %; 14.75 / 13.75 / 7.3 %; 14.60 / 14.65 / 0.3 %; 10.06 / 8.17 / 23.2 % | dropped: at tt and ff_cold the stage's D decays faster than the loop's slowest pole |
| 10 | 2026-12-26 | attempt 8's D-step deck at ss_cold (the next stage's gate held 0.95 V over the output by a source, not its bootstrap) with stage 1's CM reference, vcm1ref, raised 23 mV (stage 1's CM 0.533 V, the stage's own through D) and 40 mV (0.548 V); the model on build/a8's other parameters | copies of the D-step deck in build/scr_cm1_0.023 and build/scr_cm1_0.04 (`ngspice -b dstep.sp`, about 55 s of one core each), a scratch script | ss_cold only: 12.33 / 14.65 / 15.9 % at 0.533 V; 13.03 / 14.65 / 11.1 % at 0.548 V | not a bench: no block run gives stage 1's CM in D (below) |

## Whole stage at ff_cold, node by node (2026-12-24)

The bench's own step deck at ff_cold (build/b0, head 4ef6df3) copied to build/scr_ff with vap, van,
vxp, vxn, s1p, s1n, clsbp, clsbn, vcmfb and the switch gates saved (`cd build/scr_ff && ngspice -b
run.sp`, about 70 s of one core). Times from PHI2 of the measured +FS conversion (75.13 ns).

| t (ns) | vout (V) | vx (mV) | s1p - s1n (V) | vx CM | s1 CM | vout CM | vcmfb | event |
|---|---|---|---|---|---|---|---|---|
| 0.0 | 0.013 | -6 | -0.012 | 0.566 | 0.492 | 0.656 | 0.729 | PHI2 |
| 0.2 | 0.049 | -122 | -0.012 | 0.659 | 0.489 | 0.608 | 0.700 | flip closes |
| 0.6 | 0.078 | -124 | -0.152 | 0.659 | 0.390 | 0.651 | 0.749 | |
| 1.2 | 0.160 | -86 | -0.231 | 0.665 | 0.410 | 0.666 | 0.759 | peak slope 0.16 V/ns |
| 2.0 | 0.284 | -38 | -0.206 | 0.671 | 0.420 | 0.673 | 0.764 | |
| 2.9 | 0.387 | 0 | -0.132 | 0.677 | 0.425 | 0.683 | 0.771 | crossing |
| 3.4 | 0.420 | +11 | -0.083 | 0.681 | 0.429 | 0.689 | 0.774 | LS (overshoot 20 mV) |
| 3.9 | 0.507 | +48 | +0.045 | | | 0.673 | 0.722 | CLS plate on vap: jump +92 mV |
| 5.0 | 0.444 | +16 | +0.054 | | | 0.700 | 0.752 | D: error 94 to 44 mV in 1 ns |
| 8.0 | 0.4009 | 0.2 | +0.005 | | | 0.700 | 0.752 | in the 0.8 mV band |
| 9.5 | 0.3999 | -0.1 | +0.002 | | | 0.698 | 0.750 | undershoot 0.6 mV |
| 21.5 | 0.4005 | +0.1 | +0.002 | | | 0.690 | 0.740 | creep back with the CM drift |

What the waveforms show:
- Flip: the summing node's common mode jumps 93 mV at the flip (0.566 to 0.659 V) while the
  differential kick (-122 mV) is what the flip's charge sharing gives. The stage-1 outputs then fall
  in common mode by 60 to 110 mV (0.49 to 0.38 to 0.43 V): the falling side s1p reaches 0.30 V.
- E slope: the stage-1 differential output stops at -0.233 V although vx stays beyond -80 mV, the
  falling side doing nearly all of it (s1p -0.19 V, s1n +0.035 V). The output slope, 0.16 V/ns at
  its peak, is what the second stage's gm2 on that clipped, lopsided s1 swing gives into C_L (about
  140 uA a side), not i3 (296 uA a side) and not the stage-1 slew (attempt 3). The model's E phase
  (two poles at the E-loop AC, 30 degrees) overshoots 69 mV against 17 mV; the transistors cross
  later (2.9 against 2.1 ns) and nearly without ringing.
- CMFB: vcmfb rises 45 mV over E (0.729 to 0.774 V), cutting the output current sources while the
  output common mode climbs 30 mV; in D it sags again and both drift for 15 ns afterwards.
- LS jump: +92 mV for vap 0.42 V at E open; the model's level_shift_jump gives 86 mV here, so the
  jump equation holds.
- D: the error falls 94 to 44 to 16 to 5 to 0.9 mV over 4 ns (rates 0.76, 1.0, 1.2, 1.7 per ns,
  rising), against the D loop's slower closed-loop pole of about 0.8 per ns. The creep after the
  0.6 mV undershoot follows the output common-mode drift (0.700 to 0.690 V over 12 ns), the CMFB's
  own settling, not the differential loop.

Not finished: the clipped stage-1 swing and the CMFB's E-phase excursion are not in the model; each
needs a block simulation (a DC sweep of the E configuration's differential input with the flip's
common-mode step, and the CMFB's step in E) that was not built in this session.

## On the new core (2026-12-25)

Not an attempt: the model bench on the core of the loop-gain work (cascoded second stage, CMFB on
the island with 300 fF sense caps), `signoff sim signoff/valset.toml model --corner
tt,ss_hot,ss_cold,ff_cold -j 4 --out build/model4`, after the step deck's inputs were ramped with
its supplies (it fell back to ngspice's transient operating point at ss_cold in the clean-clone CI
run of b17d8f1):

| Corner | Model settle | Transistors (step deck) | Gap |
|---|---|---|---|
| tt | 13.23 ns | 10.59 ns | 24.9 % |
| ss_hot | 17.29 ns | 13.65 ns | 26.7 % |
| ss_cold | 15.78 ns | 12.87 ns | 22.6 % |
| ff_cold | 10.86 ns | 11.80 ns | 8.0 % |

The model is now the slow one at three corners; its E phase overshoots 57 mV at tt where the
transistors' full-scale step runs 22 mV past its target. The model's E and D from block runs (the
review's W3) are the next cut's; the row stays pending.

## W3's rework from block runs (2026-12-25)

The model bench (model/bench.py) now runs five decks at each corner, two at a time on one thread
each: the whole-stage +FS step (the transistors' figure, about 110 s) on one thread, and on the
other the loop deck (D-phase AC, operating point, A0 and the 10 kHz DC run, about 9 s), the swing
deck (E configuration: eight DC operating points and a 5 ns stage-1 step, about 20 s), the D-step
deck (20 ns, about 20 s) and the detector deck (about 30 s). Every deck includes the netlist
through $SIGNOFF_NETLIST (the extracted core, the schematic of the rest), so a change to the
detector, the core or benches/dphase.inc reaches the model without an edit.

Parameters at tt (build/m2): beta 0.425 in the loop's band and 0.303 at DC (the pair's Cgd with
stage 1's DC gain: the amplifier's input reads 0.625 pF at 10 kHz against 0.153 pF at 10 MHz);
the island 2.47 pF in D (2.31 pF of drawn caps); the E load 2.64 pF a side; C1 0.345 pF; the
sweep's current 40 uA at 2 mV, 132 uA at 10 mV, 235 uA at 160 mV; the D step falls to 1 % in
5.95 ns.

What each corner shows against the transistors' waveform (a copy of the step deck with vx, s1,
vap and vcmfb saved, `cd build/scr/stp && ngspice -b step.sp` at tt and `build/scr/stpff` at
ff_cold, about 2 minutes of one core each):
- tt: the model's stage-1 swing follows the transistors' within 0.03 V over E (peak -0.32 against
  -0.29 V), but its output rises 15 to 25 % faster (0.15 against 0.13 V/ns at the peak) and crosses
  0.8 ns earlier (2.98 against 3.77 ns); its run-past at E-open is 65 mV against about 20 mV. The
  settle figures agree within 1.3 %, the early E and the larger D start cancelling.
- ff_cold: the transistors' summing node sits at 0.68 to 0.69 V in common mode through E (VCMI
  0.65 V), vap's common mode at 0.71 V (VCM 0.6 V) and vcmfb at 0.82 V; with vx at -100 mV for 2 ns
  the stage-1 swing reaches only -0.16 V (the DC sweep, at the frame's common modes, gives -0.33 V)
  and the output ramps at 0.09 V/ns against the model's 0.24. The model's LS comes at 2.32 ns
  against 5.14 ns.
- ss_cold: the transistors ramp at 0.17 V/ns, the model at 0.08 (the sweep's current is 120 uA at
  160 mV); the D configuration's step settles to 1 % in 3.25 ns while the whole stage's D falls
  nearly linearly at 0.026 V/ns for 2 ns and then at about 0.6 per ns.

What is missing: the E-phase common modes. The E configuration is swept at the frame's common
modes (summing node at VCMI, vap held at VCM by the frame's servo), while in the whole stage the
flip, the CMFB zeroed in PHI1 and the output island set both (W4). At ff_cold that takes the input
pair out of its gain and halves the swing; at ss_cold it goes the other way. The next step is a
block run that gives the E-phase common modes (the flip with the switch network and the CMFB,
without the sub-ADC and sequencer) and a sweep at them.

## Static error against the mismatch deck (2026-12-25)

`static_err_model_pct` is the model's gain error of the D = 0 segment as the mismatch deck
measures it: two conversions at +-0.084 V (targets +-0.168 V), each residue (1 + Cs/Cf) vin plus
the model's output error at 21.9 ns, and (slope / 2 - 1) x 100. The error at 21.9 ns is what D
leaves of the run-past at E-open, e = (C_isl - Cf beta_dc) e_open / (C_isl - Cf beta_dc + C_CLS A0
beta_dc) (Thesis, section 2.5 and 3.4), plus any settling not yet done (none at 21.9 ns).

| Figure | Value | Source |
|---|---|---|
| static_err_model_pct, tt | +0.176 % | model bench, `... model --corner tt -j 1 --out build/m2`, extracted core |
| transistors' gain_err_pct, tt | mean +0.030 % of 30 fixed-seed samples (3-sigma span -0.075 to +0.135 %) | `signoff sim signoff/valset.toml mismatch --corner tt --out build/mm_nom`, extracted core |

The model is 6 times high, and the whole excess is its E run-past: 63 mV at E-open for the
0.168 V target against about 20 mV on the transistors. The static equation itself takes 0.47 %
of the run-past at tt (C_isl 2.47 pF, beta_dc 0.303, A0 1624); with the transistors' 20 mV it gives
0.094 mV at the residue, +0.056 % of gain, against the 30 samples' mean of +0.030 % and the
residue bench's 0.064 mV. The old model (beta 0.425, the drawn 2.0 pF island) took 0.33 %.

The mismatch command ran its 30 samples eight at a time (the sign-off tool's default parallelism),
not the nominal deck alone: it used eight cores for about 6 minutes, over the two-core budget. The
nominal figure with no mismatch (`--samples 0`) was not run again; runs/gain_error.md has the
command.

## Attempt 6: the E phase's common modes from a block run (2026-12-25)

The `ecm` block run (model/bench.py ecm_deck, about 21 s of one core) reads, averaged from the
flip's kick to vx's zero crossing (build/m6, extracted core):

| Corner | vx CM (VCMI 0.65) | vap CM (VCM 0.6) | vout CM | stage-1 CM | vcmfb | kick | crossing after PHI2 |
|---|---|---|---|---|---|---|---|
| tt | 0.646 V | 0.611 V | 0.611 V | 0.405 V | 0.658 V | -204 mV | 3.17 ns |
| ss_hot | 0.619 V | 0.545 V | 0.549 V | 0.418 V | 0.568 V | -199 mV | 3.85 ns |
| ss_cold | 0.598 V | 0.502 V | 0.508 V | 0.373 V | 0.645 V | -206 mV | 4.09 ns |
| ff_cold | 0.686 V | 0.705 V | 0.704 V | 0.383 V | 0.816 V | -190 mV | 4.53 ns |

At ff_cold these are the whole stage's (vx CM 0.68 to 0.69 V, vap 0.71 V, vcmfb 0.82 V in the
node-by-node reading above), so the block run does give the E-phase common modes. The sweep taken
at them moves the model little: at ff_cold its E still ramps at 0.26 V/ns (the sweep's 325 uA a
side at 160 mV into 2.51 pF) and fires LS at 2.64 ns against the transistors' 5.14 ns, and the
block run itself, which is transistors in E, crosses only at 4.53 ns. The summing node's and
vap's common modes at DC are therefore not what slows E at ff_cold. What the block run shows
beside them is the stage-1 common mode: 0.46 V at rest and in PHI1 at ff_cold, 0.32 V at the
kick and 0.36 to 0.41 V through E, while the DC sweep holds it where stage 1's slow local CM loop
rests; at ss_cold the other way (0.33 to 0.36 V in PHI1, 0.37 to 0.41 V through E), which is
where the model is now the slow one in E (LS 5.42 against 3.79 ns). That is attempt 7's cause.

## Attempt 6f: the model's decks on the stage's own drivers (2026-12-25)

Moving the loop, swing and D-step decks from dphase_ideal.inc to dphase.inc (build/m6 to build/m7,
same code otherwise) moved the gaps from 1.6 to 1.8 % at tt, 0.5 to 1.3 % at ss_hot, 24.3 to
6.7 % at ss_cold and 28.2 to 28.4 % at ff_cold. beta, the island, A0 and the sweep hardly move
(ss_cold: beta 0.4293 to 0.4290, island 2.696 to 2.702 pF, C1 0.354 to 0.346 pF, the same sweep);
the D phase does: the D configuration's step falls to 1 % in 5.10 ns at ss_cold against 3.25 ns
with the ideal drives (the LS switches' gates now follow vap through their bootstrap caps and no
longer sit an ideal 0.8 VDDD over it), and pm_d 77.1 to 75.2 deg. That slower D is what the
whole stage showed at ss_cold (its D falling nearly linearly for 2 ns, in the attempt-5 reading)
and brings the model's settle from 9.75 to 12.01 ns against the transistors' 12.87.

## Attempt 7: stage 1's common mode held by a current (2026-12-25)

Not kept. The E run shows stage 1's common mode 40 to 150 mV off its rest level through E
(attempt 6's table), which a DC sweep resting on stage 1's slow local CM loop does not have. A
current into both stage-1 outputs could not hold it there: at tt the trim stopped 43 mV short,
one of the sweep's operating points failed, and the stage it held was starved. What is still open
at ff_cold is a way to give E's stage-1 common mode to the model: a sweep that holds it through
the loop's own reference rather than against it, or E's stage-1 common mode taken into the
model's equations as the E run's waveform (a third state, C1 ds_cm/dt from the run).

## With the detector's offset storage (2026-12-25)

Not an attempt: the model of attempt 6f on the stage with the detector's offset storage, its swing
deck trimming vap's common mode after the precharge and each deck's precharge at its own step
(docs/failures.md), `signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 4
--out build/v_model`:

| Corner | Model settle | Transistors (step deck) | Gap | static_err_model_pct | sfdr_db |
|---|---|---|---|---|---|
| tt | 10.35 ns | 10.08 ns | 2.6 % | +0.170 % | 68.5 |
| ss_hot | 13.28 ns | 13.17 ns | 0.8 % | +0.247 % | 67.3 |
| ss_cold | 11.81 ns | 12.67 ns | 6.7 % | +0.167 % | 68.5 |
| ff_cold | 8.43 ns | 11.40 ns | 26.0 % | +0.108 % | 70.1 |

The nominal mismatch deck at tt gives the transistors' gain error as +0.033 % (`signoff sim
signoff/valset.toml mismatch --corner tt --samples 0`, same day): the model's static error is five
times it, from its E run-past.

## On the core for the fast, hot corners (2026-12-26)

Not an attempt: the model bench as it stands, rerun on the core for the fast, hot corners (VCMI
0.60 V, stage 2 at 0.7 um), with the model's E decks keeping the detector's later stages off
(`signoff sim signoff/valset.toml model --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/m17`).

| Corner | Model settle | Transistors' settle | Gap | Model static error | SFDR (dB) |
|---|---|---|---|---|---|
| tt | 10.81 ns | 10.23 ns | 5.6 % | +0.182 % | 67.7 |
| ss_hot | 13.39 ns | 13.75 ns | 2.6 % | +0.261 % | 66.1 |
| ss_cold | 9.56 ns | 14.65 ns | 34.7 % | +0.182 % | 68.0 |
| ff_cold | 9.14 ns | 8.17 ns | 11.9 % | +0.135 % | 68.8 |

ff_cold now meets 15 %; ss_cold, at 6.7 % on the core before, misses: the model settles 5 ns before
the transistors there (next section).

## ss_cold on the core for the fast, hot corners (2026-12-26)

The bench as committed, head 4ea9b43, extracted core: `signoff sim signoff/valset.toml model
--corner ss_cold -j 1 --out build/a0` and `... --corner tt,ss_hot,ff_cold -j 3 --out build/a1`
(4.3 to 5.3 minutes of wall time and 6.4 to 7.9 ngspice core-minutes a corner):

| Corner | Model settle | Transistors' settle | Gap | D loop: crossing, margin | Model D step to 1 % | SFDR (dB) |
|---|---|---|---|---|---|---|
| tt | 10.81 ns | 10.23 ns | 5.6 % | 60.0 MHz, 77.3 deg | 6.35 ns | 67.7 |
| ss_hot | 13.39 ns | 13.75 ns | 2.6 % | 45.0 MHz, 75.5 deg | 7.10 ns | 66.1 |
| ss_cold | 9.56 ns | 14.65 ns | 34.7 % | 67.2 MHz, 80.3 deg | 3.65 ns | 68.0 |
| ff_cold | 9.14 ns | 8.17 ns | 11.9 % | 78.6 MHz, 78.9 deg | 5.70 ns | 68.8 |

The timeline at ss_cold, from PHI2 of the measured conversion: the model from its own parameters;
the transistors from a copy of build/a0's step deck with vx, vap, s1, the CLS plates, vcmfb, the
tail, the next stage's plates and the switch gates saved (`cd build/scr_sc && ngspice -b step.sp`,
about 3 minutes of one core).

| Event | Transistors | Model |
|---|---|---|
| vx crosses zero | 2.9 ns | 4.01 ns |
| LS; error there | 3.49 ns; 42 mV | 4.63 ns; 56 mV |
| E open; error there | between 3.5 and 3.75 ns; 43 to 47 mV | 4.82 ns; 73 mV |
| jump as the LS switch closes | 82 mV (0.442 to 0.524 V) | 44 mV |
| D from; error there | about 4.5 ns; 124 mV at 5.0 ns | 5.58 ns; 117 mV |
| D's decay | one exponential, 0.587 per ns (1.88 ns) from 6 to 15 ns | 73, 75, 27, 7.6, 2.0 mV at 5 to 9 ns |
| settled | 14.65 ns | 9.56 ns |

What the block runs no longer describe at ss_cold:
- The next stage. The model's decks take dphase.inc's, a transmission gate at the logic levels;
  the step deck takes frame.inc's bootstrapped NMOS. In a copy of the D-step deck with the plates
  saved (build/scr_ds) the next stage's plate is at 14 mV 1.9 ns after an 84 mV step of the output,
  where the stage's lags its output by 5 mV at most while the output moves 45 mV a ns: the D
  step sees an island without the next stage and falls to 1 % in 3.65 ns. With the frame's switch (attempt 8) the
  loop deck reads 57.7 MHz and 73.7 deg, and the D step takes 5.55 ns. The loop and noise benches
  have the same transmission gate (not changed here).
- Stage 1's common mode in D. It is 0.42 V through E and 0.50 to 0.54 V through D in the stage
  (0.536 V at 7 to 8 ns, 0.524 V at 21.9 ns), against 0.513 V at rest in the D decks. At 0.513 V
  the D step with the frame's switch falls at 0.51 to 0.24 per ns and undershoots by 0.13 mV;
  at 0.533 V it falls as one exponential at 0.48 per ns, at 0.548 V at 0.55 per ns, against the
  stage's 0.587 per ns (attempt 10). The operating point at ss_cold (schematic, a copy of the
  headroom deck, build/hr0) gives the cross-coupled pair's gm 44.6 uS at 0.513 V and 51.7 uS at
  0.533 V against the input pair's gds of 93 uS. Moving the D decks' summing node 25 mV and the
  output 50 mV to the stage's levels in D instead (build/scr_ds3) moved the D step from 5.45 to
  5.65 ns only.
- vap between E open and the LS switch closing. With E open and the LS switch not yet closed,
  the amplifier output drives only its own node: vap - van rises from 0.46 V at 3.5 ns to 0.82 V
  at 4.25 ns, and the jump is 82 mV where the model's equation, vap held at the output's level, gives 44.
- The E phase. The model crosses 1.1 ns after the stage; the ecm run itself crosses at 3.78 ns.

The E phase late and the D phase early cancel in part; with the next stage mended alone
(attempt 8) the gap falls to 21.9 %, with stage 1's CM too (attempt 10) to 15.9 %. Neither is a
bench: the frame's switch breaks ss_hot (17.0 %) and the numerics at tt and ff_cold, and no block
run gives stage 1's CM in D. The ecm run carried on through LS and D at its own crossing (a
scratch copy, build/scr_ecmd, 34 s of one core) has stage 1's CM at 0.37 to 0.52 V through D and
lets the output's CM fall from 0.40 to 0.32 V, where the stage's stays at 0.54 to 0.57 V.

Best figures: tt 5.6 %, ss_hot 2.6 %, ss_cold 34.7 %, ff_cold 11.9 % with the bench as committed
(the CI row); at ss_cold 21.9 % as a bench (attempt 8) and 15.9 % in a scratch D step at the
stage's own stage-1 CM (attempt 10). The row stays unmet at ss_cold.

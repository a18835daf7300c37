# Design review

The plan was reviewed by reading before any circuit existed (R1 to R13), and the first cut was
reviewed from its netlists and from the waveforms of a whole sign-off run (V1 to V10), and the
corners landing from a whole sign-off run and the drawn core's extraction (W1 to W7) and at the fast, hot crossings (W8). Each row
gives the failing case in short, its severity, the fix in the design, the test or run that covers
it in this tree, and its state. A state names the corners a run has covered; "open" means the
covering run misses or has not been made, and the row stands in `signoff/pending` where it is a
specification row.

| ID | Failing case | Severity | Fix | Test or run | State |
|---|---|---|---|---|---|
| R1 | direction latched from the detector's wake-up state, LS 1 ns early | critical | three direction latches on the sub-ADC strobe; arm on the starting sign, fire on the opposite | logic bench (both directions, wrong wake-up edge); residue bench (small and large residues of both signs; function_faults counts an LS before the output reached its target) | covered at every corner (residue bench in the clean-clone CI run: no faulty conversion at tt, ss_hot, ss_cold, ff_cold) |
| R2 | amplifier open loop in PHI1, railed by offset | critical | PHI1 reset of both stages and the outputs | mismatch bench prints vap_phi1_mv beside gain_err_pct | covered at tt (vap_phi1_mv 0.02 mV nominal, up to 2.1 mV over 6 samples) |
| R3 | D waited 3 to 6 ns for a CLK320 edge | serious | DCNT = 0: D one kit delay cell after LS | logic bench (DCNT 0, 1, 7, timeout); settle bench at DCNT = 0 | covered: the logic bench checks both the RTL and the mapped netlist against LS and D edges that model/sequencer.py, the model's own rule, computes (tests/cases/seq_edges.txt, generated; a test keeps it current); the planted late-timeout fault is caught (CI of f332024) |
| R4 | Cc reconnected to vout | serious | Cc between the stage-1 output and vap, switched at the stage-1 plate | loop bench (D configuration); settle bench prints vap_mv | covered |
| R5 | detector bias gated from a 10 uA mirror | serious | bias lines live, tails gated | detector bench: ready time from enable and phi2 | covered: ready 0.21 to 0.49 ns from phi2 at the four corners, 0.49 ns at ss_hot (zcd bench, `signoff sim signoff/valset.toml zcd --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-25; not in CI) |
| R6 | detector input charge dumped on the summing node at LS | serious | first preamplifier on until PHI2 falls | residue bench at every corner, both residue signs | covered: residue_error 0.21 to 0.42 mV at the four corners (CI of 191c607), 0.42 and 0.73 mV at the fast, hot crossings (W8); runs/residue_error.md |
| R7 | overshoot stored on the CLS cap, vap/(A0 beta) over the row | critical | overshoot budget, 1 pF CLS caps, A0 from output resistance (W1) | settle bench prints overshoot_mv, vap_mv and run_past_mv; residue and gain rows; loop bench prints a0_db and a0beta | covered: run-past 20 to 60 mV at E-open against A0 beta of 341 to 764; residue_error 0.21 to 0.42 mV and gain_error met (CI of 191c607, see W1 and W8); A0 misses the plan's 72 dB at tt (66.3) |
| R8 | noise budget taken at 27 C | serious | budget at 85 C, gm1 of 1.7 mS | noise bench at every corner (an estimate) | covered: 188 to 246 uV at every corner (CI of 191c607, the noise bench on the stage's own drivers), 215 to 279 uV at the crossings (runs/crossings.md) |
| R9 | HOLDC kept the SCT-sized Cc, under-compensated in estimation | serious (stretch) | added Cc section for HOLDC | loop bench prints pm_hold_deg; held bench | open: pm_hold_deg 41.6 to 47.8 deg over the corners with the stage's own drivers (loop bench, extracted core, CI of 191c607; runs/pm_dm.md 12), against the 60 deg the HOLDC section was sized for; it was 57 to 64 deg with the B-source gate drives, which hid the bootstrapped HOLDC switch's real resistance. The held bench's slowdown (stretch row, tt) is met, 108.6 % |
| R10 | LS released while the next stage sampled | serious | LS held through the gap, cleared by PHI1 | residue bench reads the next stage's frozen charge | covered |
| R11 | CI over its time | serious | a minutes budget for each bench | CI prints each run's minutes and the total core-minutes | open: the clean-clone `bash .ci/run` of 191c607 (2026-12-26) took 33 minutes on 8 cores and 233.0 + 1.4 core-minutes by .ci/bench_minutes.py's count, over the budget of 200, longest run 20.1 min (residue at ff_cold), with two plot runs sharing the machine for its first quarter hour; the run of 4ab6db6, alone on the machine, 33 minutes and 231.3 + 1.4, longest run 18.6 min; the run of 8619b36 (documents only), 27 minutes and 191.4 + 1.7, about 198 spent with the model bench's decks side by side; the CI of 46aa5a8 counted 165.9; runs/ci_cost.md |
| R12 | loop bench operating point undefined | lesser | bias-only DC paths, stated in the bench | loop and noise benches: no transient fallback at any corner | covered |
| R13 | output jump at LS | lesser | small CMFB sense caps; the jump is inside the D budget | settle bench, datasheet plot | covered |
| V1 | residue read after the next stage's input side opened | critical | next stage opens its summing side at 22.0 ns and its input side at 22.2 ns; the residue is read between them | measurement tests (a capacitor that jumps after the input-side edge; missing or reversed edges fail) | covered |
| V2 | Miller switches acted as a nulling resistor moving tenfold | critical | Cc switched at the stage-1 plate only, rppd nulling resistor, switch a ninth of it | loop bench: one crossing, gain beyond it (dm_crossings, dm_gain_beyond) at every corner; the loop bench prints tau_d_pred_ns, the two-pole loop's closed-loop decay 1/(pi f_c tan PM) below 76.35 deg (benches/measure.py two_pole_decay), against the settle bench's tau_d_ns | covered at tt, ss_hot and ss_cold: one crossing at every corner, gain beyond it 0.42 to 0.48; tau_d against tau_d_pred -28.6 % at tt (1.18 against 1.65 ns), -2.9 % at ss_hot (1.77 against 1.82) and +3.5 % at ss_cold (1.88 against 1.82), within 30 % (loop and settle benches, extracted core, CI of 191c607; runs/pm_dm.md 8 and 10 for the first such runs); at ff_cold, not among the three the comparison was set for, -38.9 % (0.88 against 1.44 ns), the decay faster than predicted. The -46 % was the comparison's single-pole relation, 1/(2 pi f_c), not the gate drives (docs/failures.md) |
| V3 | stage 1 out of headroom at 1.08 V | critical | no NMOS cascode; PMOS cascode riding on the stage-1 level | `make headroom` prints the smallest Vds - Vdsat of the stacked devices, the stage-2 cascode included | open at ss_hot and ss_cold: the tail at 47.0 and 42.9 mV, under the 50 mV aim; 84.2 tt (the tail), 88.5 ff_cold (stage 2); the pair 126 mV or more at the four corners, 41.9 mV at ff, 1.32 V, 85 C and -6.6 mV at ff, 1.08 V, 85 C; the stage-2 cascode 109.8 mV or more (`make headroom` and its run at the fast, hot crossings, schematic, 2026-12-26, runs/headroom.md 3 and 4). The 0.7 um tail under VCMI 0.60 V gives the pair its headroom at the fast, hot corners (W8) at the tail's cost at ss |
| V4 | E to LS not break-before-make | serious | E and the plate-to-VCM enables each one gate from LS, so both open (0.1 ns after LS at tt) before the plate's switch to vap closes (0.2 to 0.4 ns) | settle bench prints ls_charge_pct, the charge the E switches pass into the output island once the LS switches' channels conduct, from replicas of both switches on their sensed terminal voltages (W2); `make island-test` adds a known 100 fF a side | covered: -0.24 % tt, -0.93 % ss_hot, -0.62 % ss_cold, -0.15 % ff_cold, under 1 % at every corner (settle, extracted core, CI of 191c607, runs/ls_charge.md); the figure is an upper bound, since at ss_hot its window opens while E still carries the island (runs/ls_charge.md) |
| V5 | mid-rail transmission gates at 1.08 V | serious | bootstrapped NMOS switches on every mid-rail node | size comments give the ss_cold resistance; settle at ss_cold | covered: settle and residue at ss_cold |
| V6 | CI at 420 core-minutes | serious | shorter decks, a leaner sequencer (476 of 650 transistors) | .ci/bench_minutes.py prints each run and the total | open: 233.0 + 1.4 counted core-minutes in 33 minutes on 8 cores, longest run 20.1 min (clean-clone CI of 191c607, 2026-12-26; two plot runs shared the machine for its first quarter hour), and 231.3 + 1.4 alone on the machine (clean-clone CI of 4ab6db6), 191.4 + 1.7 in 27 minutes (clean-clone CI of 8619b36, documents only), over the 180 aimed at: residue 75.4, mismatch 61.2, model 26.4, loop 20.2, settle 19.0; the two planted circuit faults rerun the nominal mismatch deck (project row gain_error_nominal, 1.7 core-minutes each) in place of the residue deck; the CI of 46aa5a8 counted 165.1 + 0.8; runs/ci_cost.md |
| V7 | DAC reference carried the sub-ADC ladder current | lesser | the sub-ADC ladder has its own reference pins | residue bench at every corner | covered |
| V8 | detector turned off by the edge it made | serious | crossing held in a kit latch; en_zcd follows the held state | sequencer bench prints the fire pulse against the latch's need at every corner | covered: fire pulse 0.62 to 1.40 ns against the latch's need of 0.12 to 0.29 ns, 0 faults, at tt, ss_hot, ss_cold and ff_cold (seq bench with the detector's offset storage and supplies ramped, `signoff sim signoff/valset.toml seq --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-25; not in CI, as no row reads it) |
| V9 | gain fitted over +/-0.08 V | lesser | gain fitted over +/-0.084 V, the widest span inside D = 0 that a 14 mV 3-sigma latch offset and the ladder leave | mismatch bench | covered |
| V10 | operating points from ngspice's transient fallback | serious | bias-only DC paths in the small-signal benches; a 1 Tohm shunt on every node and references, common modes and inputs ramped with the supplies in the whole-stage frame | logs of every bench at every corner | covered: no deck of any bench, the model bench's block decks included, took its operating point from ngspice's transient fallback at any corner in the CI of 191c607 (the logs read for it); the model's E decks keep the detector's later stages off, as the loop bench does, and the frame's CMFB servo keeps vcmfb's Newton row regular (docs/failures.md) |
| W1 | loop gain A0 beta of 78 corrects E's run-past | critical | gain from output resistance: cascoded stage-2 NMOS, 0.6 um stage-2 PMOS, cross-coupled stage-1 pair; E enable one gate from LS | loop bench prints a0_db, beta, a0beta at every corner; settle bench prints run_past_mv; mismatch and residue rows | covered for the rows: gain_error span +0.005 to +0.133 % over 30 samples, residue_error 0.21 to 0.42 mV (extracted core, CI of 191c607; runs/gain_error.md M4, runs/residue_error.md 12 and 17 for the loop-gain work); A0 66.3 dB tt, 60.8 ss_hot, 65.7 ss_cold, 72.4 ff_cold, 55.1 and 62.8 dB at ff, 85 C, 1.08 and 1.32 V, with the summing nodes at VCMI: the aims of 72 dB at tt and 66 dB at every corner are missed, A0 beta 341 to 764 meets its 300 at the four corners (186 at ff, 1.08 V, 85 C: W8); run-past at E-open 20 to 60 mV |
| W2 | V4's island charge counted on nominal caps only | serious | charge from the switches' currents: bench replicas of the E and LS switches on their sensed terminal voltages, no element driving an IP net | settle bench (ls_charge_pct; island_nominal_pct, the old count, kept as a cross-check); known-capacitance deck `make island-test` (cadd = 100 fF a side); measurement tests (a known leak of either sign, the larger of two in both orders, an island with capacitance the nominal caps miss, missing replica currents fail) | covered: with 100 fF added at tt ls_charge_pct moves from -0.133 to -0.128 % while the nominal count moves from -2.72 to -3.57 % (2026-12-25, runs/ls_charge.md) |
| W3 | model optimistic in static error, wrong in E's shape | serious | beta, island and E ramp from block runs | model bench at every corner | partly covered: beta (0.268 at DC against 0.425 in the loop's band at tt), the island (2.47 pF), E from the E configuration's DC sweep taken at the E phase's common modes (a block run through the flip) and D from the D configuration's step are block runs of the model bench at each corner, every deck on the stage's own drivers; settle gap 5.6 % tt, 2.6 % ss_hot, 34.7 % ss_cold, 11.9 % ff_cold (CI of 191c607; attempts 4 to 7 and the last section in runs/model_agreement.md); on the core before, ff_cold missed (26.0 %) on stage 1's E-phase common mode, which the DC sweep does not have; ss_cold's gap on this core comes from the block decks' next stage, a transmission gate barely on there, and stage 1's common mode at rest in D; attempts 8 to 10 leave it unmet; static_err_model_pct +0.182 % at tt against the nominal mismatch deck's +0.068 %, the excess being the model's E run-past; sfdr 66.1 to 68.8 dB from the model: model_agreement stays in signoff/pending |
| W4 | output common mode not held in D | serious | 300 fF sense caps on vout, PHI1 zero by diode-connecting the stage-2 PMOS sources | settle bench prints vout_cm_mv at every corner | open: +14 tt, -28 ss_hot, -75 ss_cold, +42 ff_cold mV against the 20 mV aim (settle, extracted core, CI of 191c607); the stage-1 level differs between PHI1 and D, runs/vout_cm.md and docs/failures.md |
| W5 | B-sources drive the stage's gates in the loop benches | lesser | the stage's own drivers, bootstrap caps precharged by a transient into the phase and held by 1 MH inductors for the operating point; the CMFB bias servo is the only behavioural source, on a bench node | loop, core_loop, noise and headroom benches and the model bench's decks; a test holds the model's decks to dphase.inc | covered: no bench drives an IP net from a B-source. pm_dm 77.3 / 75.5 / 80.3 / 78.9 deg, pm_cm 58.5 / 69.9 / 59.6 / 47.7 deg, core pm_dm 74.1 / 69.6 / 72.7 / 77.4 deg at tt / ss_hot / ss_cold / ff_cold (extracted core, CI of 191c607, runs/pm_dm.md 12); noise 238.6 / 245.6 / 187.9 / 231.8 uV (same CI); the model bench on the same frame (runs/model_agreement.md 6f and its last section). pm_hold is 41.6 to 47.8 deg with the real drivers (55.1 at tt with the B-sources on an earlier core), see R9. The frame's CMFB servo drives VCM plus 1000 times vap's common-mode error and holds vap within 0.2 mV of VCM in the loop bench (runs/pm_dm.md 12); its form before left vap 15 to 56 mV off through leakage on its 100 Mohm (docs/failures.md) |
| W6 | drawn core a third of the settling budget, halves unlike | serious | core redrawn mirrored about the pair's axis, each half's devices beside it, ports on the nearest edge | `make netcaps` prints each pair's capacitance and difference; settle extracted against schematic at ss_hot | covered: 38.9 fF stage-1 outputs, 46.9 fF amplifier outputs, halves within 0.35 % (`make netcaps`, printed by the CI of 191c607); DRC 0, LVS match, core_pm_dm 69.6 to 77.4 deg at the four corners with the core's own drivers (same CI); settle at ss_hot 13.77 ns extracted (same CI); the extracted-against-schematic comparison (16.48 against 12.91 ns with 150 fF CMFB caps) is the earlier core's, runs/schematic.md |
| W7 | detector misses a slow crossing under mismatch | serious | offset storage in the detector while phi2 is low (from its enable to PHI2 rising), series caps before preamps 2 and 3 | rows ls_timeouts_mismatch and function_mismatch (mismatch deck, 30 samples: LS from the timeout, and the conversions with the stage's offset removed), stage_offset (stretch, sigma), zcd_offset (zcd_mm, 30 samples, sigma at most 1.0 mV) and zcd_delay_od5 (stretch); measurement tests for the offset, the count with it removed and the timeouts | partly covered (runs/zcd.md, 2026-12-25, tt): 0 of 60 mismatch conversions on the timeout (3 in the CI run of 240659d) and 0 faults in every sample with the offset removed (the stage's output offset sigma 2.82 mV in the CI of 191c607); open: the detector's offset sigma is 1.49 mV against 1.0 with its inputs at VCMI 0.60 V (CI of 191c607) (zcd_offset pending), so 3 sigma plus the 5 mV overdrive (9.5 mV) still exceeds the 8.8 mV smallest undershoot; the 0.1 V/ns fall delay is 0.369 ns against 0.35 at tt; on the core before, the stored detector fired LS 0.4 to 1.05 ns after PHI2 for one sign of the residue deck's +/-20 mV residues (docs/failures.md), not analysed and not re-read on this core; the detector bench misses two of its checks at two crossings (runs/crossings.md) |
| W8 | residue 1.70 and 2.82 mV at ff, 85 C: A0 beta collapsed to 49, pair in triode | critical | VCMI 0.60 V, stage 2 and tail at 0.7 um | row residue_error_fast_hot (crossings) | covered: 0.420 and 0.728 mV (`make crossings`, 2026-12-26) |

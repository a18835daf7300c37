# Design review

The plan was reviewed by reading before any circuit existed (R1 to R13), and the first cut was
reviewed from its netlists and from the waveforms of a whole sign-off run (V1 to V10). Each row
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
| R5 | detector bias gated from a 10 uA mirror | serious | bias lines live, tails gated | detector bench: delay from enable, 0.427 ns at ss_cold | covered |
| R6 | detector input charge dumped on the summing node at LS | serious | first preamplifier on until PHI2 falls | residue bench at every corner, both residue signs | covered; residue_error is pending at ss_cold (1.04 mV), see runs/residue_error.md |
| R7 | overshoot stored on the CLS cap, vap/(A0 beta) over the row | critical | overshoot budget, 1 pF CLS caps, A0 72 dB | settle bench prints overshoot_mv and vap_mv; residue and gain rows; loop bench prints a0_db | open: A0 is 45.6 to 49.5 dB, not 72 dB; overshoot 17 to 72 mV (CI run of 6dfb41f); residue and gain rows pending. The stored run-past is the gain error's cause: the output charge frozen at E-open (25 mV past the target at 0.168 V, tt) is corrected only through Ccls/(Ccls + 0.8 pF) and A0 beta; a 2 pF CLS cap halves the error but misses settle at ss_hot (20.8 ns), more stage-2 gain makes it larger (runs/gain_error.md, runs G2 and H, 2026-12-24) |
| R8 | noise budget taken at 27 C | serious | budget at 85 C, gm1 of 1.7 mS | noise bench at every corner (an estimate) | covered: 188 to 248 uV at every corner |
| R9 | HOLDC kept the SCT-sized Cc, under-compensated in estimation | serious (stretch) | added Cc section for HOLDC | loop bench prints pm_hold_deg; held bench | covered at tt: pm_hold_deg 57 to 64 deg over corners; held slowdown 58.8% |
| R10 | LS released while the next stage sampled | serious | LS held through the gap, cleared by PHI1 | residue bench reads the next stage's frozen charge | covered |
| R11 | CI over its time | serious | a minutes budget for each bench | CI prints each run's minutes and the total core-minutes | open, at the edge of the budget: two clean-clone `bash .ci/run` of 2026-12-24 with the same circuits, on f332024 and 9122a01, took 36 and 37 minutes on 8 cores and 187.4 and 198.9 core-minutes by .ci/bench_minutes.py's count (budget 200), longest runs 16.3 and 17.8 min; the count takes a command bench's wall time, and the model bench's parallel decks and the flow's two threads add about 3, so the second run spent about 202. The mismatch and start-up decks run at reltol 1e-3 (runs/ci_cost.md); the next levers are the residue deck's length and the planted faults' residue runs |
| R12 | loop bench operating point undefined | lesser | bias-only DC paths, stated in the bench | loop and noise benches: no transient fallback at any corner | covered |
| R13 | output jump at LS | lesser | small CMFB sense caps; the jump is inside the D budget | settle bench, datasheet plot | covered |
| V1 | residue read after the next stage's input side opened | critical | next stage opens its summing side at 22.0 ns and its input side at 22.2 ns; the residue is read between them | measurement tests (a capacitor that jumps after the input-side edge; missing or reversed edges fail) | covered |
| V2 | Miller switches acted as a nulling resistor moving tenfold | critical | Cc switched at the stage-1 plate only, rppd nulling resistor, switch a ninth of it | loop bench: one crossing, gain beyond it (dm_crossings, dm_gain_beyond) at every corner; settle bench prints tau_d_ns against the loop crossing | covered: one crossing at every corner, gain beyond it 0.41 to 0.46; tau_d 1.78 ns at tt against 1/(2 pi 60 MHz) = 2.65 ns (-33%), 2.49 ns at ss_hot against 3.50 ns (-29%): inside 30% at ss_hot only |
| V3 | stage 1 out of headroom at 1.08 V | critical | no NMOS cascode; PMOS cascode riding on the stage-1 level | loop bench prints headroom_mv (smallest Vds - Vdsat of the stacked devices) | covered: 55.5 mV at ss_hot (the least), 59 to 81 mV elsewhere, `make headroom` |
| V4 | E to LS not break-before-make | serious | LS decoded from the E switch's own enables; E gates turned off fast | settle bench prints ls_charge_pct | open: 0.3 to 0.5% at ss_hot and ss_cold, 4.0 to 4.5% at tt and ff_cold (in size, CI run of f332024), where the benches' bootstrapped next stage sits on the output island |
| V5 | mid-rail transmission gates at 1.08 V | serious | bootstrapped NMOS switches on every mid-rail node | size comments give the ss_cold resistance; settle at ss_cold | covered: settle and residue at ss_cold |
| V6 | CI at 420 core-minutes | serious | shorter decks, a leaner sequencer (476 of 650 transistors) | .ci/bench_minutes.py prints each run and the total | open: the same runs as R11 (187.4 and 198.9 core-minutes counted, about 190 and 202 spent; 36 and 37 minutes on 8 cores) |
| V7 | DAC reference carried the sub-ADC ladder current | lesser | the sub-ADC ladder has its own reference pins | residue bench at every corner | covered |
| V8 | detector turned off by the edge it made | serious | crossing held in a kit latch; en_zcd follows the held state | sequencer bench prints the fire pulse against the latch's need at every corner | covered (0.61 to 1.38 ns against 0.12 to 0.29 ns) |
| V9 | gain fitted over +/-0.08 V | lesser | gain fitted over +/-0.084 V, the widest span inside D = 0 that a 14 mV 3-sigma latch offset and the ladder leave | mismatch bench | covered |
| V10 | operating points from ngspice's transient fallback | serious | bias-only DC paths in the small-signal benches; a 1 Tohm shunt on every node in the whole-stage frame | logs of every bench at every corner | open at ss_cold: the loop, noise, core_loop, model and block benches reach a direct operating point at every corner, but the settle, residue and startup decks at ss_cold fall back to the transient one (CI of f332024, signoff notes it); a start from zero state (`uic`) removes the fallback but moves the second conversion by 0.8 mV at tt (docs/failures.md), so it was not adopted |

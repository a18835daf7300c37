# Review table

Each finding of the plan's design review and of the second review, the bench, test or run that
covers it in this tree, and its state. "Open" means the covering run is not built or not yet run at
the corners the finding names.

| Finding | Covered by | State |
|---|---|---|
| R1 crossing direction captured too early | Sub-ADC direction latches (dir) and the sequencer's arm-then-fire logic; `tests/logic/valset_seq_tb.sv` drives a wrong wake-up edge in both directions; the residue bench has small and large residues of both signs and counts an LS that came before the output reached its target | Covered at tt; corners open |
| R2 amplifier open loop in PHI1 | PHI1 reset switches in valset_core (stage-1 outputs and vap/van shorted, vout and CLS plates at VCM); the mismatch bench prints vap_phi1_mv beside gain_err_pct | Covered at tt; the settle bench on mismatch samples is open |
| R3 D waiting for a CLK320 edge | DCNT = 0 puts D one kit delay cell after LS; the logic bench covers DCNT 0, 1, 7 and the timeout; the settle bench runs at DCNT 0 | Covered at tt; model side open |
| R4 Cc reconnected to vout | Cc sits between the stage-1 output and vap, switched at both plates; the loop bench's D configuration; the settle bench prints vap_mv | Covered |
| R5 detector bias gated from a 10 uA mirror | Detector tails gated by switches, its own bias diode in valset_bias; the detector bench measures ready_ns from enable at every corner | Covered by the block bench; core bias ripple at PHI2 not yet measured |
| R6 detector input charge on the summing node | en1 keeps the first preamplifier on until PHI2 falls (sequencer); residue error with both residue signs in the residue bench | Covered at tt; corners open |
| R7 overshoot stored on the CLS cap | CLS caps 1 pF a side; the settle bench prints overshoot_mv and vap_mv; residue and gain rows | Covered at tt; A0 of 72 dB at ss_hot not yet shown |
| R8 noise budget at 27 C | The noise bench at every corner of the configuration, kT/C at the corner's temperature | Bench built; row unmet at tt (see signoff/pending) |
| R9 HOLDC kept the SCT-sized Cc | An added Cc section closed only by HOLDC; the loop bench prints pm_hold_deg (E phase with HOLDC); the held bench compares the two modes | Covered at tt |
| R10 LS released while the next stage samples | LS holds through the gap and clears at PHI1; the benches' next stage samples at phi2n falling (22.0 ns), before PHI2 falls | Covered |
| R11 CI time | Minutes a run set for each bench; the mismatch bench has three conversions; CI prints the minutes of each bench run | Open: the whole CI run took 79 minutes on 8 cores on 2026-12-23, over the 30-minute aim; a whole-stage conversion costs about 1.3 CPU minutes and the two-stage held deck ran to its 40-minute time-out |
| R12 loop bench operating point | dphase.inc gives vx, vout and vcmfb very large resistors to their levels, vcmfb's through a 0.16 Hz filter from the SC equilibrium, stated in the file | Covered |
| R13 output jump at LS | Sense caps of 0.1 pF; the jump is inside the settle figure; a plot of a full-scale conversion in docs/plots | Covered |
| Second review 1: output not held where the next stage samples | The next stage is bottom-plate sampled at phi2n (22.0 ns) and PHI2 falls at 22.4 ns; the residue is read across the next stage's capacitor after it has sampled | Fixed |
| Second review 2: common-mode margin only in D | The loop bench measures the common-mode loop in PHI1, E and D and prints the lowest as pm_cm_deg | Fixed |

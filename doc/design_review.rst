Design review
=============

The plan was reviewed twice by reading, before and after its first revision. Each case below held
for the plan. The fix is in the design, and the covering test or run is in the project's review
table (docs/review.md).

======  ========  ====================================================  ============================================
Case    Severity  Fix                                                   Test or run
======  ========  ====================================================  ============================================
R1      critical  direction latches on the sub-ADC strobe, arm then     logic bench, residue bench
                  fire
R2      critical  PHI1 reset of both stages and the outputs             mismatch bench (vap_phi1_mv)
R3      serious   D through a kit delay cell at DCNT = 0                logic bench, settle bench
R4      serious   Cc between stage-1 output and vap                     loop bench, settle bench (vap_mv)
R5      serious   tails gated, bias lines live                          detector bench (ready_ns)
R6      serious   first preamplifier on until PHI2 falls                residue bench
R7      critical  overshoot budget, 1 pF CLS caps                       settle bench (overshoot_mv)
R8      serious   budget at 85 C, gm1 of 1.5 mS                         noise bench
R9      serious   added Cc section for HOLDC                            loop bench (pm_hold_deg), held bench
R10     serious   LS held through the gap                               residue bench
R11     serious   minutes a run for each bench                          CI log
R12     lesser    bias-only DC paths, stated in the bench               loop bench
R13     lesser    small CMFB sense caps                                 settle bench, plot
S1      serious   next stage samples at 22.0 ns, PHI2 falls after it    residue bench
S2      serious   common-mode margin in PHI1, E and D                   loop bench (pm_cm_deg)
======  ========  ====================================================  ============================================

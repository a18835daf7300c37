# Output common mode in the damped phase (vout_cm_mv)

The settle bench prints vout's common mode against the VCM pin at 21.9 ns of PHI2, the worst of its
two measured conversions by magnitude (`benches/measure.py`, `output_cm`). The aim is within 20 mV of
VCM at every corner; it is not a row of the specification, so it is recorded here and in
docs/review.md (W4), not in signoff/pending.

| # | Date | Change | Command and corner | Result |
|---|---|---|---|---|
| 1 | 2026-12-25 | CMFB senses vout through two 150 fF caps onto the stage-2 PMOS gates and zeroes itself in PHI1 by diode-connecting those sources (tree of e5dabda, core's schematic) | `signoff sim signoff/valset.toml settle --corner tt --schematic --out build/s_tt` | +60.0 mV tt (settle 10.29 ns) |
| 2 | 2026-12-25 | as 1 with 300 fF sense caps (k 0.32 to 0.49), scratch copy | same command in the copy, tt | +40.3 mV; settle 11.01 ns, tau_d 1.36 ns against 1.18 |
| 3 | 2026-12-25 | as 1 with the stage-1 local CM loop three times stronger (15 uA tails, 60 uA of the load steered), scratch copy | same command in the copy, tt | -13.0 mV, but the E phase runs 90 mV past its target (25 mV in 1) and settle takes 11.75 ns: rejected, since the run-past is the gain error's cause (runs/gain_error.md) |
| 4 | 2026-12-25 | tree of 1 with the frame's references ramped with the supplies, extracted core | `signoff sim signoff/valset.toml settle --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/set4` | tt +54.8, ss_hot -79.2, ss_cold -94.8, ff_cold +103.7 mV |
| 5 | 2026-12-25 | 300 fF sense caps adopted (k 0.49), since the CM loop of E kept only 40 deg at ss 1.32 V -20 C with 150 fF (loop bench, `signoff sim crossings/valset_crossings.toml loop --corner ss_cold_highv`); extracted core | `signoff sim signoff/valset.toml settle --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/set4c` | tt +37.4, ss_hot -62.4, ss_cold -86.2, ff_cold +54.9 mV; settle 10.59, 13.89, 12.87, 11.80 ns |

Reading (waveforms of run 1, saved every 0.1 ns in a scratch copy of the settle deck at tt; and the
loop bench's D-phase operating point at tt): the CMFB stores in PHI1 the stage-2 PMOS gate level that
balances stage 2, and in D holds vout's CM at VCM + (vcmfb_D - vcmfb_PHI1)/k, k = 0.32 (150 fF
against the PMOS gates' 0.62 pF). vcmfb must move between the phases because the stage-1 common
mode does: 0.486 V in PHI1, 0.475 V in D at tt. The stage-1 local CM loop is weak (about 0.16 mS a
side against the pair's tail, whose 1 um device shows 119 uS at 0.27 V), so a change of the summing
node's CM between PHI1 (VCMI) and D, which follows vout's CM through CF (0.41 of it), moves the tail
current and with it the stage-1 level; 1.7 mS of stage-2 transconductance turns 11 mV of stage-1
level into 19 uA, which vcmfb must offset by about 18 mV, 55 mV at vout. The Cc switch's charge
at COMP's fall pulls the stage-1 CM down 108 mV at the start of E, so vout's CM climbs 70 mV during
E and that charge is frozen on the island at LS. Why the sign turns negative at ss and positive at
ff was not traced; the waveforms above were read at tt only.

What would meet the aim: a stage-1 CM that is the same in PHI1 and D (a tail with more output
resistance, and a local CM loop several times stronger whose speed-up of E is paid back, for
example by the detector's earlier edge), so that the PHI1 zero holds in D; or a CMFB with gain
ahead of the divider, which needs the 0.62 pF gate load buffered to keep the CM loop's second pole
above its crossing. Both change the core, its layout and the E phase the gain error rests on.

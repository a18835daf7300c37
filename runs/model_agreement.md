# model_agreement attempts

Row: settle_gap_pct = |settle_ns (model) - settle_tr_ns (transistors)| / settle_tr_ns, at most 15 % at
every corner, aim 5 %. The transistors' figure is the bench's own whole-stage +FS step
(`step.sp` in the run folder); the netlist has not changed since head 491ad29 (only tests and the
flow came in with the merge of main), so that head's transistor figures still hold.

Bench command (one corner per run while designing):
`signoff sim signoff/valset.toml model --corner C -j 1 --out build/NAME`

| # | Date | Change | Command, corner | settle_ns model / transistors / gap: tt; ss_hot; ss_cold; ff_cold | Kept |
|---|---|---|---|---|---|
| 0 | 2026-12-24 | base model: E phase a two-pole loop (E-loop AC) capped at the slew i3 / C_load; D phase a second-order step at the D-loop AC from rest | head 491ad29, `... model --corner tt,ss_hot,ss_cold,ff_cold -j 1 --out build/m7` | 13.63 / 13.51 / 0.9 %; 18.03 / 19.06 / 5.4 %; 15.12 / 17.39 / 13.1 %; 11.00 / 7.80 / 41.0 % | base |
| 1 | 2026-12-24 | D phase starting at the integrator's rate instead of from rest (earlier designer) | head before 491ad29, same command, four corners | gaps 5.1 %; 10.4 %; 16.2 %; 33.7 % (settle figures not kept) | dropped: worse at the slow corners, ff_cold still out |
| 2 | 2026-12-24 | E-phase slew from the E loop stepped alone in the dphase.inc configuration (0.28 to 0.45 V/ns) instead of i3 / C_load (earlier designer) | head before 491ad29, same command, four corners | gaps 2.0 %; 8.9 %; 21.6 %; 38.6 % (settle figures not kept) | dropped: the isolated loop slews two to three times faster than the whole stage |
| 0' | 2026-12-24 | base again after merging main (c1b5fa8: only the capacitor reader moved to model/netlist_caps.py) | `... model --corner tt -j 1 --out build/b_tt`; `... --corner ff_cold -j 1 --out build/b0` (b0 at 4ef6df3) | 13.63 / 13.51 / 0.9 %; -; -; 11.00 / 7.80 / 41.0 % | base (reproduces 0) |

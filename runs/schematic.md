# The stage with the core's schematic

The datasheet's schematic column. Every block as its schematic with estimated wire and plate loads
(the core's estimated loads included), 2026-12-24, tree of commit 4ef6df3 (before dp and dn became
pins; the stage's circuits are the same), each with `--schematic`:

    signoff sim signoff/valset.toml BENCH --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 3
    (held and residue at tt only)

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| settle_ns | 10.39 | 13.35 | 12.07 | 9.66 |
| overshoot_mv | 17.6 | 20.2 | 57.4 | 10.9 |
| ls_charge_pct | -1.99 | -0.09 | -0.07 | -2.02 |
| pm_dm_deg (crossing MHz) | 81.6 (68.8) | 81.9 (52.6) | 85.3 (83.5) | 82.4 (88.7) |
| pm_cm_deg | 97.5 | 104.4 | 99.7 | 92.5 |
| a0_db | 47.7 | 45.5 | 49.4 | 49.1 |
| noise_uv (estimate) | 237.8 | 249.6 | 186.6 | 236.9 |
| startup_cycles | 1 | 1 | 1 | 1 |
| residue_err_mv, function_faults, supply_ua | 0.61, 0, 1050.5 | | | |
| held slowdown_pct (switched 10.39 ns, held 21.54 ns) | 107.4 | | | |

The extracted core's wiring capacitance (770 fF in all) slows the damped phase: settle at ss_hot
is 19.06 ns extracted against 13.35 ns here, and the margin falls from 81.6 to 76.5 degrees at tt.

## Mirrored core, extracted against its schematic (2026-12-25)

Tree of efb1baa (core of 84c6f66 drawn mirrored in 6a49408, CMFB on the island):

    signoff sim signoff/valset.toml settle --corner ss_hot --schematic --out build/set_ssh_s
    signoff sim signoff/valset.toml settle --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/set4

| Figure | schematic ss_hot | extracted ss_hot | extracted tt | extracted ss_cold | extracted ff_cold |
|---|---|---|---|---|---|
| settle_ns | 12.91 | 16.48 | 9.89 | 11.72 | 12.72 |
| run_past_mv | 49.0 | 50.1 | 21.8 | 52.3 | 9.9 |
| tau_d_ns | 1.83 | 2.07 | 1.45 | 1.39 | 1.50 |
| vout_cm_mv | -88.9 | -79.2 | +54.8 | -94.8 | +103.7 |

The drawn core costs 3.6 ns at ss_hot (19.06 against 13.35 ns before the redraw). `make netcaps`
(2026-12-25) gives 38.4 fF on each stage-1 output and 43.9 / 44.0 fF on the amplifier outputs,
halves within 0.44 % on every pair; the D-phase decay is 13 % slower extracted. Where the rest of
the 3.6 ns goes was not traced: the wiring figures alone do not account for it.

With 300 fF CMFB sense caps (tree of 49d32d1):

    signoff sim signoff/valset.toml settle --corner ss_hot --schematic --out build/set_ssh_s2
    signoff sim signoff/valset.toml settle --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out build/set4c

| Figure | schematic ss_hot | extracted ss_hot | extracted tt | extracted ss_cold | extracted ff_cold |
|---|---|---|---|---|---|
| settle_ns | 14.09 | 13.89 | 10.59 | 12.87 | 11.80 |
| run_past_mv | 46.4 | 46.4 | 22.4 | 51.3 | 16.5 |
| tau_d_ns | 1.77 | 1.88 | 1.43 | 1.62 | 1.40 |
| vout_cm_mv | -70.7 | -62.4 | +37.4 | -86.2 | +54.9 |

Here the extracted core settles 0.2 ns sooner than its schematic at ss_hot, though its D-phase
decay is 6 % slower: the settling time is where the output last leaves a 0.8 mV band, so a small
change of the E phase's end moves it by a fraction of a decay time either way. The 3.6 ns gap with
150 fF caps above may be of the same kind; that was not checked.

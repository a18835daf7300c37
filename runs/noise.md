# noise attempts

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-24 | as received (Cc 1 pF, 0.5 um bootstrap pull-up, inv_1 core drivers) | ngspice on the ss_hot deck of the run below with those values put back | ss_hot 321 uV (amplifier 252, kT/C 199) |
| 1 | 2026-12-24 | Cc 0.75 pF, 2 um pull-up (0.5 um on the top plate), inv_4 core drivers (branch head) | `signoff sim signoff/valset.toml noise --corner tt,ss_hot,ss_cold,ff_cold --schematic -j 1 --out build/noise3` | tt 243, ss_hot 410 (amplifier 359), ss_cold 1184 (amplifier 1172), ff_cold 231 uV |

The small-signal frame leaves the switch network's bootstrapped flip gate at its DC-only level (0.94 V
over a 0.60 V output at ss_cold, see pm_dm.md), so at the slow corners the flip switch is a large
resistance in the feedback path; the ss_cold figure is that, not the amplifier. The ss_hot rise from
321 to 410 uV is the smaller Cc.

# headroom attempts

`make headroom` prints the smallest Vds - Vdsat of the core's stacked devices in the D phase, on
the schematic (review V3). Figures in mV at tt / ss_hot / ss_cold / ff_cold.

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-25 | branch head, old frame (benches/dphase_ideal.inc), rerun for the comparison | `signoff sim crossings/valset_crossings.toml headroom --schematic --corner tt,ss_hot,ss_cold,ff_cold -j 2 --out build/h4_old` | 69.72 / 47.92 / 72.93 / 53.45 (tt the pair, ss_hot the steered load XMka, ss_cold the tail, ff_cold the pair); stage-2 cascode 96.2 / 74.7 / 155.1 / 100.0 |
| 1 | 2026-12-25 | real drivers with the loop bench's precharge (benches/dphase.inc) | the same with `--out build/h4` | the same within 0.01 mV on every device |
| 2 | 2026-12-25 | the output held at VCM at DC by a 1 MH inductor a side; a device or a bootstrap node that cannot be read fails the deck | the same with `--out build/h4` | 69.72 / 47.92 / 72.93 / 53.45; stage-2 cascode 96.2 / 74.7 / 155.1 / 100.0 |
| 3 | 2026-12-26 | the core for the fast, hot corners (VCMI 0.60 V, stage 2 at 0.7 um, tail and bias mirrors at 0.7 um) and the frame's servo at VCM plus 1000 times the error | `make headroom` | 84.22 / 46.98 / 42.95 / 88.53 (tail, tail, tail, stage 2); pair 143.4 / 141.7 / 232.0 / 126.3; stage-2 cascode 133.9 / 109.8 / 189.4 / 150.5: the tail misses the 50 mV aim at ss_hot and ss_cold |
| 4 | 2026-12-26 | the same, at the fast, hot crossings | `signoff sim crossings/valset_crossings.toml headroom --schematic --corner ff_hot_highv,ff_hot_lowv -j 2 --out build/hx` | pair 41.88 at 1.32 V, -6.62 at 1.08 V (the core before: -44 at 1.32 V; at 1.08 V its deck found no operating point) |

The switches carry no DC current, so their gate levels, and the floating output's level, do not
move the stacked devices' operating point: the bias and the CMFB servo set it.

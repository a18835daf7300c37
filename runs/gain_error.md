# gain_error attempts

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-24 | branch head (Cc 0.75 pF, faster core switch edges, top-plate bootstrap at 0.5 um) | `signoff sim signoff/valset.toml mismatch --corner tt --samples 6 -j 2 --schematic --out build/mm6` | samples -0.002, -0.069, -0.155, -0.231, -0.040, +0.040 %: mean -0.076 %, sigma 0.101 %, 3-sigma span -0.378 to +0.226 %; one sample with a function fault |

The spread is four times the Cs/Cf share (0.027 % a sigma); the sampled input carries the sub-ADC's
strobe kick (residue_error.md), which the mismatch samples move.

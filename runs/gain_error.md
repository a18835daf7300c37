# gain_error attempts

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-24 | branch head (Cc 0.75 pF, faster core switch edges, top-plate bootstrap at 0.5 um) | `signoff sim signoff/valset.toml mismatch --corner tt --samples 6 -j 2 --schematic --out build/mm6` | samples -0.002, -0.069, -0.155, -0.231, -0.040, +0.040 %: mean -0.076 %, sigma 0.101 %, 3-sigma span -0.378 to +0.226 %; one sample with a function fault |

The spread is four times the Cs/Cf share (0.027 % a sigma); the sampled input carries the sub-ADC's
strobe kick (residue_error.md), which the mismatch samples move.

## Integrated stage with the drawn core (2026-12-24)

Nominal figure with no mismatch, `signoff sim signoff/valset.toml mismatch --corner tt --samples 0`
(variants in scratch worktrees, each one change from the integrated tree):

| # | Change | Result |
|---|---|---|
| A | integrated tree: extracted core, bootstrapped next stage in the benches, delayed sub-ADC strobe, 2/4 um CMFB switches | gain_err +0.447 % |
| B | as A with the core's schematic (`--schematic`) | +0.322 % |
| C | as A with the benches' next stage on transmission gates | +0.250 % |
| D | as A with the sub-ADC strobe and the CMFB switches as before | +0.303 % |
| E | as A, 6 fixed-seed samples (`--samples 6`) | mean +0.48 %, sigma 0.098 %, 3-sigma span +0.19 to +0.77 %; up to 2 faulty conversions a sample |

Each change moves the figure by 0.1 to 0.2 %, all in the same direction, so the error is not one
mismatch or one block; a slow settling component in the damped phase (the settle bench takes its
final value at 21.9 ns and cannot see a drift slower than the phase) is the next thing to look at.
The row stays in signoff/pending with these figures.
| F | as A, 30 fixed-seed samples in the clean-clone CI run (`signoff run signoff/valset.toml`) | 3-sigma span -0.11 to +0.90 % |

# residue_error attempts

The residue error at tt is proportional to the residue (about +0.6% of it), which points at a gain
error at the output rather than an offset. Attempts to remove it are recorded here, failures too.

| # | Date | Change | Command and corner | Result (schematic) |
|---|---|---|---|---|
| 0 | 2026-12-23 | first whole-stage run, next stage sampled through a plain switch onto a grounded cap | scratch ngspice run of benches/residue.sp, tt | 2.93 mV, function_faults 0 |
| 1 | 2026-12-23 | next stage bottom-plate sampled at phi2n (22.0 ns), read across its cap | `signoff run signoff/valset.toml` (CI on a clean clone), tt | 2.50 mV, function_faults 0, supply 1083.6 uA |
| 2 | 2026-12-23 | sub-ADC strobe delayed by a kit delay cell so its kickback is not sampled | `signoff sim signoff/valset.toml residue --corner tt` | 2.59 mV: no change, so kickback is not the cause; reverted |

The error follows the residue's sign in every D segment (-2.6 mV at -FS, +1.9 mV at +FS, -1.3 mV
and +1.1 mV at the D = 0 ends), and the settle bench's slow tail at tt (15.9 ns to 0.8 mV, while
the output looks settled at 3 ns in the plot) suggests a slow settling component in D rather than a
capacitor ratio. The next attempt is to find that component (D-phase pole-zero doublet) with the
loop bench's closed-loop response.

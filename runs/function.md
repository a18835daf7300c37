# function attempts

| # | Date | Change | Command and corner | Result (extracted core) |
|---|---|---|---|---|
| 0 | 2026-12-24 | integrated stage, drawn core | `signoff sim signoff/valset.toml residue --corner ff_cold --out build/r5_ff_cold` | 1 faulty conversion: -FS (first measured), LS from the timeout at 11.20 ns |

At ff_cold the estimation phase of the -FS conversion reaches -0.3987 V at 4.5 ns and rings back
without crossing its target: the static error of the open estimation loop (A0 of 49 dB) is larger
than its overshoot there, so the detector sees no crossing and the timeout fires LS. The residue is
still right (+0.38 mV). The other eleven conversions at ff_cold and every conversion at tt, ss_hot
and ss_cold took LS from the detector.
| 1 | 2026-12-24 | channel and spine order of the core layout (aggressors apart from the CM loop's lines) | `bash .ci/run` on a clean clone (`signoff run signoff/valset.toml`), every corner | 0 faulty conversions at every corner: the row is met |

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
| F | as A, 30 fixed-seed samples in the clean-clone CI run (`signoff run signoff/valset.toml`), repeated unchanged by the CI run of 6dfb41f | 3-sigma span -0.11 to +0.90 % |

Each change moves the figure by 0.1 to 0.2 %, all in the same direction, so the error is not one
mismatch or one block; a slow settling component in the damped phase (the settle bench takes its
final value at 21.9 ns and cannot see a drift slower than the phase) is the next thing to look at.
The row stays in signoff/pending with these figures.

## Where the error comes from (2026-12-24)

Nominal runs at tt with no mismatch; the waveforms were read around LS and through the damped phase.

| # | Change | Command and corner | Result |
|---|---|---|---|
| A' | integrated tree (head 3906d74), extracted core | `signoff sim signoff/valset.toml mismatch --corner tt --samples 0 --out build/gx0` | gain_err +0.427 %, residue_err 0.80 mV |
| L | as A', the damped phase stretched by 30 ns (a scratch copy of the run deck, period 80 ns) | ngspice on the edited deck, tt | the output error at 21.9 ns (+0.67 mV at +0.168 V) is still +0.71 mV at 51.5 ns: a static error, not a slow tail; a conversion whose E phase ended 4 mV past its target settled to +0.02 mV |
| B' | as A' with the core's schematic | `... --samples 0 --schematic --out build/gxs` | +0.299 % |
| H | as B', stage-2 PMOS sources 72/0.6 um instead of 36/0.3 um (more A0) | ngspice on an edited copy of the schematic deck, tt | +0.616 %: worse, as the faster E phase ends 39 to 54 mV past its target |
| G | as A', CLS caps 2 pF instead of 1 pF | ngspice on an edited copy of the extracted deck, tt | +0.212 %, residue_err 0.41 mV; LS 0.5 ns later |
| G2 | G in the tree (CLS caps 2 pF, bottom-plate wire estimate 35 fF), extracted core | `signoff sim signoff/valset.toml settle --corner C --out build/c2set_C`, `signoff sim signoff/valset.toml mismatch --corner tt --samples 6 -j 3 --out build/c2mm6` | gain_err over 6 fixed-seed samples +0.139 to +0.316 % (sigma 0.076 %, 3-sigma span +0.008 to +0.462 %), up to 2 faulty conversions a sample (residue off by up to 5.7 mV); settle 20.84 ns at ss_hot (the row's 20 ns missed; 11.1 ns ff_cold, 16.0 ns ss_cold). Rejected: it trades a met row for a pending one; the tree keeps 1 pF |

Reading: the output node floats from the instant E opens, so the charge it holds then is what the
damped phase must correct, through the CLS cap only: the error left is about
e_E (Ccls + C_out) / (Ccls A0 beta), with e_E how far the output ran past its target before E
opened (25 mV at 0.168 V, tt: 0.47 ns of detector and LS delay at 55 mV/ns), C_out the rest of the
output node (0.8 pF, estimated from the netlist) and A0 beta about 110 (estimated from the loop
bench's DC gain and the capacitors). The run L shows the error tracks e_E, not time. A
faster E phase (H) makes e_E larger faster than A0 helps; a larger CLS cap (G) both slows the
ramp at the crossing and lets more of the correction through.

So three changes were tried against the figure (G/G2, H, and the earlier bench and block variants
C and D): none meets the row, and G2 breaks the settle row. What would: less run-past at E-open (a
shorter detector-to-E-open path, 0.47 ns now) or more A0 beta in the damped phase without a faster
E phase (A0 at 72 dB as planned, with the estimation phase's speed held). The row stays in
signoff/pending at its best figure with the tree as it stands: 3-sigma span -0.11 to +0.90 % (F).

## Loop gain from output resistance (2026-12-25)

Three attempts on the amplifier (the review's W1), each recorded with its command:

| # | Date | Change | Command and corner | Result |
|---|---|---|---|---|
| M1 | 2026-12-25 | new core (84c6f66): cascoded stage-2 NMOS, 72/0.6 um stage-2 PMOS sources, 40/0.4 um input pair, cross-coupled stage-1 pair; old CMFB and drivers | `signoff sim signoff/valset.toml loop --corner tt,ss_hot,ss_cold,ff_cold` | A0 60.3 dB ss_hot, 65.2 ss_cold, 77.5 ff_cold, read with the low-frequency sweep's 10 Gohm bias at a leakage-shifted operating point (docs/failures.md); gain figures were not run on this step |
| M2 | 2026-12-25 | M1 with the CMFB sensing the island and zeroed in PHI1, the E enable one gate from LS (e5dabda), core's schematic | `signoff sim signoff/valset.toml mismatch --corner tt --schematic --samples 0 --out build/mm0`; `... --samples 30 -j 4 --out build/mm30` | nominal +0.046 %, residue_err 0.089 mV; 30 samples -0.006 to +0.098 % (sigma 0.026 %), 3-sigma span -0.036 to +0.117 % |
| M3 | 2026-12-25 | M2 with the references ramped with the supplies (efb1baa), extracted core (mirrored layout 6a49408) | `signoff sim signoff/valset.toml mismatch --corner tt --samples 30 -j 4 --out build/mm30x` | 30 samples -0.094 to +0.073 % (sigma 0.038 %), 3-sigma span -0.091 to +0.138 %: met |
| M4 | 2026-12-25 | M3 with 300 fF CMFB sense caps (for pm_cm at the crossings) | `signoff sim signoff/valset.toml mismatch --corner tt --samples 30 -j 4 --out build/mm30c` | 30 samples -0.096 to +0.071 % (sigma 0.035 %), 3-sigma span -0.075 to +0.135 %: met |

The E phase now ends 22 mV past its target at tt (settle bench, run_past_mv) and the damped phase
corrects it with A0 beta of 473 (loop bench at tt, extracted core, summing nodes at VCMI), against 78
before: 22 mV x 2.09 / 473 is 0.10 mV, against the residue bench's 0.06 mV. The spread fell with it (sigma 0.145 % before): the
strobe kick and the samples' offsets now meet a loop gain six times larger. The row leaves
signoff/pending; the clean-clone CI run gives its figure of record.

# VALSET datasheet

VALSET is the first stage of a 10-bit, 20 MS/s pipeline ADC: a fully differential 1.5-bit
flip-around MDAC with a gain of two, correlated level shifting (CLS) and switched compensation, on
IHP SG13G2 at 1.2 V. It takes a 0.8 Vpp differential input, gives the next stage a residue
2 Vin - D Vref (Vref = 0.4 V) and the digital correction a code D in {-1, 0, +1} on two pins. The
amplifier core is drawn (layout/valset_core.py) and extracted; the switch network, detector,
sub-ADC, CMFB and bias are schematics with estimated wire and plate loads, and the phase sequencer
is SystemVerilog synthesised to the kit's standard cells and simulated as transistors.

Each figure below names its view (schematic, extracted core, model) and the run that made it; the
runs are listed at the end.

## Operation

In PHI1 the bottom plates of Cs and Cf track the input and the top plates sit at VCMI; the
amplifier is reset with both stages shorted differentially, and the outputs and CLS plates are at
VCM. The sub-ADC and the three direction latches decide when PHI1E falls; from then until PHI2
rises the detector is on and stores its offset, with the summing nodes holding their sampled
charge. When PHI2 rises, Cf flips
onto the output, Cs goes to the DAC level chosen by D, and the amplifier runs with its Miller
capacitors open (estimation). The detector fires LS when the summing node crosses zero in the
direction the latches predicted; the CLS caps then go in series between vap and vout, and one kit
delay cell later (DCNT = 0) COMP reconnects the Miller capacitors for the damped phase. The next
stage samples at 22.0 ns, PHI2 falls at 22.4 ns, and LS holds through the gap until PHI1.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| VINP, VINN | in | 0.6 V +/- 0.2 V each, 0.8 Vpp differential | sampled on Cs and Cf (0.5 pF each a side) in PHI1; the benches drive them through 100 ohm a side |
| VOUTP, VOUTN | out | 0.6 V +/- 0.2 V each | residue, valid at 22.0 ns after PHI2 rises and held by LS until PHI1; load 0.5 pF a side (the next stage) |
| DP, DN | out | VDDD logic | code: DP high for Vin > +Vref/4, DN high for Vin < -Vref/4; decided about 1 ns after PHI1E falls and held until the next strobe; each drives a kit buffer's input in the benches |
| VREFP, VREFN | in | 0.8 V, 0.4 V | DAC references, 25 ohm a pin |
| VREFPA, VREFNA | in | 0.8 V, 0.4 V | the sub-ADC ladder's own references, so its current never moves the DAC's levels |
| VCM | in | 0.6 V | output and DAC common mode |
| VCMI | in | 0.60 V | amplifier input common mode, on the top plates in PHI1 |
| IREF | in | 10 uA into the pin, from VDDA | every bias line is mirrored from it |
| PHI1, PHI1E, PHI2 | in | VDDD logic, 20 MS/s | non-overlapping phases, timing below |
| CLK320 | in | VDDD logic, 320 MHz | locked to PHI2; counts the timeout, and D's edge when DCNT > 0 |
| RST_N | in | VDDD logic | asynchronous reset of the sequencer; while low the compensation stays connected |
| DCNT[2:0] | in | static | 0: D one kit delay cell after LS; n: D on the n-th CLK320 edge after LS, by the 6th edge at the latest |
| HOLDC | in | static | 1: a conventional CLS stage, compensation always connected, LS on the 3rd CLK320 edge |
| VDDA, VDDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | analog and logic supplies, common ground |

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDDA = VDDD | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| Conversion rate | 20 MS/s: 50 ns a conversion, PHI2 high 22.4 ns, PHI1 high 25 ns |
| Corners held | tt (1.2 V, 27 C); ss with wcs passives at 1.08 V and 85 C (ss_hot) and -20 C (ss_cold); ff with bcs passives at 1.32 V and -20 C (ff_cold); five more crossings in runs/crossings.md (`make crossings`, 2026-12-26, extracted core), where settle, pm_dm, pm_cm and noise hold at all five and the residue row at ff with bcs passives at 85 C, 1.32 V and 1.08 V: 0.420 and 0.728 mV; the detector's and the sub-ADC's own benches miss checks at two of them (runs/crossings.md) |

## Timing

One conversion, t = 0 at PHI2 rising (the benches' clocks, benches/frame.inc):

```
t (ns)   0  E      t_ls t_d                   22.0 22.4  23.5                     48.0 48.5 50
PHI2     /''''''''''''''''''''''''''''''''''''''''''\___________________________________________
PHI1     ______________________________________________/'''''''''''''''''''''''''''''''\____
PHI1E    ______________________________________________/''''''''''''''''''''''''''\_________
LS       _____________/''''''''''''''''''''''''''''''''''''''''\______________________________
COMP     \_____________/'''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''''
EN_ZCD   '''''''''''''\____________________________________________________________/''''''''
DP, DN   =====================================================================X new code ~1 ns after PHI1E falls
         E: Cc open    LS, then D: Cc back   next stage samples at 22.0; output held until PHI1
```

CLK320 rises 1.5625 ns after PHI2 and every 3.125 ns after. With no crossing by its 4th edge the
sequencer forces LS (the timeout).

## Specification

Every row of the specification. "Extracted" is the stage with the drawn core extracted from its
layout (capacitance only), as sign-off simulates it; "Model" is model/valset_model.py with its
parameters from block simulations at the same corner. All from the CI run (Runs, below).

| Row | Limit | Extracted core, tt | Extracted core, every corner | Model | State |
|---|---|---|---|---|---|
| settle | at most 20 ns | 10.28 ns | worst ss_cold 14.65 ns (ss_hot 13.77, ff_cold 8.23) | 10.81 ns tt, 13.39 ss_hot, 9.56 ss_cold, 9.14 ff_cold | met |
| residue_error | at most 1.0 mV | 0.283 mV | tt's figure and these over the residue bench's 12 inputs, which leave out -0.2 and +0.2 V: worst ss_cold 0.419 mV (ss_hot 0.407, ff_cold 0.212); at the fast, hot crossings, with -0.2 and +0.2 V added to the inputs, 0.420 mV at ff, 1.32 V, 85 C and 0.728 mV at ff, 1.08 V, 85 C (project row residue_error_fast_hot, `make crossings`, 2026-12-26) | | met |
| gain_error | within +/-0.25% at 3 sigma | 30 samples: mean +0.069%, sigma 0.021%, 3-sigma span +0.005% to +0.133% | tt only | static error +0.182% at tt (the transistors' nominal +0.068%) | met |
| pm_dm | at least 60 deg | 77.3 deg | worst ss_hot 75.5 deg (75.5 to 80.3), with the loop bench's next stage behind a transmission gate; the model's loop deck with the whole-stage benches' bootstrapped switch read 70.9 deg at ss_hot and 73.7 at ss_cold (runs/model_agreement.md, attempt 8, 2026-12-26) | | met |
| pm_cm | at least 45 deg | 58.5 deg | worst ff_cold 47.7 deg (47.7 to 69.9) | | met |
| noise (estimate) | at most 300 uV | 239 uV: kT/C 182 on the nominal Cs + Cf = 1 pF a side; amplifier 154 sampled through the noise bench's next-stage switch (a transmission gate of 4 um NMOS and 8 um PMOS into 0.5 pF a side), 212 unsampled | worst ss_hot 246 uV (188 to 246; amplifier 86 to 161 sampled, 196 to 227 unsampled) | | met |
| supply_current | at most 1600 uA at tt | 1012 uA | tt only (752 to 1194 uA over the corners) | | met |
| model_agreement | at most 15% | 5.6% | worst ss_cold 34.7% (ss_hot 2.6, ff_cold 11.9) | model against the extracted stage; unmet at ss_cold, where the model's block decks see the next stage through a transmission gate that hardly conducts and stage 1's common mode at rest, not the stage's in D; best there 21.9% as a bench, with ss_hot then out (runs/model_agreement.md, 2026-12-26) | pending |
| sfdr (stretch) | at least 66 dB | 67.7 dB, from the model | worst ss_hot 66.1 dB (66.1 to 68.8), from the model | worst of 8 mismatch draws, parameters from the extracted stage's block runs | met |
| function_typ | 0 faults | 0 | tt only | | met |
| function | 0 faults | 0 | 0 at every corner | | met |
| startup | at most 10 conversions | 1 | 1 at every corner | | met |
| held_slowdown (stretch) | at least 30% | 108.6% | tt only | | met |
| core_pm_dm (drawn core alone) | at least 60 deg | 74.1 deg | worst ss_hot 69.6 deg (ss_cold 72.7, ff_cold 77.4) | | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | no corner | the expected LS and D edges are the model's (model/sequencer.py) | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | 0; 0.797 ns; 0.118 ns | slow and fast Liberty corners, 5% derate | | met |

The project's own rows, at tt: gain_error_nominal (the nominal part, the short deck the planted
circuit faults rerun) +0.068 %; over the mismatch deck's 30 samples, ls_timeouts_mismatch 0 of 60
conversions and function_mismatch 0 faults with the stage's offset removed; stage_offset (stretch)
mean -0.65 mV, sigma 2.82 mV at the output; over the detector's own 30 samples (zcd_mm, inputs at
VCMI), zcd_offset mean +0.26 mV, sigma 1.49 mV against 1.0 mV (pending) and zcd_delay_od5 (stretch)
0.61 to 1.01 ns. In the crossings configuration, residue_error_fast_hot (the residue row at ff, 85 C,
1.32 V and 1.08 V) is 0.420 and 0.728 mV.

Beside the rows, at tt, ss_hot, ss_cold and ff_cold: the loop bench's A0 is 66.3, 60.8, 65.7 and
72.4 dB and A0 beta 527, 341, 524 and 764 (186 at ff, 1.08 V, 85 C and 384 at ff, 1.32 V, 85 C,
runs/crossings.md), and its predicted D-phase decay 1.65, 1.82, 1.82 and 1.44 ns against the settle
bench's 1.18, 1.77, 1.88 and 0.88 ns; the settle bench's run-past at E-open is 38, 43, 60 and 20 mV,
its charge across LS -0.24, -0.93, -0.62 and -0.15 % (under 1 %), and vout's common mode at 21.9 ns
+14, -28, -75 and +42 mV against VCM (its aim of 20 mV is not met: runs/vout_cm.md). With the
core before this one the detector fired LS 0.4 to 1.05 ns after PHI2 for one sign of the +/-20 mV
residues (docs/failures.md); that reading was not repeated on this core.

The noise row is an estimate: ngspice has no periodic noise analysis, so it is .noise of the
damped phase read across the noise bench's own next stage, 0.5 pF a side behind a transmission
gate of 4 um NMOS and 8 um PMOS, plus kT/C taken on the nominal Cs + Cf = 1 pF a side at every
corner. That gate filters part of the amplifier's noise: unsampled, at the output itself, the
amplifier gives 212 uV at tt (196 to 227 over the corners) against the 154 uV sampled, so a next
stage with a faster switch, such as the residue bench's bootstrapped NMOS, sees more noise than
the row's figure. The pending rows, with
their reasons, are in signoff/pending; their attempts are in runs/.

Blocks, each from its own bench on the schematic (the detector's 2026-12-25, the others 2026-12-24):

| Block | Figure | Value | Run |
|---|---|---|---|
| valset_zcd | delay at 0.1 V/ns, rise and fall; ready from PHI2 at ss_cold (2026-12-25) | 0.343 and 0.369 ns; 0.423 ns | `signoff sim signoff/valset.toml zcd --corner C` |
| valset_zcd | hysteresis, static (2026-12-25) | 1.64 mV | same |
| valset_zcd | offset after storage, 30 samples at tt; delay at 5 mV overdrive, slower edge | mean +0.24 mV, sigma 1.42 mV; 0.60 to 0.92 ns | the CI run (Runs, below): `zcd_mm` of signoff/valset.toml, 30 samples |
| valset_subadc | decision from PHI1E at 1 mV (strobe a kit delay cell after PHI1E) | 0.84 ns; 1.53 ns at ss_cold | `... subadc --corner C` |
| valset_subadc | threshold error, systematic | 0.75 mV; 3.5 mV at ss_cold | same |
| valset_seq | detector edge to LS | 0.158 ns; 0.253 ns at ss_hot | `... seq --corner C`, transistor level |
| valset_seq | average current from VDDD | 48 uA | same |
| valset_seq | synthesised size | 46 kit cells, 476 transistors | `make` |
| valset_core | drawn area, wiring capacitance | 71 x 128 um, 523 fF | `signoff run signoff/valset_core.toml --only drc,lvs,pex,spec` |

## Plots

Drawn by `make plots` (benches/plot.py) from the runs named in each plot's footer.

![A full-scale conversion at tt](plots/full_scale_tt.png)

A +FS step after -FS at tt, extracted core: the detector fires LS about 3.6 ns after PHI2, COMP
follows a kit delay cell later (0.3 ns), and the settle bench's worse step is inside its 0.8 mV
band at 10.3 ns.

![A full-scale conversion at ss_hot](plots/full_scale_ss_hot.png)

The same at ss_hot (1.08 V, 85 C): LS at about 4.3 ns, settled at 13.8 ns (ss_cold, the slowest corner, settles at 14.65 ns in the CI run).

![Residue against input at tt](plots/residue.png)

The residue as the next stage takes it at the residue bench's 12 inputs (both ends, both thresholds
+/-5 mV, zero, small residues of both signs), against 2 Vin - D Vref.

![Residue over the input range, 23 inputs](plots/residue_dense.png)

23 inputs 35 mV apart through the convert bench (`make residue-dense`, outside CI), drawn on
2026-12-24 with the earlier core and not redrawn on this one (its footer names that run).

![Damped-phase loop gain at each corner](plots/loop_gain.png)

The differential loop gain of the damped phase at the four corners, each crossing and margin marked.

![Model: stage INL](plots/model_inl.png)

![Model: spectrum of a 10-bit pipeline with this stage](plots/model_spectrum.png)

The model's stage INL, and the spectrum of a 10-bit pipeline with this stage first and an ideal back
end (a coherent full-scale sine, worst of 8 seeded mismatch draws), from the parameter file named in
the footer.

![Switched against held compensation at tt](plots/held.png)

![valset_core layout](plots/valset_core_layout.png)

The drawn core (`make layout-plot`, from build/gds/valset_core.gds).

## How the comparison with held compensation is made

The held bench runs one stage twice in one deck, with the same inputs, bias and loads: first with
switched compensation (HOLDC = 0), then, after a reset, with HOLDC = 1: its Miller capacitors stay connected in
every phase, and an added Cc section closes, sized for a margin of 60 degrees in estimation, which
gives 42 to 48 degrees with the stage's own drivers (the loop bench's pm_hold_deg: 44.7, 41.8, 46.1
and 47.7 deg at tt, ss_hot, ss_cold and ff_cold, extracted core, the CI run); the detector is off and
LS comes at the third CLK320 edge. Both
draw the same amplifier current. slowdown_pct is the held run's settling time over the switched
one's, less one. At tt the held run reaches its band at 21.3 ns, against 10.2 ns switched.

## Runs

CI is the clean-clone `bash .ci/run` of commit 191c607 (2026-12-26, 33 minutes on 8 cores, 233.0 +
1.4 counted core-minutes; the clean-clone runs of 4ab6db6 and 8619b36 gave every figure alike,
in 33 minutes and 231.3 + 1.4, and in 27 minutes and 191.4 + 1.7): `signoff run` on
signoff/valset.toml (SIGNOFF OPEN: model_agreement and zcd_offset pending) and on signoff/valset_core.toml (SIGNOFF PASS: DRC 0, LVS match, core_pm_dm met);
the three planted faults of the stage (the two circuit faults on the nominal mismatch deck,
gain_error_nominal) and the layout fault of the core were caught. The model column is that run's
model bench (`model` in signoff/valset.toml, `python3 model/bench.py` at each corner);
model/params_tt.json is that run's parameter file at tt. The stage offset and the detector's offset
are the means and sigmas of that run's 30 fixed-seed samples (mismatch and zcd_mm, per-sample
figures from their run folders). The fast, hot crossings' residue figures are from `make crossings`
(2026-12-26, extracted core, runs/crossings.md). Plots name their own runs in their footers (`make
plots`, 2026-12-26, their runs on 5cdbdfd; the plotted benches and the blocks are the same in
191c607).

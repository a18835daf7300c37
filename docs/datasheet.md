# VALSET datasheet

VALSET is the first stage of a 10-bit, 20 MS/s pipeline ADC: a fully differential 1.5-bit
flip-around MDAC with a gain of two, correlated level shifting and switched compensation, on IHP
SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). The amplifier core is drawn, and every whole-stage
figure below comes from the stage with the core extracted from its layout (capacitance only) and
the other blocks as schematics with estimated wire and plate loads. No figure comes from a model.

## Operation

In PHI1 the bottom plates of Cs and Cf track the input and the top plates sit at VCMI; the
amplifier is reset with both stages shorted differentially, and the outputs and CLS plates are at
VCM. The sub-ADC and the three direction latches decide when PHI1E falls. When PHI2 rises, Cf flips
onto the output, Cs goes to the DAC level chosen by D, and the amplifier runs with its Miller
capacitors open (estimation). The detector fires LS when the summing node crosses zero in the
direction the latches predicted; the CLS caps then go in series between vap and vout, and one kit
delay cell later (DCNT = 0) COMP reconnects the Miller capacitors for the damped phase. The next
stage samples at 22.0 ns, PHI2 falls at 22.4 ns, and LS holds through the gap until PHI1.

| Signal | Level | Notes |
|---|---|---|
| Input | 0.8 Vpp differential, CM 0.6 V | through 100 ohm a side |
| VREFP, VREFN | 0.8 V, 0.4 V | 25 ohm a pin |
| VCM, VCMI | 0.6 V, 0.65 V | output and amplifier input common mode |
| IREF | 10 uA into iref | counted in the supply current |
| PHI1, PHI1E, PHI2 | 20 MS/s | PHI2 high 0 to 22.4 ns, PHI1 23.5 to 48.5 ns, PHI1E falls at 48.0 ns |
| CLK320 | 320 MHz | rising 1.5625 ns after PHI2 and every 3.125 ns |
| DCNT[2:0] | 0 | D after a kit delay cell; n counts CLK320 edges after LS |
| HOLDC | 0 | 1 keeps the compensation connected (a conventional CLS stage) |

## Figures

Whole stage with the extracted core, from the clean-clone `bash .ci/run` of commit 6dfb41f on
2026-12-24 (`signoff run signoff/valset.toml`, every corner), except the nominal gain error (`signoff
sim signoff/valset.toml mismatch --corner tt --samples 0`, same tree and day); the row limits are the
specification's, and the rows that miss them are listed in `signoff/pending`.

| Figure | tt | Other corners | Bench |
|---|---|---|---|
| Settling to 0.8 mV, full-scale step | 13.5 ns | 7.8 (ff_cold) to 19.1 ns (ss_hot) | settle |
| Overshoot at LS | 32 mV | 17 (ff_cold) to 72 mV (ss_cold) | settle |
| Residue error, 12 inputs | 0.99 mV | 0.85 (ff_cold) to 1.04 mV (ss_cold) | residue |
| Gain error | nominal +0.43% | 30 mismatch samples: 3-sigma span -0.11 to +0.90% | mismatch |
| Phase margin, damped phase, differential | 76.5 deg at 60 MHz | 76.6 to 78.6 deg | loop |
| Phase margin, common mode (PHI1, E, D) | 78.9 deg | 63.0 deg at ff_cold | loop |
| Phase margin, estimation with HOLDC | 60.5 deg | 57.3 to 63.7 deg | loop |
| DC gain of the amplifier | 47.8 dB | 45.6 to 49.5 dB | loop |
| Output noise (estimate: .noise of D at the next stage's capacitor, plus kT/C) | 235 uV | 188 to 248 uV | noise |
| Supply current, 20 MS/s, logic and IREF included | 1008 uA | | residue |
| Start-up after a supply and IREF ramp | right from the second conversion | third at ff_cold | startup |
| Settling with held compensation, against switched | +58.8% | | held |

Blocks, each from its own bench on the schematic, 2026-12-24:

| Block | Figure | Value | Run |
|---|---|---|---|
| valset_zcd | delay at 0.1 V/ns; from enable at ss_cold | 0.314 ns; 0.427 ns | `signoff sim signoff/valset.toml zcd --corner C` |
| valset_zcd | hysteresis | 1.80 mV | same |
| valset_subadc | decision from PHI1E at 1 mV (strobe a kit delay cell after PHI1E) | 0.84 ns; 1.53 ns at ss_cold | `... subadc --corner C` |
| valset_subadc | threshold error, systematic | 0.75 mV; 3.5 mV at ss_cold | same |
| valset_seq | detector edge to LS | 0.158 ns; 0.253 ns at ss_hot | `... seq --corner C`, transistor level |
| valset_seq | average current from VDDD | 48 uA | same |
| valset_seq | synthesised size | 46 kit cells, 476 transistors | `make` |
| valset_core | drawn area, wiring capacitance | 151 x 94 um, 770 fF | `signoff run signoff/valset_core.toml --only drc,lvs,pex,spec` |

![valset_core layout](plots/valset_core_layout.png)

The layout picture is drawn by `make layout-plot` from build/gds/valset_core.gds.

## A full-scale conversion

![vout, vap and Vx with LS, COMP and EN_ZCD over one +FS conversion at tt](plots/full_scale_tt.png)

The figure is drawn by `make plot` from the settle bench at tt (schematic, 2026-12-23). The summing
node error is shown ten times enlarged. The detector fires about 1.4 ns after PHI2, COMP rises
0.35 ns later, and the output is inside its settling band well before the next stage samples.

## How the comparison with held compensation is made

The held bench runs one stage twice in one deck, with the same inputs, bias and loads: first with
switched compensation (HOLDC = 0), then, after a reset, with HOLDC = 1: its Miller capacitors stay connected in
every phase, an added Cc section closes for a margin of at least 60 degrees in estimation (the loop
bench prints it as pm_hold_deg), the detector is off and LS comes at the third CLK320 edge. Both
draw the same amplifier current. slowdown_pct is the held run's settling time over the switched
one's, less one. At tt the held run reaches its band at 21.4 ns, against 13.5 ns switched.

# VALSET datasheet

VALSET is the first stage of a 10-bit, 20 MS/s pipeline ADC: a fully differential 1.5-bit
flip-around MDAC with a gain of two, correlated level shifting and switched compensation, on IHP
SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). Every figure below comes from the schematic, with
estimated wire and plate loads; no block is drawn yet, and no figure comes from an extracted layout
or from a model.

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

## Figures at tt

Whole stage, schematic, from `bash .ci/run` on a clean clone (2026-12-23), tt unless a corner is
named. The row limits are the specification's; figures that miss them are listed in
`signoff/pending`.

| Figure | Value | Bench |
|---|---|---|
| Settling to 0.8 mV, full-scale step | 15.9 ns (5.7 ns at ff_cold; 21.2 and 21.7 ns at ss_hot and ss_cold) | settle |
| Overshoot at LS | 96 mV differential | settle |
| Residue error, 13 inputs | 2.50 mV, no faulty conversion | residue |
| Gain error, 30 mismatch samples | mean +0.667%, sigma 0.076% | mismatch |
| Phase margin, D phase, differential | 115 deg at 267 MHz | loop |
| Phase margin, common mode (PHI1, E, D) | 96 deg, 77.6 deg at ff_cold | loop |
| Phase margin, E phase with HOLDC | 102 deg | loop |
| Output noise (estimate: .noise of D plus kT/C) | 480 uV (amplifier 444 uV, kT/C 182 uV) | noise |
| Supply current, 20 MS/s, logic and IREF included | 1084 uA | residue |
| Start-up after a supply and IREF ramp | right from the second conversion | startup |

Blocks, each from its own bench at tt (2026-12-23):

| Block | Figure | Value | Run |
|---|---|---|---|
| valset_zcd | delay at 0.1 V/ns (0.02 V/ns) | 0.315 ns (0.433 ns); 0.38 to 0.40 ns at ss | `signoff sim signoff/valset.toml zcd --corner tt`, schematic |
| valset_zcd | hysteresis, input noise | 1.8 mV, 438 uV rms | same |
| valset_zcd | input capacitance a side | 11.9 fF | same |
| valset_zcd | average current | 176 uA | same |
| valset_subadc | decision at 1 mV overdrive | 0.59 ns; 1.05 ns at ss_cold | plain ngspice run of benches/subadc.sp with the corner's header, schematic |
| valset_subadc | threshold error, systematic | 1.25 mV; 4.5 mV at ss_cold and ff_cold | same |
| valset_subadc | average current | 28 uA | same |
| valset_seq | zcd to LS, LS to COMP (DCNT = 0) | 0.155 ns, 0.347 ns | `signoff sim signoff/valset.toml seq --corner tt`, transistor level |
| valset_seq | average current from VDDD | 66 uA | same |
| valset_seq | synthesised size | 65 kit cells, 1020 um2 | `make` |

## A full-scale conversion

![vout, vap and Vx with LS, COMP and EN_ZCD over one +FS conversion at tt](plots/full_scale_tt.png)

The figure is drawn by `make plot` from the settle bench at tt (schematic, 2026-12-23). The summing
node error is shown ten times enlarged. The detector fires about 1.4 ns after PHI2, COMP rises
0.35 ns later, and the output is inside its settling band well before the next stage samples.

## How the comparison with held compensation is made

The held bench puts two stages in one deck with the same inputs, bias and loads. One runs with
switched compensation (HOLDC = 0). The other has HOLDC = 1: its Miller capacitors stay connected in
every phase, an added Cc section closes for a margin of at least 60 degrees in estimation (the loop
bench prints it as pm_hold_deg), the detector is off and LS comes at the third CLK320 edge. Both
draw the same amplifier current. slowdown_pct is the held stage's settling time over the switched
one's, less one.

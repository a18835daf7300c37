# VALSET

VALSET is the first stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2 at 1.2 V: a fully
differential 1.5-bit flip-around multiplying DAC with a gain of two. It uses correlated level
shifting (CLS) and switched compensation. The Miller capacitors are open while the loop estimates
the residue, so the amplifier rings fast and underdamped; a zero-crossing detector on the summing
node fires the level shift, and a kit delay cell later the capacitors reconnect so the loop
finishes critically damped. The whole stage is hand-written SPICE on sg13_lv devices and cap_cmim
capacitors, and its phase sequencer is SystemVerilog synthesised to sg13g2_stdcell, whose netlist
runs at transistor level in every whole-stage transient.

## Block diagram

```
            vinp/vinn (100 ohm a side)
                 |                 \
                 v                  v
          +-------------+     +---------------+  dp dn
          | valset_swnet|<----| valset_subadc |---------+
          | Cs Cf DAC   |     | 2 code + 3    |  dir    |
          | CLS caps    |     | direction SA  |----+    |
          +-------------+     +---------------+    |    |
            |vxp/vxn  ^ voutp/voutn, clsbp/clsbn    |    |
            v         |                             v    |
          +-------------+   vap/van  +-------------+   +-------------+
          | valset_core |----------->| valset_cmfb |   | valset_seq  |
          | 2-stage amp |<-----------| CMFB on vout|   | (kit cells) |
          | Cc switches |   vcmfb    +-------------+   |             |
          | CLS switches|<---------------- ls, comp ---|             |
          +-------------+                              |             |
            |vxp/vxn                                   |             |
            v                                          |             |
          +-------------+  zcd ----------------------->|             |
          | valset_zcd  |<-- phi2 -------- en_zcd, en1-|             |
          +-------------+                              +-------------+
          +-------------+                                 ^ phi1 phi1e phi2
          | valset_bias | IREF -> every block's bias      | clk320 dcnt holdc rst_n
          +-------------+
```

| Block | File | Contents |
|---|---|---|
| valset_core | ip/valset_core.spice | NMOS pair with PMOS-cascoded loads, a cross-coupled pair and a local CM loop, cascoded NMOS common-source second stages, Miller Cc switched at the stage-1 plate with an rppd nulling resistor, the HOLDC Cc section, PHI1 reset and CLS switches; drawn by layout/valset_core.py |
| valset_cmfb | ip/valset_cmfb.spice | two 300 fF caps from vout onto the second stages' PMOS gates, zeroed in PHI1 by diode-connecting those PMOS sources |
| valset_zcd | ip/valset_zcd.spice | three rppd-loaded preamplifiers into a comparator with hysteresis, tail-gated; series caps before preamps 2 and 3 store the offset while phi2 is low (from the detector's enable to PHI2 rising) |
| valset_subadc | ip/valset_subadc.spice | StrongARM latches at +/-Vref/4 (code) and at 0, +/-Vref/2 (direction), strobed a kit delay cell after PHI1E, on their own reference pins |
| valset_swnet | ip/valset_swnet.spice | bottom-plate sampling, flip-around and DAC switches (bootstrapped NMOS on mid-rail nodes), Cs = Cf = 0.5 pF, CLS caps 1 pF, and the core's switch drivers with their bootstraps |
| valset_bias | ip/valset_bias.spice | IREF diode and one mirror branch for each bias line |
| valset_seq | rtl/valset_seq.sv | phase sequencer, built into build/valset_seq.spice by `make` |
| valset_top | ip/valset_top.spice | joins the blocks; included by the benches |

The core is drawn by a klayout.db script on the kit's PCells, mirrored about the input pair's
common-centroid axis with each half's devices on its own side and straps written out in the
script; DRC clean and LVS matched, and every whole-stage bench simulates its extraction. `make
netcaps` prints each differential pair of nets' extracted capacitance and the halves' difference.

![valset_core layout](docs/plots/valset_core_layout.png)

## Results

Every row of the specification, with the whole stage at transistor level and the core extracted
from its layout (capacitance only), as sign-off simulates it, from the clean-clone CI run named
below. The model column is model/valset_model.py with its parameters from the model bench's block
simulations at the same corner. The stage with the core's schematic was run at ss_hot for settle
only, on an earlier core (runs/schematic.md); this core was not.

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

The run is the clean-clone `bash .ci/run` of commit 191c607 on 2026-12-26 (33 minutes on 8 cores,
233.0 core-minutes of the stage's benches and 1.4 of the core's by .ci/bench_minutes.py's count, over
the 200 aimed at); the clean-clone run of 4ab6db6, which changed only documents, the plots and
model/params_tt.json, gave every figure alike in 33 minutes and 231.3 + 1.4 core-minutes with the
machine to itself, and that of 8619b36 (documents only) in 27 minutes and 191.4 + 1.7. No deck of
any bench, the model bench's included, took an operating point from ngspice's transient fallback.
The pending reasons are in `signoff/pending`, which CI prints; the attempts at the pending rows are
in runs/model_agreement.md and runs/zcd.md, and those that met gain_error and residue_error in
runs/gain_error.md and runs/residue_error.md. The crossings outside CI, the fast, hot ones with the
residue row among them, are in runs/crossings.md (`make crossings`, 2026-12-26); CI's cost in
runs/ci_cost.md.

## Using it

You need the tools of a `chip` machine on PATH (ngspice 45, Yosys, Icarus Verilog), the IHP kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer into build/valset_seq.spice, draws build/gds/valset_core.gds and prints its differential nets' capacitances |
| `make test` | runs the measurement and layout-rule tests, the sequencer's logic bench, and the two kit rules measured on the drawn core (LU.b and wide-line space, layout/rules.py) |
| `make run INPUTS="0.31 -0.05"` | the main job: the whole stage converts the inputs given (differential volts, within +/-0.4 V; the default is these two, about 3 minutes at tt) after a warm-up conversion, and prints each code and the residue as the next stage takes it, with the run's minutes; `CORNER=ss_hot` picks another corner |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow and prints its violations and slacks (below) |
| `make sim BENCH=settle CORNER=ss_hot` | runs one bench at one corner |
| `make plot` | redraws docs/plots/full_scale_tt.png from a settle run at tt |
| `make plots` | runs the benches the datasheet's plots name (outside CI) and redraws every plot in docs/plots |
| `make residue-dense` | 23 inputs through the convert bench at tt, drawn as docs/plots/residue_dense.png (about 25 core-minutes) |
| `make model-caps` | prints the model's gain error, INL and SFDR from model/params_tt.json with the switch network's own capacitors |
| `make netcaps` | extracts the drawn core and prints each differential pair of nets' wiring capacitance, difference and coupling (also part of `make`) |
| `make layout-plot` | redraws docs/plots/valset_core_layout.png from the drawn core |
| `make island-test` | runs the settle bench at tt with and without a known 100 fF on each side of the output island: the charge across LS (from the E and LS switches' replicas) must not move with it (runs/ls_charge.md) |
| `make headroom` | prints Vds - Vdsat of the core's stacked devices at each corner, on the schematic |
| `make crossings` | runs each block's shortest bench at the crossings outside CI and writes runs/crossings.md |
| `bash .ci/run` | the CI run: install, build, test, and `signoff run` on each configuration (signoff/valset.toml for the stage, signoff/valset_core.toml for the drawn core) |

## Sequencer flow

`make flow` runs the sequencer (rtl/valset_seq.sv) through the kit's stock OpenROAD flow
(ihp-sg13g2; configuration and constraints in flow/) on two threads, with every output under
build/flow/, and prints `violations`, `setup_slack_ns` and `hold_slack_ns`; it is the command bench
`flow` of the sign-off. `violations` counts the router's DRC markers, antenna nets and the markers of
the kit's KLayout deck, except its chip-level density and coverage rules (whole-chip Activ, GatPoly
and metal density, 800 um windows): a 92 x 95 um block has no chip density of its own, the stock
flow fills only the top metals, and fill is a step of the chip that places this block. That count
(15 markers) is printed apart and is not judged. The slacks are the worst over the slow and fast
Liberty corners with a 5% derate (in the SDC, flow/valset_seq.sdc).

Timed, since they are synchronous:
- the edge count and the sampled LS on CLK320 gated to PHI2 (3.125 ns);
- PHI2 into the clock gate's enable: it is locked to CLK320 and changes 1.56 to 2.09 ns after a
  CLK320 rise;
- the clocked outputs, which settle within their CLK320 period.

Not timed, since they act without a clock:
- the detector's edge ZCD sets LS at once through gates and latches; that delay and the fire pulse
  are measured at transistor level by the seq bench;
- DIR is settled before PHI2 rises;
- PHI1 and RST_N clear the state only while PHI2 holds the gated clock stopped, each clear edge at
  least 3 ns from a clock edge;
- PHI1E, and PHI2's own paths to COMP and EN1, are phase edges that the analog stage takes;
- DCNT and HOLDC are static in a run.

The datasheet is docs/datasheet.md, the design failures met so far are in docs/failures.md, and the
review table is docs/review.md.

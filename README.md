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
          | 2-stage amp |<-----------| SC CMFB     |   | (kit cells) |
          | Cc switches |   vcmfb    +-------------+   |             |
          | CLS switches|<---------------- ls, comp ---|             |
          +-------------+                              |             |
            |vxp/vxn                                   |             |
            v                                          |             |
          +-------------+  zcd ----------------------->|             |
          | valset_zcd  |<---------------- en_zcd, en1-|             |
          +-------------+                              +-------------+
          +-------------+                                 ^ phi1 phi1e phi2
          | valset_bias | IREF -> every block's bias      | clk320 dcnt holdc rst_n
          +-------------+
```

| Block | File | Contents |
|---|---|---|
| valset_core | ip/valset_core.spice | NMOS pair with PMOS-cascoded loads and a local CM loop, NMOS common-source second stages, Miller Cc switched at the stage-1 plate with an rppd nulling resistor, the HOLDC Cc section, PHI1 reset and CLS switches; drawn by layout/valset_core.py |
| valset_cmfb | ip/valset_cmfb.spice | switched-capacitor CMFB on vap/van driving the second stages' sources |
| valset_zcd | ip/valset_zcd.spice | three rppd-loaded preamplifiers into a comparator with hysteresis, tail-gated |
| valset_subadc | ip/valset_subadc.spice | StrongARM latches at +/-Vref/4 (code) and at 0, +/-Vref/2 (direction), strobed a kit delay cell after PHI1E, on their own reference pins |
| valset_swnet | ip/valset_swnet.spice | bottom-plate sampling, flip-around and DAC switches (bootstrapped NMOS on mid-rail nodes), Cs = Cf = 0.5 pF, CLS caps 1 pF, and the core's switch drivers with their bootstraps |
| valset_bias | ip/valset_bias.spice | IREF diode and one mirror branch for each bias line |
| valset_seq | rtl/valset_seq.sv | phase sequencer, built into build/valset_seq.spice by `make` |
| valset_top | ip/valset_top.spice | joins the blocks; included by the benches |

The core is drawn by a klayout.db script on the kit's PCells (common-centroid input pair with
dummies, channel-routed straps written out in the script), DRC clean and LVS matched, and every
whole-stage bench simulates its extraction.

![valset_core layout](docs/plots/valset_core_layout.png)

## Results

Every row of the specification, with the whole stage at transistor level and the core extracted
from its layout (capacitance only). The schematic column gives the core's schematic where a run
on it was made. The model is not built, so no figure comes from it yet.

| Row | Limit | Extracted core, tt | Extracted core, worst corner | Schematic | Run | State |
|---|---|---|---|---|---|---|
| settle | at most 20 ns | 13.51 ns | ss_hot 19.06 ns (ss_cold 17.39, ff_cold 7.80) | | CI | met |
| residue_error | at most 1.0 mV | 0.99 mV | ss_cold 1.04 mV (ss_hot 0.94, ff_cold 0.85) | | CI | pending |
| gain_error | within +/-0.25% at 3 sigma | nominal +0.427% (C) | 30 samples: 3-sigma span -0.11% to +0.90% (CI) | nominal +0.299% (C) | C, CI | pending |
| pm_dm | at least 60 deg | 76.5 deg | 76.5 deg (tt); 76.5 to 78.6 | | CI | met |
| pm_cm | at least 45 deg | 78.9 deg | ff_cold 63.0 deg | | CI | met |
| noise (estimate) | at most 300 uV | 235 uV | ss_hot 248 uV | | CI (E) | met |
| supply_current | at most 1600 uA at tt | 1008 uA | tt only | | CI | met |
| function_typ | 0 faults | 0 | tt only | | CI | met |
| function | 0 faults | 0 | 0 at every corner | | CI | met |
| startup | at most 10 conversions | 1 | ff_cold 2 | | CI | met |
| held_slowdown (stretch) | at least 30% | 58.8% | tt only | | CI | met |
| core_pm_dm (drawn core alone) | at least 60 deg | 73.5 deg | ss_cold 70.1 deg (ss_hot 70.1, ff_cold 76.4) | | CI | met |
| model_agreement | at most 15% | not built | | | | pending |
| sfdr (stretch) | at least 66 dB | not built | | | | pending |
| logic_bench, logic_reset | 0, 0 | 0, 0 | no corner | | I | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not built | | | | pending |

Runs, all on 2026-12-24. CI is the clean-clone `bash .ci/run` of commit 6dfb41f, whose
`signoff run signoff/valset.toml` and `signoff run signoff/valset_core.toml` gave every row of this
tree at every corner (38 minutes on 8 cores, 195 core-minutes of benches); C is a single bench on
the same tree.

| Run | Command |
|---|---|
| CI | `bash .ci/run` on a clean clone of 6dfb41f (`signoff run signoff/valset.toml`, every corner, 30 mismatch samples) |
| C | `signoff sim signoff/valset.toml mismatch --corner tt --samples 0` (nominal, extracted core), and the same with `--schematic` for the schematic column |
| E | the noise bench of the CI run: .noise of the damped phase read across the next stage's sampling capacitor, plus kT/C (the full band at the output pins is printed as wide_noise_uv, 230 to 275 uV) |
| I | `make logic` (also run by CI) |

The pending reasons are in `signoff/pending`, which CI prints; the attempts at the pending rows are
in runs/. The crossings outside CI are in runs/crossings.md.

## Using it

You need the tools of a `chip` machine on PATH (ngspice 45, Yosys, Icarus Verilog), the IHP kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer into build/valset_seq.spice and draws build/gds/valset_core.gds |
| `make test` | runs the measurement and layout-rule tests, the sequencer's logic bench, and the two kit rules measured on the drawn core (LU.b and wide-line space, layout/rules.py) |
| `make run INPUTS="0.31 -0.05"` | the main job: the whole stage converts the inputs given (differential volts, within +/-0.4 V; the default is these two, about 3 minutes at tt) after a warm-up conversion, and prints each code and the residue as the next stage takes it, with the run's minutes; `CORNER=ss_hot` picks another corner |
| `make flow` | runs the sequencer through the kit's stock OpenROAD flow and prints its violations and slacks (below) |
| `make sim BENCH=settle CORNER=ss_hot` | runs one bench at one corner |
| `make plot` | redraws docs/plots/full_scale_tt.png from a settle run at tt |
| `make layout-plot` | redraws docs/plots/valset_core_layout.png from the drawn core |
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

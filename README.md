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
| valset_core | ip/valset_core.spice | telescopic NMOS input stage with a local CM loop, NMOS common-source second stages, Miller Cc switched at both plates, the HOLDC Cc section, PHI1 reset and CLS switches |
| valset_cmfb | ip/valset_cmfb.spice | switched-capacitor CMFB on vap/van driving the second stages' sources |
| valset_zcd | ip/valset_zcd.spice | three rppd-loaded preamplifiers into a comparator with hysteresis, tail-gated |
| valset_subadc | ip/valset_subadc.spice | StrongARM latches at +/-Vref/4 (code) and at 0, +/-Vref/2 (direction), SR latches |
| valset_swnet | ip/valset_swnet.spice | bottom-plate sampling, flip-around and DAC switches, Cs = Cf = 0.5 pF, CLS caps 1 pF |
| valset_bias | ip/valset_bias.spice | IREF diode and one mirror branch for each bias line |
| valset_seq | rtl/valset_seq.sv | phase sequencer, built into build/valset_seq.spice by `make` |
| valset_top | ip/valset_top.spice | joins the blocks; included by the benches |

## Results

Every row of the specification on the schematic: no block is drawn yet, so no figure comes from an
extracted layout, and the model is not built.

| Row | Limit | Value at tt | Worst corner (value) | From | State |
|---|---|---|---|---|---|
| settle | at most 20 ns | 15.94 ns | ss_cold (21.74 ns) | schematic | met at tt and ff_cold, pending at ss_hot and ss_cold |
| residue_error | at most 1.0 mV | 2.50 mV | ss_cold (69.1 mV) | schematic | pending |
| gain_error | within +/-0.25% at 3 sigma | mean +0.667%, sigma 0.076% (+0.44% to +0.90%) | tt, 30 samples | schematic | pending |
| pm_dm | at least 60 deg | 115.1 deg | ss_cold (-43.6 deg) | schematic | met at tt and ff_cold (97.9 deg), pending at ss |
| pm_cm | at least 45 deg | 96.0 deg (lowest of PHI1, E, D) | ff_cold (77.6 deg) | schematic | met at every corner |
| noise (estimate) | at most 300 uV | 480.3 uV (444.5 amplifier, 182.1 kT/C) | ss_cold (1513 uV) | schematic, .noise plus kT/C | pending |
| supply_current | at most 1600 uA at tt | 1083.6 uA | tt only | schematic | met |
| model_agreement | at most 15% | not built | | model | pending |
| held_slowdown (stretch) | at least 30% | not measured: the two-stage deck ran past its 40-minute time-out | tt only | schematic | pending |
| sfdr (stretch) | at least 66 dB | not built | | model | pending |
| function_typ | 0 faults | 0 | tt only | schematic | met |
| function | 0 faults | 0 | ss_cold (12) | schematic | met at tt and ff_cold, pending at ss |
| startup | at most 10 conversions | 1 | ss_cold (never right in 9) | schematic | met at tt and ff_cold, pending at ss |
| logic_bench | 0 failures | 0 | no corner | Icarus, RTL and mapped netlist | met |
| logic_reset | 0 unknown outputs | 0 | no corner | Icarus | met |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 ns | not built | | OpenROAD | pending |

Every figure comes from `bash .ci/run` (`signoff run signoff/valset.toml`, whole) on a clean clone on
2026-12-23, except the ss worst cases, which come from the same run's corner runs; the loop and noise
figures at tt were also reproduced with `signoff sim signoff/valset.toml loop --corner tt` and
`... noise --corner tt` the same day. The pending reasons are in `signoff/pending`.

Rows not met and parts not built are listed in `signoff/pending`, which CI prints.

## Using it

You need the tools of a `chip` machine on PATH (ngspice 45, Yosys, Icarus Verilog), the IHP kit
under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer and writes build/valset_seq.spice |
| `make test` | runs the measurement tests and the sequencer's logic bench |
| `make run` | converts the residue bench's inputs at tt with the whole stage and prints each code and residue |
| `make sim BENCH=settle CORNER=ss_hot` | runs one bench at one corner |
| `make plot` | redraws docs/plots/full_scale_tt.png from a settle run at tt |
| `bash .ci/run` | the CI run: install, build, test, and `signoff run` on each configuration (79 minutes on 8 cores on 2026-12-23) |

The datasheet is docs/datasheet.md, the design failures met so far are in docs/failures.md, and the
review table is docs/review.md.

# alembic-filter

alembic-filter is a current-input anti-alias front end for sensor chips on SKY130 at 1.8 V. The sensor's current enters a second-order current-mode Butterworth low-pass with a 400 kHz corner, built from two resistance-tunable dual-output CCIIs and two grounded MIM capacitors. A transimpedance amplifier (TIA) hands the filtered signal to the ADC as a voltage, together with the reference level that the ADC reads it against. Each conveyor keeps its bias fixed and is tuned by a 5-bit bank of res_high_po segments between its internal X node and its X pin, so a trim code changes no branch current.

```
 iin ─► node A ─┬─ C1 ── vss                 node B ─┬─ C2 ── vss
                │                                    │
            ┌───┴────┐ Z- ─► node A              ┌───┴────┐ Z- ─► node A
            │ Y CCII 1│ Z+ ─► node B              │ Y CCII 2│ Z+ ─► TIA ─► vout
            └───┬────┘                           └───┬────┘
          bank 1 ── x1 ── return gate ─┬─ return gate ── x2 ── bank 2
                                      vcm (mid-rail buffer)
 bias (from ibias) ─► conveyors, TIA, buffer      vref ─► follower ─► vrefo
 test_mux: nodes A, B, x1, x2 ─► atf, ats         code1, code2, test, tsel from the control register
```

## 1. Results

The table below gives the channel's figures on the schematic: transistors with junction areas and estimated wire loads, no layout yet. Every figure comes from one whole `signoff run signoff/alembic.toml` (the run that `make test` starts), from the bench named in the last column. Rows that are not met stand in `signoff/pending` with their reason.

| Figure | tt | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|
| -3 dB corner at the nominal code 13 (kHz) | 399.6 | | | 388 to 412 at tt | `channel` |
| Transimpedance, 8 uA peak at 20 kHz (kOhm) | 49.9 | 54.6 | 45.7 | 40 to 60 | `channel` |
| THD, worst of codes 0, 16, 31 (dBc) | -56.5 | -51.9 | -52.6 | -46 | `thd` |
| THD over 5 mismatch samples, worst (dBc) | -55.6 | | | -46 | `thd` |
| Dynamic range, worst of codes 0, 16, 31 (dB) | 58.2 | 60.0 | **56.2** | 57 | `noise` |
| Supply current spread over 32 codes (%) | 0.033 | 0.030 | 0.040 | 1 | `supply` |
| TIA phase margin (deg) | 86.1 | 94.6 | 75.9 | 55 | `tia_loop` |
| Mid-rail buffer phase margin (deg) | 70.6 | 77.1 | 69.2 | 55 | `vcm_loop` |
| Reference follower phase margin (deg) | 81.6 | 86.0 | 77.1 | 55 | `follower_loop` |
| Start-up from a 10 us ramp to within 1 mV (us) | 42.4 | 45.9 | 38.0 | 50 | `startup` |
| Power (mW) | 0.697 | | | 0.8 at tt | `power` |
| Idle vout - vrefo (mV) | 20.7 | 22.3 | 17.4 | 20 (own row) | `power` |

Corners: tt is typical at 1.8 V and 27 C, slow_cold is ss at 1.71 V and -40 C with resistors and capacitors high, fast_hot is ff at 1.89 V and 125 C with resistors and capacitors low. The untrimmed corner is specified at tt only, because the production trim holds the other corners. The trim, the Verilog-A model, the control register and the layouts are not built yet, so their rows are open. The dynamic range misses 57 dB at fast_hot for code 0 (56.2 dB). The two recorded attempts are in `runs/dynamic_range.md`. At the crossings (`make crossings`) THD reaches -42.3 dBc at ss and 125 C with code 31, start-up takes up to 52.2 us with the passives high, and the Z+ gain falls to 0.972 at ff, 1.71 V and -40 C. These stand in the pending list too.

## 2. Use

The project needs the sign-off command `signoff`, installed on the build machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Python 3.11 with the packages of `requirements.txt` runs the measurements.

| Command | What it does |
|---|---|
| `make channel` | the whole channel at tt: -3 dB corner and transimpedance at the nominal code |
| `make bench BENCH=thd CORNER=slow_cold` | one bench at one corner |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/alembic.toml` |
| `make crossings` | outside CI: the shortest benches at ss hot, ff cold at 1.71 V, sf, fs and tt with the passives high and low, recorded in `runs/crossings.md` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end of every run.

## 3. Cells

Every analog block is one SPICE subcircuit in `cells/`. The sign-off configuration lists the leaf cells, and the benches include the wrappers.

| Cell | Contents |
|---|---|
| `ccii` | mixed-translinear class-AB conveyor with flipped-follower mirror inputs and Z+ and Z- outputs, typed out by `tools/ccii_netlist.py` |
| `trim_bank` | R_min and five binary res_high_po segments with transmission-gate bypasses and their drivers |
| `bias` | the four gate voltages from the 10 uA PTAT bias current |
| `vcm_buffer` | Y-window replica for vref and the class-AB mid-rail buffer for both X returns |
| `opamp` | two-stage Miller op-amp, used as the TIA and as the vref follower |
| `test_mux` | X return gates, test gates and their decoder |
| `conveyor`, `filter_core`, `tia_feedback`, `alembic_filter` | wrappers: conveyor with its bank, the biquad core with C1 and C2, the TIA's Rf and Cf, and the channel |

The nominal code, 13 on both banks, gives 399.6 kHz at tt and is the register's reset value. Design failures met on the way are in `doc/failures.rst`, and the design review's findings with what covers each are in `doc/design_review.rst`.

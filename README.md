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

The table below gives the channel's figures on the schematic (transistors, with junction areas and estimated wire loads). Each figure names the `signoff sim` run that made it. Rows that are not met stand in `signoff/pending` with their reason.

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| -3 dB corner at the nominal code 12 (kHz) | 396.0 | 310.0 | 501.0 | 388 to 412 at tt | `channel` |
| Transimpedance, 8 uA peak at 20 kHz (kOhm) | 49.3 | 53.1 | 45.1 | 40 to 60 | `channel` |
| THD at codes 0, 16, 31 (dBc) | -59.8, -58.5, -57.2 | | | -46 | `thd` |
| TIA phase margin (deg) | 76.6 | 83.3 | 68.7 | 55 | `tia_loop` |
| Reference follower phase margin (deg) | 80.0 | 84.7 | 75.5 | 55 | `follower_loop` |
| Start-up from a 10 us ramp (us) | 13.8 | 15.7 | 13.1 | 50 | `startup` |
| Power (mW) | 0.699 | | | 0.8 at tt | `power` |
| Dynamic range, code 0 (dB) | 46.4 | | | 57 | `noise` |

Corners: tt is typical at 1.8 V and 27 C, slow_cold is ss at 1.71 V and -40 C with resistors and capacitors high, fast_hot is ff at 1.89 V and 125 C with resistors and capacitors low. The untrimmed corner is specified at tt only; the trim rows hold the other corners.

## 2. Use

The project needs the sign-off command `signoff`, installed on the build machine, with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Python 3.11 with the packages of `requirements.txt` runs the measurements.

| Command | What it does |
|---|---|
| `make channel` | the whole channel at tt: -3 dB corner and transimpedance |
| `make bench BENCH=thd CORNER=slow_cold` | one bench at one corner |
| `make test` | what CI runs: the Python tests, then `signoff run signoff/alembic.toml` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end of every run.

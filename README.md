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

The table gives the channel's figures at the four sign-off corners in three views. *sch* takes every cell from its schematic (transistors with junction areas and estimated wire loads; the drawn cells' schematics carry no wire loads, since their extraction replaces them). *ext* takes ccii and trim_bank from their drawn layouts, extracted with capacitance only, and the other cells from their schematics; it is the view that the sign-off judges. *model* replaces both conveyors by the Verilog-A model, fitted at each corner on the extracted conveyor, and keeps the other cells at transistor level; it gives the figures that the model carries (the corner at code 13, the Z gains and THD), and the rest are blank. All columns come from `make results`, which runs `signoff sim signoff/alembic.toml` on the channel's benches without mismatch samples, with and without `--schematic`, and the `model` bench at code 13, and takes the model's THD from `make model-thd`; `tools/results_table.py` writes the table. The mismatch rows come from the sign-off run that `make test` starts. Rows that are not met stand in `signoff/pending` with their reason.

<!-- results table, written by tools/results_table.py -->
| Figure | tt sch | tt ext | tt model | slow_cold sch | slow_cold ext | slow_cold model | slow_hot sch | slow_hot ext | slow_hot model | fast_hot sch | fast_hot ext | fast_hot model | Limit | Bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -3 dB corner at the nominal code 13 (kHz) | 394.3 | 395.8 | 395.1 |  |  |  |  |  |  |  |  |  | 388 to 412 at tt | `channel` |
| Transimpedance, 8 uA peak at 20 kHz (kOhm) | 49.9 | 49.9 |  | 54.6 | 54.6 |  | 59.7 | 59.7 |  | 45.6 | 45.6 |  | 40 to 60 | `channel` |
| THD, worst of codes 0, 16, 31 (dBc) | -56.6 | -56.6 | -57.6 | -51.2 | -51.1 | -52.6 | -55.5 | -55.5 | -60.7 | -58.9 | -58.9 | -61.9 | -46 | `thd` |
| Dynamic range, worst of codes 0, 16, 31 (dB) | 58.69 | 58.65 |  | 60.79 | 60.77 |  | 58.50 | 58.47 |  | 56.48 | 56.44 |  | 57 | `noise` |
| Supply current spread over 32 codes (%) | 0.026 | 0.026 |  | 0.024 | 0.024 |  | 0.024 | 0.024 |  | 0.031 | 0.031 |  | 1 | `supply` |
| TIA phase margin (deg) | 85.7 | 85.7 |  | 93.4 | 93.5 |  | 62.7 | 62.8 |  | 75.8 | 75.8 |  | 55 | `tia_loop` |
| Mid-rail buffer phase margin (deg) | 79.6 | 78.2 |  | 85.3 | 83.6 |  | 84.2 | 82.9 |  | 74.1 | 72.7 |  | 55 | `vcm_loop` |
| Reference follower phase margin (deg) | 81.5 | 81.5 |  | 85.8 | 85.8 |  | 67.2 | 67.2 |  | 77.0 | 77.0 |  | 55 | `follower_loop` |
| Start-up from a 10 us ramp to within 1 mV (us) | 26.3 | 26.3 |  | 35.4 | 35.4 |  | 35.7 | 35.6 |  | 31.1 | 31.1 |  | 50 | `startup` |
| Power (mW) | 0.702 | 0.702 |  |  |  |  |  |  |  |  |  |  | 0.8 at tt | `power` |
| Idle vout - vrefo (mV) | 1.0 | 1.0 |  | 4.4 | 4.4 |  | 1.3 | 1.3 |  | 5.1 | 5.1 |  | 20 (own row) | `power` |
| Z+ gain I_Z+ / I_X | 0.9959 | 0.9959 | 0.9968 | 0.9953 | 0.9953 | 0.9965 | 0.9972 | 0.9972 | 0.9986 | 0.9937 | 0.9937 | 0.9953 | 0.98 to 1.02 (own row) | `ccii` |
| Z- gain -I_Z- / I_X | 0.9950 | 0.9950 | 0.9963 | 0.9934 | 0.9934 | 0.9953 | 0.9930 | 0.9930 | 0.9971 | 0.9918 | 0.9918 | 0.9943 | 0.98 to 1.02 (own row) | `ccii` |
| Z overshoot for an X current step, codes 0 and 31 (%) | 2.69 | 3.89 |  | 4.46 | 5.50 |  | 0.02 | 0.02 |  | 0.23 | 1.36 |  | 12 (own row) | `zstep` |
| Y-to-X gain error, code 31 (%) | 5.2 | 5.2 |  | 5.4 | 5.4 |  | 4.9 | 4.9 |  | 6.8 | 6.8 |  | 1 (own row) | `ccii` |
| R_X,int spread from -40 C to 125 C (%) | 17.3 | 17.3 |  | 16.3 | 16.3 |  | 17.7 | 17.7 |  | 25.0 | 25.0 |  | 5 (own row) | `ccii` |
<!-- end of results table -->

Corners: tt is typical at 1.8 V and 27 C; slow_cold is ss at 1.71 V and -40 C and slow_hot ss at 1.71 V and 125 C, both with resistors and capacitors high; fast_hot is ff at 1.89 V and 125 C with resistors and capacitors low. The untrimmed corner is specified at tt only, because the production trim holds the other corners. The control register's rows (its Icarus testbench, its reset, the slack and routing of its flow, and the register driving the channel through d_cosim) and the Verilog-A model's rows (the corner against the transistors, 0.01 % to 1.29 % over the corners, and the fitted bit-4 weight) are met in the sign-off run. The production trim is met on the extracted channel. The `trim` bench reads each part through its test pins at 27 C and 1.8 V, the procedure picks both codes with 0 pF and with 5 pF of source, and the trimmed corner lands within 0.38 % to 1.72 % of 400 kHz over tt, slow_cold and fast_hot at 1.71 V, 1.8 V and 1.89 V, and within 0.40 % to 0.97 % over 8 mismatch samples at tt (limit 3 %). At 1.8 V the simulated corner lies within 0.46 % of the procedure's own prediction at every corner and sample, and the prediction itself, limited by the step, is 396.4 kHz to 403.6 kHz. With those codes held, the corner stays within 3.2 % of 400 kHz from -40 C to 125 C (limit 10 %). These figures come from `signoff sim signoff/alembic.toml trim` at the three corners with the 8 samples; one trim run, one corner and one supply, took 1 min 30 s on one core alone (`signoff sim signoff/alembic.toml trim --corner tt --at vdd=1.8 --samples 0 -j 1`), most of it the readings' transients. At the crossings that the ranges also allow (`make trim-crossings`, `runs/trim_crossings.md`) the trim error is at most 2.61 % and the drift at most 4.3 %, both at fs and 1.71 V, where the trimmed corner falls from 389.6 kHz at 27 C to 382.7 kHz at 125 C. The procedure's transistor constants come from the extracted conveyors at tt, and their spread over the process corners moves the predicted corner by at most 0.18 % (`make constants`, `runs/trim_constants.md`).

What moved between the views: the extraction adds 170 fF on each conveyor's xi and about 50 fF on y, and the strap between the cells keeps its estimated 15 fF in both. That capacitance adds lag in the sensors' loops, so the Z outputs overshoot more for a step of the X current (3.89 % against 2.69 % at tt, 5.50 % against 4.46 % at slow_cold), the corner at the nominal code moves from 394.3 kHz to 395.8 kHz at tt, the mid-rail buffer, which carries both X returns, loses about 1.5 degrees of margin, and the dynamic range loses 0.02 dB to 0.04 dB. The DC figures (the conveyor's gains, tracking and drift, the offset, the supply spread, the start-up) are the same in both views, since the extraction holds capacitance only. The model's corner at code 13 is within 0.09 % to 0.28 % of the extracted channel's over the corners. Its THD at 8 uA and 20 kHz is given at the worst code. It is 1.0 dB lower than the extracted channel's at tt, 1.5 dB lower at slow_cold, 3.0 dB lower at fast_hot and 5.2 dB lower at slow_hot, so the model gives the X path's bend with its current but not all of the transistors' distortion at the hot corners (section 6.2 of the datasheet).

Open rows with their figures: the dynamic range misses 57 dB at fast_hot and code 0 (56.44 dB, after three recorded attempts, `runs/dynamic_range.md`); the buffer's output impedance, the Y-to-X tracking and R_X,int's drift miss the project's own rows. The pending list gives each one's cause and its effect on the rows it feeds. With the codes held, the corner drifts by at most 2.2 % from -40 C to 125 C (`make drift`, `runs/drift.md`), and both banks reach 400 kHz and Q = 0.707 at both passive extremes with 0 pF and 5 pF of source (`make reach`, `runs/bank_reach.md`).

### Layout

ccii and trim_bank are drawn by the Magic scripts in `layout/`, which place the kit's own device generators and wire them with explicit straps. Each has its own sign-off configuration with zero DRC errors in KLayout and Magic, an LVS match and one row on the block alone.

| Cell | Area (um2) | LVS devices | Extracted capacitance (fF) | Block row | View |
|---|---|---|---|---|---|
| `ccii` | 19,256 | 166 | y 51.6, xi 169.7, zp 11.7, zn 12.6 | R_X,int 1,645 Ohm to 2,677 Ohm over the corners (1,600 to 2,700) | `doc/ccii_layout.png` |
| `trim_bank` | 2,664 | 98 | xi 1.1, x 49.4 | R(31) - R(0) 5.92 kOhm to 7.68 kOhm (at least 5.8); noise 1.00 x 4kTR | `doc/trim_bank_layout.png` |

The conveyor's loop devices are grouped by body: M3 in two halves about M1, each on its own p-well island in one deep n-well, and M4 likewise about M2 in three n-wells, with dummies at the ends of each group. Every drawn resistor has a width outside the kit's five fixed widths (1.77 um in the bank, 0.5 um in the conveyor), so that schematic, extraction and LVS all use the generic res_high_po with its thermal noise and its temperature coefficient. `make views` writes the pictures with `tools/layout_view.py`.

## 2. Use

The project needs the sign-off command `signoff`, installed on the build machine, with ngspice 45, Magic, Netgen and KLayout, and the SKY130 PDK under `$PDK_ROOT`. Python 3.11 with the packages of `requirements.txt` runs the measurements.

| Command | What it does |
|---|---|
| `make channel` | the whole channel at tt: -3 dB corner and transimpedance at the nominal code |
| `make bench BENCH=thd CORNER=slow_cold` | one bench at one corner |
| `make layout` | draws every cell in `layout/` with Magic into `build/layout/` |
| `make test` | what CI runs: the Python tests, the layouts, the model and the register for d_cosim, then `signoff run` on every configuration in `signoff/` (26 min 0 s and 29 min 53 s on two clean clones of the same sources with 8 cores and nothing else running, with the thd bench at a 20 ns step; earlier runs took 20 min to 33 min, the longest with other simulations on the machine) |
| `make crossings` | outside CI: the shortest benches at the corners that the ranges allow beyond the sign-off corners, recorded in `runs/crossings.md` |
| `make reach` | outside CI: both banks' reach at 27 C with 0 pF and 5 pF of source at both passive extremes, recorded in `runs/bank_reach.md` |
| `make drift` | outside CI: the corner's drift from -40 C to 125 C with the codes held, recorded in `runs/drift.md` |
| `make trim-crossings` | outside CI: the production trim at sf, fs and ff at 1.71 V and at tt with the passives high and low, recorded in `runs/trim_crossings.md` |
| `make constants` | outside CI: the procedure's lags and TIA pole pair fitted at tt, slow_cold, fast_hot and the crossings sf and fs, with their effect on the predicted corner, recorded in `runs/trim_constants.md` |
| `make model-thd` | outside CI: THD of the channel on the model conveyors against amplitude (1 uA to 12 uA) and frequency (1 kHz to 100 kHz) at codes 0, 16 and 31 at the four corners, recorded in `runs/model_thd.md`, with the datasheet's THD curves |
| `make model-grid` | outside CI: the model channel's corner and Q over all 32 x 32 code pairs at tt, recorded in `runs/model_grid.md` |
| `make trim-yield` | outside CI: the procedure on 200 fixed-seed virtual parts at each corner, recorded in `runs/trim_yield.md` |
| `make contributors CORNER=fast_hot CODE=0` | outside CI: the output noise's sources ranked, by device, by finger group and by block |
| `make views` | the layout pictures in `doc/` |
| `make plots` | the datasheet's curves in `doc/`, from the extracted channel at tt |
| `make results` | the results tables of this README and the datasheet, from schematic, extracted and model runs (after `make model-thd`) |
| `make logic`, `make flow` | the register's Icarus testbench, and its run through the kit's OpenROAD flow (sky130hd, slow and fast corners) |
| `make models`, `make register` | the Verilog-A conveyor compiled by OpenVAF, and the register compiled for d_cosim, both under `build/` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which CI prints at the end of every run.

## 3. Cells

Every analog block is one SPICE subcircuit in `cells/`. The sign-off configuration lists the leaf cells, and the benches include the wrappers.

| Cell | Contents |
|---|---|
| `ccii` | mixed-translinear class-AB conveyor with flipped-follower mirror inputs and Z+ and Z- outputs, typed out by `tools/ccii_netlist.py` |
| `trim_bank` | five R_min units and five binary segments of res_high_po with transmission-gate bypasses and their drivers; filter_core adds one more R_min resistor to each bank (851 Ohm for bank 2, about 600 Ohm for bank 1) |
| `bias` | the four gate voltages from the 10 uA PTAT bias current |
| `vcm_buffer` | Y-window replica for vref and the class-AB mid-rail buffer for both X returns |
| `opamp` | two-stage Miller op-amp, used as the TIA and as the vref follower |
| `test_mux` | X return gates, test gates and their decoder |
| `conveyor`, `filter_core`, `tia_feedback`, `alembic_filter` | wrappers: conveyor with its bank, the biquad core with C1 and C2, the TIA's Rf and Cf, and the channel |

Beside the cells, `rtl/alembic_ctrl.sv` holds the 14-bit control register, `models/ccii.va` the Verilog-A conveyor with its bank, and `alembic/procedure.py` the production trim procedure (`python3 -m alembic.procedure READINGS`). The datasheet is `doc/datasheet.rst`.

The nominal code, 13 on both banks, gives 395.8 kHz at tt on the extracted cells and is the register's reset value. Design failures met on the way are in `doc/failures.rst`, and the design review's findings with what covers each are in `doc/design_review.rst`.

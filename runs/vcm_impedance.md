# Mid-rail buffer output impedance: recorded attempts

The rows `vcm_impedance_100k` and `vcm_impedance_1meg` allow at most 30 Ohm at 100 kHz and at 1 MHz at every corner. The figure is the shunt run of the `vcm_loop` bench, which injects across the buffer's Kelvin strap in the channel with both X returns as the load, and the same bench gives `vcm_phase_margin` (at least 55 degrees). Each figure below comes from `signoff sim signoff/alembic.toml vcm_loop --corner <corner>` on the channel with the extracted ccii and trim_bank and the buffer's schematic, unless it is marked as an exploration run. Exploration runs are ngspice runs of the deck that signoff wrote, with only the vcm_buffer subcircuit exchanged and an operating point added.

## Starting point

The buffer is a flipped follower: eighteen PMOS fingers from vg to vcm, a PMOS cascode on ctap into driven, five long sinks on driven, and a class-AB output whose floating pair ties drivep to driven.

| Corner | 100 kHz | 1 MHz | Phase margin | Unity gain |
|---|---|---|---|---|
| tt | 28.1 Ohm | 66.9 Ohm | 87.3 deg | 18.5 MHz |
| slow_cold | 18.7 Ohm | 89.5 Ohm | 91.4 deg | 13.4 MHz |
| slow_hot | 50.9 Ohm | 88.5 Ohm | 92.2 deg | 18.1 MHz |
| fast_hot | 74.6 Ohm | 83.3 Ohm | 82.2 deg | 19.9 MHz |

Analysis. The closed-loop impedance is about 1 / (gm_fol x gm_out x Z_driven). The loop gain at 1 kHz is 612 at slow_cold, 384 at tt, 144 at slow_hot and 121 at fast_hot, and at 100 kHz the hot corners are still near their DC value. Between vcm and driven (one V_GS of the NMOS output above vss) the follower and its cascode share 0.43 V at slow_cold and only 0.32 V at fast_hot. The follower gets 0.06 V to 0.11 V of V_SD, where its fingers show gm/gds of about 3, and at fast_hot the cascode is also near triode (0.21 V against a V_DSAT of 0.15 V), so driven sees about 70 kOhm there. At 1 MHz the loop gain is 19 to 24 at every corner, and driven is capacitive with about 1.5 pF, 1 pF of it in the compensation leg.

Exploration runs at tt and fast_hot bounded the simple changes:

| Change | 100 kHz, fast_hot | 1 MHz, tt | Lower phase margin | Why not taken |
|---|---|---|---|---|
| cascode tap one unit lower | 101 Ohm | 62.2 Ohm | 82.9 deg | the cascode enters triode at fast_hot |
| compensation leg removed | 74.0 Ohm | 30.3 Ohm | 44.3 deg | margin |
| both followers at L = 1 | 35.5 Ohm | 63.5 Ohm | 77.7 deg | vcm rises 48 mV to 102 mV off the Y window's centre |
| followers at L = 1, lift tap one unit lower | 64.3 Ohm | 69.8 Ohm | 79.0 deg | little gain once vcm is held |

## Attempt 1: smaller compensation leg

The compensation MIM was cut from 22 um to 15.5 um square (about 0.5 pF) and its series res_high_po doubled to l = 10, which holds the zero near 30 MHz. The snubber resistor was halved to about 1 kOhm, so the output pole stays clear of the higher crossing.

| Corner | 100 kHz | 1 MHz | Phase margin | Unity gain |
|---|---|---|---|---|
| tt | 27.6 Ohm | 46.5 Ohm | 78.9 deg | 21.5 MHz |
| slow_cold | 18.2 Ohm | 59.4 Ohm | 84.0 deg | 16.5 MHz |
| slow_hot | 50.5 Ohm | 69.3 Ohm | 83.8 deg | 20.2 MHz |
| fast_hot | 74.5 Ohm | 74.2 Ohm | 73.8 deg | 21.1 MHz |

The dynamic range at fast_hot and code 0 is 56.37 dB against 56.36 dB before (`signoff sim signoff/alembic.toml noise --corner fast_hot --samples 0 -j 1`, both cells run the same way). The worst 1 MHz figure fell from 89.5 Ohm to 74.2 Ohm and the 100 kHz figure is unchanged. This attempt is kept.

## Attempt 2: folded flipped follower

The cascode was removed and the follower's drain moved to a low-impedance fold node. Four nfet_01v8_lvt fingers at 2.5 uA, gate on vbn, carry the follower's current change from fold to drivep. The five sinks moved to fold, a half sink on driven carries the pair's 2.5 uA, and the drivep source became one whole unit. The reference followers' drain sits on a copy of fold (one fold finger over a sink on vbn), so that vcm tracks vref, and the ctap capacitor was dropped with the cascodes. The follower then has 0.32 V to 0.63 V of V_SD. The compensation is that of the starting point.

| Corner | 100 kHz | 1 MHz | Phase margin | Unity gain |
|---|---|---|---|---|
| tt | 7.8 Ohm | 61.1 Ohm | 62.4 deg | 17.1 MHz |
| slow_cold | 7.9 Ohm | 89.4 Ohm | 66.5 deg | 12.1 MHz |
| slow_hot | 9.0 Ohm | 65.8 Ohm | 67.6 deg | 18.0 MHz |
| fast_hot | 7.1 Ohm | 46.4 Ohm | 58.9 deg | 20.8 MHz |

The 100 kHz row is met at every corner, but the dynamic range at fast_hot and code 0 fell to 56.29 dB (same noise command). Exploration runs of the same netlist put vcm 25 mV to 54 mV lower than before, since the follower's V_SG falls with the larger V_SD, while it tracks vref within 7 mV. The channel draws 1.0 uA more at tt. With attempt 1's compensation added, an exploration run gave 30.0 Ohm at 1 MHz at fast_hot and 54.8 Ohm at slow_cold, but only 49.0 degrees at fast_hot. The THD run at slow_cold was stopped unfinished once the noise had fallen. The attempt was dropped and the cell reverted to attempt 1.

## Attempt 3: folded follower at half the fold current

To cut the noise that the fold source adds, the fold devices were run at 1.25 uA. The drivep source went to three quarters of a unit (w = 18) and the fifth fold sink to w = 8.25, so the follower keeps 22.5 uA.

| Corner | 100 kHz | 1 MHz | Phase margin | Unity gain |
|---|---|---|---|---|
| tt | 8.9 Ohm | 71.2 Ohm | 57.7 deg | 14.7 MHz |
| slow_cold | 8.6 Ohm | 103 Ohm | 61.1 deg | 10.5 MHz |
| slow_hot | 10.2 Ohm | 77.6 Ohm | 63.7 deg | 15.2 MHz |
| fast_hot | 8.2 Ohm | 56.1 Ohm | 55.5 deg | 17.6 MHz |

These four ran as one command with `--corner tt,slow_cold,slow_hot,fast_hot -j 2`. The dynamic range at fast_hot and code 0 was 56.27 dB, and the lower fold current moved the fold pole down, which cost margin and the 1 MHz figure. The attempt was dropped and the cell reverted to attempt 1.

## Noise of the folded follower

After attempt 3, `tools/noise_contributors.py --corner fast_hot --code 0` was run on attempt 1 and on attempt 2. The output noise is 391.7 uV rms with attempt 1 and 395.6 uV rms with attempt 2. The table gives the groups that moved most.

| Group | Attempt 1 | Attempt 2 |
|---|---|---|
| conveyor 2 | 280.8 uV | 283.2 uV |
| buffer follower fingers | 57.2 uV | 66.5 uV |
| bias block | 81.1 uV | 87.1 uV |
| buffer reference filter resistor | 24.1 uV | 36.8 uV |
| buffer drivep source | 22.8 uV | 34.5 uV |
| buffer fold devices and the reference's fold copy | none | 17.5 uV |
| buffer divider stack | 42.2 uV | 24.4 uV |
| buffer sinks | 93.0 uV | 88.7 uV |
| buffer cascodes | 18.6 uV | none |

The follower in saturation passes more of its own noise and of vg's to vcm. The whole-unit drivep source raises its own share and that of the vbp line behind it, which is where the bias block's rise lies (the units that pull the vbp diode, 38.7 uV to 46.5 uV). Removing the cascodes takes the stack's noise off the loop, but not enough to pay for the rest.

## Result

The cell holds attempt 1. Both rows stay open, with 74.5 Ohm at 100 kHz and 74.2 Ohm at 1 MHz, both at fast_hot. The benches on the final cell are listed below. The vcm_loop figures are attempt 1's runs, the noise figure is the run named there, and the rest ran as `signoff sim signoff/alembic.toml <bench> --samples 0 -j 2` with the corner given, or without `--corner` for startup and power.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| vcm_loop | worst of four | 74.5 Ohm at 100 kHz, 74.2 Ohm at 1 MHz, 73.8 deg | 30 Ohm, 30 Ohm, 55 deg |
| noise | fast_hot, code 0 | 56.37 dB | must not fall below 56.36 dB |
| thd | slow_cold | -50.77 dBc at code 31 | -46 dBc |
| thd | fast_hot | -50.66 dBc at code 31 | -46 dBc |
| channel | tt | 394.5 kHz, 49.9 kOhm | 388 kHz to 412 kHz, 40 kOhm to 60 kOhm |
| supply | tt | 0.038 % | 1 % |
| startup | all four | 36.0 us at slow_cold | 50 us |
| power | tt | 0.701 mW | 0.8 mW |

The power bench also reports the output offset, 27.46 mV at slow_hot against 27.5 mV before. With 40 uA forced into vcm or drawn from it, exploration runs give 70.5 to 82.8 degrees over the four corners, against 77.5 to 89.9 degrees for the starting point. THD at tt and slow_hot, the channel and supply benches at the other corners, and the mismatch rows were not run.

Only the folded follower met the 100 kHz row, with 7 Ohm to 10 Ohm at every corner. Keeping it needs its added noise paid for elsewhere, and the lift tap re-centred for the lower vcm with a THD check at slow_cold and slow_hot. The 1 MHz row needs two to two and a half times attempt 1's loop gain at 1 MHz, which a smaller compensation leg alone cannot give above 55 degrees.

## Later change: lift tap a quarter unit up

The trim at the fs crossing later moved the lift tap from six to six and a quarter units above vss, which raises vcm by 8 mV to 19 mV over the sign-off corners and gives the follower and its cascode that much more headroom (runs/trim_fs_crossing.md, attempt 4). The vcm_loop bench on it gives 15.9 Ohm to 62.0 Ohm at 100 kHz (fast_hot worst), 43.9 Ohm to 64.7 Ohm at 1 MHz (fast_hot worst) and 73.0 degrees to 84.1 degrees of margin. Six and a half units gave 14.5 Ohm to 53.8 Ohm and 42.1 Ohm to 60.3 Ohm (sign-off run) but cost the conveyor's R_X,int row at fast_hot. The folded follower with the half-unit tap gave 7.5 Ohm to 19.7 Ohm at 100 kHz, 69 Ohm to 99 Ohm at 1 MHz, 60 to 71 degrees, and 56.32 dB of dynamic range at fast_hot and code 0; it was not kept.

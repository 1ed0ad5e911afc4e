# Trimmed drift at the fs crossing

With the mid-rail buffer's lift tap six units above vss, the trim at the fs crossing (fs at 1.71 V, passives typical, `make trim-crossings`) missed the 10 % of trim_drift: with 0 pF of source the procedure picked codes 17 and 12, the corner was 388.0 kHz at 27 C and fell to 357.1 kHz at 125 C (10.7 %). This record holds the runs that located the error and the attempts on it. Sections 1 and 2 were run by hand on the trim bench's own decks with that tap; they are not make targets. The tap now sits six and a quarter units above vss (attempt 4), and the crossing meets the row.

## 1. Prediction against simulation at 1.8 V (six-unit tap)

`signoff sim crossings/alembic_trim.toml trim --corner fs_cold --at vdd=1.8 --samples 0 -j 1` gives 391.4 kHz at 27 C against the procedure's 396.3 kHz (codes 18 and 13, 0 pF), 1.2 % low, and 393.5 kHz against 399.0 kHz with 5 pF. At tt, slow_cold and fast_hot the same comparison is within 0.35 % (sign-off run).

The procedure's constants are not the cause. `make constants` (runs/trim_constants.md) fits the lags and the TIA pair at fs, 27 C and 1.8 V, and they move the typical part's prediction by -0.10 %. The conveyor's own Z transfers at 400 kHz against their DC gains, from the model bench at fs, match those at tt to 0.01 % in magnitude and 0.1 degree in phase.

The channel's response at 27 C with the chosen codes (the bench's corner deck with a 10 kHz to 3 MHz sweep written out) lags the procedure's response of the same readings by 0.55 degree at 100 kHz and 1.66 degrees at 400 kHz. A lag that grows from low frequencies is a larger damping term than the DC readings give.

## 2. The mid-rail buffer's output impedance (six-unit tap)

Both X returns go to vcm through the mid-rail buffer, and the DC readings see none of its output impedance. The same deck was run again with an ideal 1 uF capacitor added from vcm to ground, as a diagnostic only. The lag at 100 kHz fell to 0.03 degree and the corner rose from 391.9 kHz to 394.6 kHz, against 396.3 kHz predicted.

The corner deck of the fs crossing (1.71 V, the crossing's own codes) with the same capacitor gives these corners.

| Source | Capacitor on vcm | -40 C (kHz) | 27 C (kHz) | 125 C (kHz) | Worst error (%) |
|---|---|---|---|---|---|
| 0 pF | none (the crossing's run) | 392.8 | 388.0 | 357.1 | 10.7 |
| 0 pF | 1 uF, ideal | 393.7 | 392.9 | 372.8 | 6.8 |
| 5 pF | none (the crossing's run) | 395.1 | 389.8 | 358.6 | 10.4 |
| 5 pF | 1 uF, ideal | 396.4 | 395.5 | 376.6 | 5.9 |

The buffer's impedance therefore takes about 4 % of the corner at fs and 125 C, and 1.2 % at 27 C. Its own rows, vcm_impedance_100k and vcm_impedance_1meg, are open after three recorded attempts (runs/vcm_impedance.md). The folded follower of those attempts met the 100 kHz row at every sign-off corner but was not kept for its dynamic-range cost and its shift of vcm. It had not been run at the fs crossing. At 27 C and 1.8 V the ideal capacitor leaves the corner 0.4 % below the prediction, a part that these runs do not explain.

## 3. Attempts

Each attempt changes only cells/vcm_buffer.spice. The trim figures come from `signoff sim crossings/alembic_trim.toml trim --corner fs_cold --samples 0 -j 1` (fs at 1.71 V, 0 pF and 5 pF of source, the worse shown); the buffer's figures from the `vcm_loop` deck at fs, 1.71 V and 125 C (code 13), run through a configuration of that one corner in a scratch copy, with an operating point added for vcm and the conveyors' M4 drain (bottom_in, 0.475 V in every case). The noise figure is `signoff sim signoff/alembic.toml noise --corner fast_hot --samples 0 -j 1`.

At that corner the buffer as it was gave 605 Ohm at 100 kHz (238 Ohm at 27 C): vcm sat at 0.602 V and the output NMOS's gate at 0.435 V, so the follower (V_SD 0.068 V against a V_DSAT of 0.126 V) and its cascode (0.099 V against 0.186 V) were both in triode. The conveyors' M4 had about 0.13 V of V_SD.

| Attempt | vcm at fs, 125 C | Buffer at 100 kHz, fs, 125 C | Trimmed corner, 0 pF: 27 C / 125 C (kHz) | trim_error | trim_drift | Dynamic range, fast_hot, code 0 |
|---|---|---|---|---|---|---|
| none (six-unit tap, cascoded follower) | 0.602 V | 605 Ohm | 388.0 / 357.1 | 3.00 % | 10.7 % | 56.42 dB (sign-off run) |
| 1: folded follower | 0.540 V | 15.9 Ohm | 400.4 / 334.2 | 0.84 % | 16.5 % | not run |
| 2: lift tap half a unit up | 0.626 V | 424 Ohm | 391.7 / 366.7 | 2.07 % | 8.34 % | 56.47 dB |
| 3: folded follower and the half-unit tap | 0.579 V | 15.9 Ohm | 404.1 / 375.1 | 1.02 % | 7.25 % | 56.32 dB |
| 4: lift tap a quarter unit up (kept) | 0.614 V | 508 Ohm | 390.0 / 362.4 | 2.49 % | 9.40 % | 56.46 dB (`make results`) |

Attempt 1. The cascode was removed and the eighteen follower fingers drain into a fold node, which four nfet_01v8_lvt fingers (w = 2, gate on vbn) carry to driven; the five sinks moved to the fold node with a sixth at half width, the drivep source and the floating pair were doubled so that the fold runs at 5 uA, and the reference followers drain into a copy of the fold (one finger over a sink of one and an eighth units). With the first cut's compensation (the 22 um MIM, l = 5 in its leg, the 2 kOhm snubber) its margin is 59.9 to 71.0 degrees at the four sign-off corners, 7.6 Ohm to 19.7 Ohm at 100 kHz and 69 Ohm to 100 Ohm at 1 MHz; with the present smaller leg the margin fell to 40 to 52 degrees. Feeding the fold into drivep instead, as runs/vcm_impedance.md did, gave no better margin. The trim now lands within 0.84 % at 27 C, so the buffer's share of the error at 27 C is gone, but the saturated follower has the smaller V_SG and vcm fell 62 mV. At 125 C the corner fell to 334.2 kHz: M4 has about 0.07 V of V_SD left, and R_X rises.

Attempt 2. The stack's tenth unit was split in two and the lift tap moved between the halves, six and a half units above vss, which raises vcm by 15 mV at slow_cold, 26 mV at tt, 38 mV at fast_hot and 24 mV at fs and 125 C (operating points of the vcm_loop deck at code 13). The follower keeps its cascode. The buffer at fs improves only in part (424 Ohm), but both the buffer and M4 gain headroom, and the drift is 8.34 %. The sign-off run on this cell (`signoff run signoff/alembic.toml`, 1123 s, before the procedure's constants were fitted again on it) passed 39 of 44 items, and only the pending rows failed, each with a better figure than before: dynamic range 56.47 dB, buffer 53.8 Ohm at 100 kHz and 60.3 Ohm at 1 MHz, tracking 9.28 %, R_X,int drift 23.6 %. THD is -51.24 dBc at worst (slow_cold, code 31, 0.5 dB worse than with the six-unit tap there), and the worst over the corners improves from -50.1 dBc to -51.24 dBc, since fast_hot gains.

Attempt 3. Attempt 1's buffer with attempt 2's tap gives the smallest drift, 7.25 %, and meets the 100 kHz impedance at the four sign-off corners (7.5 Ohm to 19.7 Ohm), but the dynamic range falls to 56.32 dB and the 1 MHz figure rises to 99.4 Ohm at slow_hot. Its THD at slow_cold and slow_hot, and the rest of the sign-off, were not run.

Attempt 2 was kept at first, and the clean-clone CI on it failed: the conveyor's own sign-off (`signoff run signoff/ccii.toml`), whose block bench takes vcm from this cell, gave R_X,int 1593.4 Ohm at fast_hot against the row's 1600 Ohm (`rx_internal`, met before at 1618.0 Ohm). The higher vcm gives M4 more V_SD, and its DIBL lowers R_X,int by about 0.65 Ohm a mV. The two rows pull vcm apart: the fs crossing at 1.71 V wants it higher, the fast_hot corner at 1.89 V lower.

Attempt 4. The lift tap at six and a quarter units (the tenth unit split 3:1) raises vcm by 8 mV at slow_cold, 13 mV at tt, 19 mV at fast_hot and 12 mV at fs and 125 C. The block bench gives R_X,int 1605.1 Ohm at fast_hot (`signoff sim signoff/ccii.toml ccii_block --corner fast_hot`; 1618.0 Ohm at six units, 1593.4 Ohm at six and a half), and the trim at the fs crossing 2.49 % and 9.40 %. Both rows are met, each with a thin margin. The buffer at fast_hot gives 62.0 Ohm at 100 kHz and 64.7 Ohm at 1 MHz (vcm_loop, 73.0 degrees). `make results` on it (extracted view) gives 56.46 dB of dynamic range at fast_hot and code 0, THD -51.55 dBc at worst (slow_cold, code 31), tracking 5.4 % to 11.0 % and R_X,int drift 15.5 % to 23.8 %, all pending rows as before, with figures between those of six and six and a half units.

## Result

The cell holds attempt 4. `make trim-crossings` and `make constants` on it give runs/trim_crossings.md and runs/trim_constants.md.

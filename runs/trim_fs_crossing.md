# Trimmed drift at the fs crossing

The trim at the fs crossing (fs at 1.71 V, passives typical, `make trim-crossings`, runs/trim_crossings.md) misses the 10 % of trim_drift: with 0 pF of source the procedure picks codes 17 and 12, the corner is 388.0 kHz at 27 C and falls to 357.1 kHz at 125 C (10.7 %). This record holds the runs that located the error. They were run by hand on the trim bench's own decks and are not make targets.

## 1. Prediction against simulation at 1.8 V

`signoff sim crossings/alembic_trim.toml trim --corner fs_cold --at vdd=1.8 --samples 0 -j 1` gives 391.4 kHz at 27 C against the procedure's 396.3 kHz (codes 18 and 13, 0 pF), 1.2 % low, and 393.5 kHz against 399.0 kHz with 5 pF. At tt, slow_cold and fast_hot the same comparison is within 0.35 % (sign-off run).

The procedure's constants are not the cause. `make constants` (runs/trim_constants.md) fits the lags and the TIA pair at fs, 27 C and 1.8 V, and they move the typical part's prediction by -0.10 %. The conveyor's own Z transfers at 400 kHz against their DC gains, from the model bench at fs, match those at tt to 0.01 % in magnitude and 0.1 degree in phase.

The channel's response at 27 C with the chosen codes (the bench's corner deck with a 10 kHz to 3 MHz sweep written out) lags the procedure's response of the same readings by 0.55 degree at 100 kHz and 1.66 degrees at 400 kHz. A lag that grows from low frequencies is a larger damping term than the DC readings give.

## 2. The mid-rail buffer's output impedance

Both X returns go to vcm through the mid-rail buffer, and the DC readings see none of its output impedance. The same deck was run again with an ideal 1 uF capacitor added from vcm to ground, as a diagnostic only. The lag at 100 kHz fell to 0.03 degree and the corner rose from 391.9 kHz to 394.6 kHz, against 396.3 kHz predicted.

The corner deck of the fs crossing (1.71 V, the crossing's own codes) with the same capacitor gives these corners.

| Source | Capacitor on vcm | -40 C (kHz) | 27 C (kHz) | 125 C (kHz) | Worst error (%) |
|---|---|---|---|---|---|
| 0 pF | none (the crossing's run) | 392.8 | 388.0 | 357.1 | 10.7 |
| 0 pF | 1 uF, ideal | 393.7 | 392.9 | 372.8 | 6.8 |
| 5 pF | none (the crossing's run) | 395.1 | 389.8 | 358.6 | 10.4 |
| 5 pF | 1 uF, ideal | 396.4 | 395.5 | 376.6 | 5.9 |

The buffer's impedance therefore takes about 4 % of the corner at fs and 125 C, and 1.2 % at 27 C. Its own rows, vcm_impedance_100k and vcm_impedance_1meg, are open after three recorded attempts (runs/vcm_impedance.md). The folded follower of those attempts met both rows at every sign-off corner but was not kept for its dynamic-range cost and its shift of vcm. It was not run at the fs crossing. At 27 C and 1.8 V the ideal capacitor leaves the corner 0.4 % below the prediction, a part that these runs do not explain.

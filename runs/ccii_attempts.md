# Conveyor tracking and R_X,int drift: recorded attempts

The row `ccii_tracking` takes the figure `ccii.track_err_pct`, the Y-to-X gain error over +/-126 mV around vcm with the bank at code 31, and allows at most 1 %. The row `rx_drift` takes `ccii.rx_drift_pct`, the larger departure of R_X,int at -40 C or 125 C from its value at 27 C on the PTAT bias, and allows at most 5 %. Both are measured on the transistors of the ccii with its trim bank. Each figure below comes from `signoff sim signoff/alembic.toml ccii --corner <corner> --schematic --samples 0`, one corner at a time, unless it is marked as an exploration run. Exploration runs are ngspice runs of the deck that signoff wrote for the ccii bench, with only the ccii subcircuit exchanged and operating points or an AC run added. The costs of a candidate were taken with `signoff sim signoff/alembic.toml <bench> --corner <corner> --schematic --samples 0 -j 1`, with power and channel at tt and noise at fast_hot. Only the schematic was changed. The layout was not redrawn, and no figure here is from the extracted cell.

## Starting point

| Corner | Tracking error | Gain, lower half | Gain, upper half | R_X,int at -40 / 27 / 125 C | R_X,int drift |
|---|---|---|---|---|---|
| tt | 5.64 % | 0.944 | 0.984 | 2644 / 2229 / 1871 Ohm | 18.6 % |
| slow_cold | 5.66 % | 0.943 | 0.991 | 2725 / 2316 / 2014 Ohm | 17.7 % |
| slow_hot | 5.64 % | 0.944 | 0.966 | 2904 / 2439 / 2088 Ohm | 19.0 % |
| fast_hot | 13.4 % | 0.866 | 0.961 | 2632 / 2185 / 1630 Ohm | 25.4 % |

These runs were made with the Y branch's sink at w = 3 and l = 6, before it was lengthened to w = 6 and l = 12.5 (alembic-filter failure log, section 4.4). The same command on the present cell gives 5.60 % and 16.6 % at tt and 13.6 % and 24.0 % at fast_hot, so the sink does not bear on these rows.

The same cell gave these costs with the commands above.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| power | tt | 0.701 mW, output offset 20.83 mV | 0.8 mW, 20 mV |
| noise | fast_hot, code 0 | 56.41 dB | 57 dB |
| channel | tt | 393.1 kHz, 49.90 kOhm, 0.019 dB of peaking | 388 kHz to 412 kHz, 40 kOhm to 60 kOhm |

Analysis. Operating points at tt and vcm give M3's fingers gm/gds of 63 at 0.54 V of V_DS, but M4's only 15 at 0.32 V of V_SD. With 433 uS of gm and 16.4 uS of gds on xi, 12.5 uS of it in M4, the open-circuit Y-to-X gain is 0.964, which is the mean of the two halves. On the lower half M4 carries most of the current and its V_SD falls to 0.22 V, so that half is worse. At fast_hot bottom_in sits at 0.533 V while X falls to 0.605 V at the foot of the window, so M4 is in triode there (70 mV against a V_DSAT of 86 mV). The drift has the same root. The diode M2 runs at a V_SD equal to its V_SG, which falls from 0.44 V at -40 C to 0.14 V at 125 C at tt, while the divider holds M4's V_SD near 0.32 V. Through M4's DIBL the loop then carries more current per finger than the Y branch as it heats: I4 / I2 goes from 0.98 to 1.21 and I3 / I1 from 0.92 to 1.09, so the X branch's current rises about 19 % faster than the PTAT bias. M3 and M1 differ in V_DS too, but in the other sense and by less.

## Attempt 1: M2 and M4 at L = 2

Every M2 and M4 finger went from W = 10, L = 0.5 to W = 40, L = 2, which keeps W / L and the Y window. M1 and M3 were left at L = 0.5. Exploration runs at tt and fast_hot had shown that lengthening M1 and M3 as well gave the same tracking figure.

| Corner | Tracking error | Gain, lower half | Gain, upper half | R_X,int at -40 / 27 / 125 C | R_X,int drift |
|---|---|---|---|---|---|
| tt | 2.17 % | 0.978 | 0.998 | 2576 / 2307 / 2113 Ohm | 11.7 % |
| slow_cold | 2.72 % | 0.973 | 1.001 | 2718 / 2420 / 2231 Ohm | 12.3 % |
| slow_hot | 2.25 % | 0.978 | 0.983 | 2713 / 2401 / 2202 Ohm | 13.0 % |
| fast_hot | 6.94 % | 0.931 | 0.989 | 2451 / 2208 / 1982 Ohm | 11.0 % |

| Bench | Corner | Figure | Starting point |
|---|---|---|---|
| power | tt | 0.698 mW, output offset 21.41 mV | 0.701 mW, 20.83 mV |
| noise | fast_hot, code 0 | 56.23 dB | 56.41 dB |
| channel | tt | 411.5 kHz, 49.91 kOhm, 0.113 dB of peaking | 393.1 kHz, 49.90 kOhm, 0.019 dB |

The tracking error fell by about 60 % at tt and by half at fast_hot, and the drift by about a third. fast_hot stays limited by M4's triode at the foot of the window. The larger gates and drains cost bandwidth. Exploration AC runs at tt put the Y-to-X current's lag at 400 kHz at 1.6 degrees against 0.5 degrees before, and the Z+ mirror's at 5.1 degrees against 3.3 degrees, since gate_p now carries sixteen times the gate area and bottom_in four times the drain area. The channel's corner rose to 411.5 kHz, 0.5 kHz inside its limit, and the dynamic range fell by 0.18 dB. L = 4 at W = 80 gave 1.87 % and 10.2 % at tt in exploration runs, with a Z+ lag of 8.1 degrees, and was not taken. The attempt was kept as the base for the next one, with the channel's phase-lead resistors left as they were.

## Attempt 2: flat share of the Y current

With the DIBL reduced, operating points at tt still showed M3's gm nearly constant from -40 C to 125 C on the PTAT bias, but M4's rising by 36 %, since the PMOS's gm / I falls less with heat than 1 / V_T. To make the Y current rise more slowly than the bias, 40 % of it now comes from a vdd reference. A res_high_po of w = 0.5, l = 1850 from vdd feeds an NMOS diode, whose copies sink about 1 uA from gate_p and, through a PMOS diode, source the same into gate_n. The PTAT sources xmsrcy and xmsnky were cut to 60 % (w = 7.2 and w = 1.8). Attempt 1's L = 2 was kept.

| Corner | Tracking error | Gain, lower half | Gain, upper half | R_X,int at -40 / 27 / 125 C | R_X,int drift |
|---|---|---|---|---|---|
| tt | 2.20 % | 0.978 | 0.998 | 2344 / 2321 / 2352 Ohm | 1.36 % |
| slow_cold | 2.69 % | 0.973 | 1.000 | 2691 / 2618 / 2640 Ohm | 2.80 % |
| slow_hot | 2.19 % | 0.978 | 0.985 | 2683 / 2596 / 2606 Ohm | 3.34 % |
| fast_hot | 6.84 % | 0.932 | 0.989 | 2015 / 2036 / 2050 Ohm | 1.04 % |

| Bench | Corner | Figure | Starting point |
|---|---|---|---|
| power | tt | 0.702 mW, output offset 22.45 mV | 0.701 mW, 20.83 mV |
| noise | fast_hot, code 0 | 55.96 dB | 56.41 dB |
| channel | tt | 410.6 kHz, 49.89 kOhm, 0.116 dB of peaking | 393.1 kHz, 49.90 kOhm, 0.019 dB |

The drift row is met at every corner, with the worst figure 3.34 % at slow_hot. The tracking row is unchanged. The resistor and the NMOS diode set the flat share, so R_X,int at 27 C now spreads from 2036 Ohm at fast_hot to 2618 Ohm at slow_cold, against 2208 Ohm to 2420 Ohm after attempt 1, and the bank's reach must cover that. The flat reference's mirrors add noise to both diodes' currents, which cost another 0.27 dB of dynamic range, and the output offset rose by 1 mV. Exploration runs with a share of 0.3 gave 3.1 % at tt, where R_X,int still fell with heat. The supply bench was not run, so the supply share's effect on the supply row is not known. The attempt was kept as the base for the next one.

## Attempt 3: class-AB balance and a lower bottom sensor

After attempt 2 the residue was no longer DIBL. Operating points over the window showed that for the same step in V_GS, M4's current changes in log by only 0.76 times as much as M3's at tt and 0.68 times at slow_cold, as its slope factor is larger. With equal quiescent currents, the lower half of the window, where M4 takes over, therefore sees a larger R_X than the upper half. Three changes were made on top of attempt 2.

- A PMOS source of one unit on vbp, cascoded from pc, feeds xi, so at rest M4 carries about 5 uA more than M3 and the second-order term of the X current nearly cancels. M3 went to 12 fingers and M4 to 42, which keeps both at the Y branch's densities and X near Y at rest. Two matched sources feed zp_top and trn_top, which takes the feed's current back out of Z+ and Z-.
- The bottom sensor's follower takes its gate from a quarter-unit copy of the lift diode on a tap two units lower, with the divider split into 20 um units (22 above and 8 below vbnc_lift's tap, which is unchanged). bottom_in moves about 80 mV lower, to near 0.41 V at tt, and the Z cascodes keep vbnc_lift.
- A first pass with a flat share of 0.4 gave 4.90 % of drift at slow_hot, so the share was raised to 0.47 with l = 1575. The first pass's tracking figures were 1.08 %, 1.29 %, 2.08 % and 1.60 %, and its drift figures 2.06 %, 4.27 %, 4.90 % and 0.55 %, in the order of the table below.

| Corner | Tracking error | Gain, lower half | Gain, upper half | R_X,int at -40 / 27 / 125 C | R_X,int drift |
|---|---|---|---|---|---|
| tt | 1.08 % | 0.989 | 0.990 | 2329 / 2325 / 2370 Ohm | 1.92 % |
| slow_cold | 1.29 % | 0.987 | 0.992 | 2716 / 2653 / 2682 Ohm | 2.38 % |
| slow_hot | 2.10 % | 0.990 | 0.979 | 2714 / 2636 / 2649 Ohm | 2.97 % |
| fast_hot | 1.58 % | 0.984 | 0.985 | 1964 / 2008 / 2039 Ohm | 2.20 % |

| Bench | Corner | Figure | Starting point |
|---|---|---|---|
| power | tt | 0.758 mW, output offset 23.34 mV | 0.701 mW, 20.83 mV |
| noise | fast_hot, code 0 | 55.47 dB | 56.41 dB |
| channel | tt | 417.6 kHz, 49.95 kOhm, 0.195 dB of peaking | 393.1 kHz, 49.90 kOhm, 0.019 dB |

The lower half now matches the upper half at every corner but slow_hot, and fast_hot fell from 6.84 % to 1.58 %. The gains left at tt, 0.989 and 0.990, are about what the fingers' remaining gds allows (M3's twelve fingers give 2.9 uS against some 420 uS of gm). At slow_hot the upper half is held at 0.979 by M3, whose V_DS falls to 0.19 V at the top of the window under the PMOS lift, where each finger's gds is 0.53 uS against 0.24 uS at tt and vcm. The Z gains stay within their rows, at 0.997 to 1.011 for Z+ and 0.991 to 1.009 for Z-, and the Z output resistance is at least 8.2 MOhm (fast_hot).

The costs are large. The three feeds and the larger X branch raise the conveyor's current at tt from 73 uA to 89 uA. The feeds' noise reaches both Z outputs, and the dynamic range fell to 55.47 dB. The Y-to-X current lags by 2.4 degrees at 400 kHz and the Z+ mirror by 5.7 degrees in exploration AC runs at tt, so the channel's corner rose to 417.6 kHz and misses its 412 kHz limit. The supply, THD and startup benches and the mismatch rows were not run on this attempt, and its effect on the bank's reach was not checked. The attempt is the best on both rows, but it is not fit to keep as it stands.

## Result

No attempt was kept, and the cell is at its starting point apart from the Y sink. Attempt 3 is the best on both rows, with 2.10 % of tracking error and 2.97 % of drift at worst, both at slow_hot. `rx_drift` was met at all four corners by attempts 2 and 3, but each cost the dynamic range 0.45 dB or 0.94 dB, and the specification's `dynamic_range` row is already short at 56.4 dB against 57 dB, while the corner's drift with the codes held stays inside the `trim_drift` row without them. `ccii_tracking` was met at no corner by any attempt. The table gathers the worst corner of each attempt.

| Cell | Worst tracking error | Worst drift | Power at tt | Output offset at tt | Dynamic range, fast_hot, code 0 | Channel corner at tt |
|---|---|---|---|---|---|---|
| starting point | 13.4 % (fast_hot) | 25.4 % (fast_hot) | 0.701 mW | 20.83 mV | 56.41 dB | 393.1 kHz |
| attempt 1 | 6.94 % (fast_hot) | 13.0 % (slow_hot) | 0.698 mW | 21.41 mV | 56.23 dB | 411.5 kHz |
| attempt 2 | 6.84 % (fast_hot) | 3.34 % (slow_hot) | 0.702 mW | 22.45 mV | 55.96 dB | 410.6 kHz |
| attempt 3 | 2.10 % (slow_hot) | 2.97 % (slow_hot) | 0.758 mW | 23.34 mV | 55.47 dB | 417.6 kHz |

Attempt 3 costs 0.94 dB of dynamic range, 2.5 mV of output offset and 0.057 mW, and it moves the channel's corner out of its row. An exploration run of attempt 3 with M2 and M4 at W = 20, L = 1 put the Y-to-X lag at 1.0 degree and the Z+ lag at 3.9 degrees, but the tracking error rose to 2.18 % to 3.00 % and the drift to 4.85 % at slow_hot. The length that holds M4's DIBL down thus costs bandwidth directly, and the phase-lead resistors of the filter core would have to be set again for it. On top of attempt 1 the drift needs only the flat share, which costs 0.27 dB of dynamic range and widens the corner spread of R_X,int. The tracking row needs the balance feed, the lower bottom sensor and the L = 2 PMOS pair together, and still lacks about 1 % at slow_hot, where M3 runs short of V_DS under the top of the window, and 0.1 % at tt, where the fingers' gds alone leaves a gain of 0.99. A way to take the feeds' noise out of the Z outputs, or a lower-noise feed, would be needed before the feed could be kept.

# Dynamic range: recorded attempts

The row `dynamic_range` asks for at least 57 dB at codes 0, 16 and 31 at every corner: the 8 uA-peak full scale (5.66 uA rms, 283 mV rms at vout) against the output noise that `.noise` integrates from 10 Hz to 1 MHz. 57 dB allows 400 uV rms at vout. Every figure below comes from the `noise` bench on the schematic, run with `signoff sim signoff/alembic.toml noise`.

## Attempt 1

Starting point: the first whole channel gave 46.4 dB at tt and code 0. A per-device summary (the same deck with a points-per-summary argument on `.noise`) put the flicker of the conveyors' small NMOS mirror fingers first, with the Z- turnarounds multiplying a quarter copy's noise by four, then the bias lines, then the mid-rail buffer.

Changes, in order, each measured at tt and code 0 unless noted:

| Change | Worst corner and code | Figure |
|---|---|---|
| first channel | tt, code 0 | 46.4 dB |
| unit devices three times longer and wider, bias lines on larger reference devices | tt, code 0 | 47 dB |
| full-size Z- turnarounds | tt, code 0 | 50.8 dB |
| NMOS mirror fingers W = 3, L = 12 on a 0.4 V local cascode bias | tt, code 0 | 55.2 dB |
| Y branch at 2.5 uA, X branch at four times the fingers | tt, code 0 | 55.6 dB |
| phase-lead resistors with C1 and C2 | fast_hot, code 0 | 54.1 dB |
| mid-rail buffer: wider follower, long sinks | fast_hot, code 0 | 54.3 dB |
| PMOS mirror fingers W = 8, L = 4 on a 0.4 V local cascode bias | fast_hot, code 0 | 55.1 dB |
| sensor followers at half a unit | fast_hot, code 0 | 55.4 dB |

Best figure of this attempt: 55.4 dB at fast_hot and code 0, and 57 dB or more at tt and slow_cold for codes 16 and 31 (see the sign-off table). What limits it now, at fast_hot and code 0: the buffer's follower sinks (about 75 uV each at vout), the Y-branch sink of conveyor 2 (about 80 uV), conveyor 2's top follower bias, the M1 fingers at 2.5 uA, and the bias block's input diode. The kit's NMOS model gives about twice the thermal noise of a long-channel estimate, so every NMOS current source that reaches a filter node or conveyor 2's Z+ output counts.

Tried and dropped: PMOS mirror fingers at W/L = 1 (THD at slow_cold fell to -37 dBc because the shunt left saturation at the class-AB peak), a smaller PMOS lift (THD -40 dBc), longer NMOS fingers on a 0.5 V lift (THD -47 dBc).

## Attempt 2

Starting point: the end of attempt 1, 55.4 dB at fast_hot and code 0 (440 uV at vout). Most of that noise was the thermal noise of current sources, so the changes trade headroom that the kit's NMOS used poorly for resistors, and raise the buffer follower's gm.

| Change | fast_hot, code 0 | fast_hot, code 16 |
|---|---|---|
| end of attempt 1 | 55.4 dB | 56.9 dB |
| NMOS mirror fingers W = 6, L = 6, each over 30 um of res_high_po (about 0.15 V at fast_hot) | 55.9 dB | |
| mid-rail buffer follower at 22.5 uA on eighteen fingers, five sinks | 56.3 dB | 57.6 dB |
| phase-lead resistors cut to 700 Ohm and 450 Ohm to restore the corner | 56.1 dB | 57.5 dB |
| sensor followers at a quarter unit | 56.2 dB | 57.6 dB |

Best figure of this attempt: 56.2 dB at fast_hot and code 0. Codes 16 and 31 at fast_hot and every code at tt and slow_cold pass 57.5 dB (57.6 dB to 62.3 dB). At fast_hot and code 0 the output noise is 405 uV against the 346 uV that 57.5 dB allows. The conveyors' PMOS mirror fingers make the largest share (about 210 uV at vout over both conveyors), followed by the degeneration and bank resistors, the buffer sinks (93 uV), the bias block's input diode (79 uV) and the Y-branch sources.

Tried and dropped:

| Change | Noise at fast_hot, code 0 | Why dropped |
|---|---|---|
| PMOS mirror fingers over 16 um of res_high_po, NMOS as kept | 56.4 dB | THD -46.5 dBc at slow_cold and code 31 |
| PMOS fingers over 24 um, NMOS over 40 um | 56.8 dB | THD -33.6 dBc at slow_cold and code 31, -45.2 dBc at fast_hot and code 0 |
| PMOS fingers over 16 um alone | 55.9 dB | THD -44.2 dBc at slow_cold and code 31 |
| NMOS fingers over 55 um | 55.5 dB | the fingers leave saturation at fast_hot and the noise rises |
| NMOS fingers W = 12, L = 6 over 50 um | 55.6 dB | as above |
| vbn decoupling twenty times larger | 55.6 dB | little gain, and start-up has 2 us left |

With the NMOS fingers degenerated, the earlier phase-lead resistors left the corner at 387 kHz at tt, so they were cut. The sensor followers at a quarter unit raise the Y-to-X error at fast_hot from 7.2 % to 9.2 %, a row that was already open.

## Attempt 3

Starting point: the channel with the drawn ccii and trim_bank (extracted, capacitance only), the NMOS sensor lift on its vdd divider and the buffer's reference filter partly returned to vdd: 56.03 dB at fast_hot and code 0, 407 uV rms at vout (`signoff sim signoff/alembic.toml noise --corner fast_hot --at code=0`).

Analysis. `tools/noise_contributors.py --corner fast_hot --code 0` runs `benches/noise_contributors.sp` (one `.noise` summary over 10 Hz to 1 MHz) and ranks every source; the extracted ccii devices were grouped by their gate, drain and source nets. The same deck was also run over 10 Hz to 400 kHz and over 400 kHz to 1 MHz. Three facts came out:

- The output density is not low-pass: 343 nV/rtHz at 100 kHz, 413 nV/rtHz at 400 kHz, a peak of 440 nV/rtHz near 600 kHz and 364 nV/rtHz at 1 MHz. 63 % of the integrated power lies between 400 kHz and 1 MHz. Conveyor 2's Z+ feeds the TIA directly, so a voltage noise at its X terminal or on vcm reaches vout through R_f / R_X2 (about 6 at code 0) without the biquad's roll-off.
- Below 400 kHz the conveyors' mirror fingers lead: the PMOS fingers at W/L = 8/4 (four groups, 9 % each), the degenerated NMOS fingers (6 % a group) and their source resistors (12 %), the Y-branch sink of conveyor 2 (6.7 %).
- Between 400 kHz and 1 MHz the voltage-like sources lead: the buffer's follower sinks (7.3 %), the bias block's input diode on vbn (6.9 %), the M1 fingers (6.7 %), the top mirror's input fingers (6.3 %), the degeneration resistors (6.1 %), the buffer's divider stack (4.8 %, through the unfiltered cascode tap) and conveyor 2's bank (4.0 %).

| Change | fast_hot, code 0 | fast_hot, code 16 |
|---|---|---|
| start of attempt 3 (drawn ccii and trim_bank) | 56.03 dB | |
| 10 pF on the buffer's cascode tap ctap (50 kOhm of stack behind it) | 56.16 dB (401 uV) | |
| vbn decoupling doubled to two 126 um MIMs | 56.17 dB (401 uV) | |
| both | 56.32 dB (394 uV) | 57.67 dB |

Start-up with both stays at 36.0 us at slow_cold (`signoff sim signoff/alembic.toml startup`), since the buffer's reference filter now starts near its final value.

With bank 1's external R_min resistor then moved to about 600 Ohm for its Q range, the same bench gives 56.36 dB at fast_hot and code 0 (`signoff sim signoff/alembic.toml noise --samples 0`).

Best figure of the three attempts: 56.36 dB at fast_hot and code 0. The row stays open. Reaching 57 dB needs 14 % less noise power at that point, which the schematic blocks cannot give: after this attempt the buffer and the bias block together make about 14 % of the power and the conveyors 80 %. What remains is in the drawn ccii: the PMOS mirror fingers without degeneration (attempt 2's 16 um source resistors gave +0.2 dB but left THD at slow_cold 0.5 dB inside its limit, before the NMOS lift was re-centred), and conveyor 2's X-terminal voltage noise, which the TIA sees unfiltered above the corner. Neither was changed here, because either change redraws the ccii layout and moves the bank's reach and the drift figures.

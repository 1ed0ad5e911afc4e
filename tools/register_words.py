#!/usr/bin/env python3
# ==============================================================================
# register_words.py    Serial waveforms for the register-in-channel deck
# ==============================================================================
"""Writes benches/include/register_words.sp: PWL sources for sclk, sdi and le
that load the words of benches/register.sp, and the tester's force current."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BIT = 1e-6
EDGE = 5e-9
START = 1e-6
SETTLE = 8e-6
FORCE = 6e-6
CURRENT = 1e-6

# (code1, code2, test, tsel, edges)
WORDS = (
    (13, 0, 1, 0, 14),
    (13, 31, 1, 0, 14),
    (13, 0, 1, 0, 15),
    (13, 13, 1, 3, 14),
)


def word_bits(code1, code2, test, tsel):
    value = code1 | code2 << 5 | test << 10 | tsel << 11
    return [(value >> place) & 1 for place in range(13, -1, -1)]


class Wave:
    def __init__(self):
        self.points = [(0.0, 0.0)]

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        self.points.append((time, last_level))
        self.points.append((time + EDGE, level))

    def pwl(self, high="{vdd}"):
        text = (f"{time:.9g} {high if level == 1 else f'{level:g}'}" for time, level in self.points)
        return " ".join(text)


def main(path):
    sclk, sdi, le, force = Wave(), Wave(), Wave(), Wave()
    time = START
    windows = []
    for code1, code2, test, tsel, edges in WORDS:
        bits = word_bits(code1, code2, test, tsel)
        bits = [bits[0]] * (edges - len(bits)) + bits
        for bit in bits:
            sdi.set(time, bit)
            sclk.set(time + BIT / 2, 1)
            sclk.set(time + BIT - 4 * EDGE, 0)
            time += BIT
        le.set(time + BIT / 4, 1)
        le.set(time + 3 * BIT / 4, 0)
        time += BIT + SETTLE
        force.set(time, CURRENT)
        time += FORCE
        high = time
        force.set(time, -CURRENT)
        time += FORCE
        low = time
        force.set(time, 0)
        windows.append((high, low))
        time += BIT

    lines = ["* ==============================================================================",
             "* register_words.sp    Serial words and tester force, written by tools/register_words.py",
             "* ==============================================================================",
             "",
             f"vsclk  sclk_s 0 pwl({sclk.pwl()})",
             f"vsdi   sdi_s  0 pwl({sdi.pwl()})",
             f"vle    le_s   0 pwl({le.pwl()})",
             f"iforce 0      atf pwl({force.pwl(high=None)})",
             ""]
    for index, (high, low) in enumerate(windows, start=1):
        lines.append(f".csparam word{index}_high = {high:.9g}")
        lines.append(f".csparam word{index}_low = {low:.9g}")
    lines.append(f".csparam words_end = {time:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "benches/include/register_words.sp"))

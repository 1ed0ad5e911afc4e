#!/usr/bin/env python3
# ==============================================================================
# noise_contributors.py    Largest output noise sources of the channel
# ==============================================================================
"""Runs benches/noise_contributors.sp through signoff sim at one corner and code
and prints the devices and device groups with the most integrated noise at vout."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = re.compile(r"[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")
FLICKER = re.compile(r"[._]1overf$")


def run_bench(corner, code, out):
    out.mkdir(parents=True, exist_ok=True)
    config = out / "config.toml"
    config.write_text('include = "signoff/alembic.toml"\n\n'
                      '[[bench]]\n'
                      'name = "noise_contributors"\n'
                      'deck = "benches/noise_contributors.sp"\n')
    subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "noise_contributors",
                    "--corner", corner, "--at", f"code={code}", "--samples", "0",
                    "--out", str((out / "run").relative_to(ROOT)), "-j", "1"],
                   cwd=ROOT, check=True)
    found = sorted((out / "run").glob("spec/noise_contributors/*/contributions.txt"))
    if not found:
        sys.exit(f"no contributions.txt under {out / 'run'}")
    return found[0]


def read_sources(path):
    """Integrated output noise (V rms) of each device, split into flicker and the rest."""
    total = None
    devices = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*onoise_total(\S*)\s*=\s*(\S+)", line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not name:
            total = value
            continue
        generator = GENERATOR.search(name)
        if not generator:
            continue
        device = name[:generator.start()].lstrip("._")
        device = re.sub(r"^(m|r)\.", "", device)
        device = re.sub(r"\.(msky130_\w+|rbody|rhead|r\w*)$", "", device)
        flicker, white = devices.setdefault(device, [0.0, 0.0])
        if FLICKER.search(name):
            devices[device][0] = flicker + value ** 2
        else:
            devices[device][1] = white + value ** 2
    if total is None:
        sys.exit(f"{path}: no onoise_total")
    return total, devices


def group_name(device):
    path, _, leaf = device.rpartition(".")
    return f"{path}.{re.sub(r'_?[0-9]+$', '', leaf)}" if path else re.sub(r"_?[0-9]+$", "", leaf)


def print_table(title, rows, total, top):
    print(f"\n{title}")
    print(f"{'source':<52} {'count':>5} {'uV rms':>8} {'flicker':>8} {'share %':>8}")
    for name, count, flicker, white in rows[:top]:
        power = flicker + white
        print(f"{name:<52} {count:>5} {power ** 0.5 * 1e6:>8.1f} {flicker ** 0.5 * 1e6:>8.1f} "
              f"{100 * power / total ** 2:>8.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="fast_hot")
    parser.add_argument("--code", type=int, default=0)
    parser.add_argument("--top", type=int, default=25)
    parser.add_argument("--out", default="build/noise_contributors")
    parser.add_argument("--read", help="an existing contributions.txt, instead of a run")
    arguments = parser.parse_args()

    if arguments.read:
        path = pathlib.Path(arguments.read)
    else:
        path = run_bench(arguments.corner, arguments.code, (ROOT / arguments.out).resolve())
    total, devices = read_sources(path)

    rows = sorted(((name, 1, *parts) for name, parts in devices.items()),
                  key=lambda row: row[2] + row[3], reverse=True)
    groups = {}
    for name, _, flicker, white in rows:
        entry = groups.setdefault(group_name(name), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += flicker
        entry[2] += white
    group_rows = sorted(((name, *entry) for name, entry in groups.items()),
                        key=lambda row: row[2] + row[3], reverse=True)

    blocks = {}
    for name, _, flicker, white in rows:
        entry = blocks.setdefault(".".join(name.split(".")[:3]), [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += flicker
        entry[2] += white
    block_rows = sorted(((name, *entry) for name, entry in blocks.items()),
                        key=lambda row: row[2] + row[3], reverse=True)

    summed = sum(flicker + white for flicker, white in devices.values())
    print(f"{path}")
    print(f"output noise {total * 1e6:.1f} uV rms, sources summed {summed ** 0.5 * 1e6:.1f} uV rms")
    print_table("Blocks", block_rows, total, arguments.top)
    print_table("Device groups (fingers summed)", group_rows, total, arguments.top)
    print_table("Devices", rows, total, arguments.top)


if __name__ == "__main__":
    main()

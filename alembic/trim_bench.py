# ==============================================================================
# trim_bench.py    Production trim through the test pins
# ==============================================================================

import argparse
import math
import os
import pathlib
import re
import sys

from alembic import ngspice, procedure

ROOT             = pathlib.Path(__file__).resolve().parent.parent
DECKS            = ROOT / "benches" / "trim"

# Trim conditions, whatever the row's corner
READ_TEMP_C      = 27.0
READ_VDD         = 1.8
DRIFT_TEMPS_C    = (-40.0, 27.0, 125.0)
SOURCES_PF       = (0.0, 5.0)
NOMINAL_CODE     = 13

# Tester
DC_FORCE_A       = 2e-6
CHARGE_FORCES_A  = (2e-6, 4e-6)
STEP_V           = 0.1
LEAD_V           = 0.04
FORCE_LINE_FARAD = 2e-12
SENSE_LINE_FARAD = 0.5e-12
PAD_FARAD        = 1e-12
PRECHARGE_SECOND = 3e-6
RAMP_MARGIN      = 1.6
OFFSET_ALLOWED_A = 1.2e-6
EDGE_SECOND      = 20e-9
START_SECOND     = 0.2e-6
TRAN_STEP        = 200e-9
RELTOL           = 1e-4

# Node totals at typical, for the length of each ramp. The ramp against the
# node's own offset current (0.75 uA at tt, 0.83 uA at ss in tsel 3) is the
# slow one, so each window allows OFFSET_ALLOWED_A against the force.
NODE_A_FARAD     = 28.5e-12
NODE_B_FARAD     = 56.5e-12

# Each ramp is timed between two crossings of ats, LEAD_V and LEAD_V + STEP_V
# from its pre-charged level, so that the lag of the pin lines behind the
# force and sense gates drops out. Timed from the force edge, that lag differs
# between the two signs by a few ns. The 40 mV lead also lets node A's hold
# settle in tsel 4 (rho1 C1, about 0.3 us), which takes up conveyor 2's X-side
# current: with a 10 mV lead the two signs of C2 disagreed by 0.3 % at tt and
# by 0.51 % on one mismatch sample with 5 pF of source.
TIMED_STATES     = (3, 4, 5)



class BenchError(RuntimeError):
    pass


# ==============================================================================
# Decks
# ==============================================================================

def header_at(source, target, temp=None, vdd=None):
    """Copy of a signoff header with its temperature and supply replaced."""
    text = pathlib.Path(source).read_text()
    for key, value, pattern in (("temp", temp, r"^\.temp\s+\S+\s*$"),
                                ("vdd", vdd, r"^\.param\s+vdd\s*=\s*\S+\s*$")):
        if value is None:
            continue
        line = f".temp {value:g}" if key == "temp" else f".param vdd={value:g}"
        text, count = re.subn(pattern, line, text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"{source}: found {count} {key} lines where one is expected")
    pathlib.Path(target).write_text(text)
    return target


def fill(template, fields):
    text = (DECKS / template).read_text()
    for key, value in sorted(fields.items(), key=lambda item: -len(item[0])):
        text = text.replace("$" + key, str(value))
    if left := re.findall(r"\$[A-Z][A-Z_]+", text):
        raise BenchError(f"{template}: nothing fills {left[0]}")
    return text


def simulate(text, folder, name):
    """Run one deck in the folder and return every value it printed."""
    try:
        return ngspice.run(text, folder, name)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None


def pin_levels(vdd, code1=NOMINAL_CODE, code2=NOMINAL_CODE, test=0, tsel=0):
    """alter lines that set every code and test pin's driver."""
    pins = [(f"code1_{bit}", code1 >> bit & 1) for bit in range(procedure.BITS)]
    pins += [(f"code2_{bit}", code2 >> bit & 1) for bit in range(procedure.BITS)]
    pins += [("test", test)] + [(f"tsel{bit}", tsel >> bit & 1) for bit in range(3)]
    return [f"alter @v.x{pin}.vlevel[dc] = {level * vdd:g}" for pin, level in pins]


def conditions():
    return ["op", "let read_temp_c = v(temper_c)", "let read_supply_v = v(supply)",
            "print read_temp_c read_supply_v"]


def check_conditions(values, temp, vdd, where):
    for name, wanted, tolerance in (("read_temp_c", temp, 1e-6), ("read_supply_v", vdd, 1e-6)):
        if name not in values:
            raise BenchError(f"{where}: printed no {name}")
        if abs(values[name] - wanted) > tolerance:
            raise BenchError(f"{where}: {name} = {values[name]:g} where {wanted:g} was set")


# ==============================================================================
# Readings
# ==============================================================================

class Plan:
    """Control lines of the readings deck and the reading each printed name stands for."""

    def __init__(self):
        self.lines = []
        self.names = {}
        self.windows = {}

    def name(self, fields):
        key = f"reading_{len(self.names)}"
        self.names[key] = fields
        return key

    def dc(self, tsel, code1, code2):
        self.lines += [f"* tsel {tsel}, code1 {code1}, code2 {code2}"]
        self.lines += pin_levels(READ_VDD, code1, code2, test=1, tsel=tsel)
        for force in (-DC_FORCE_A, DC_FORCE_A):
            key = self.name(dict(tsel=tsel, code1=code1, code2=code2, force=force))
            self.lines += [f"alter @iforce[dc] = {force:g}", "op", f"let {key} = v(ats)", f"print {key}"]
        self.lines += ["alter @iforce[dc] = 0", ""]

    def ramps(self, tsel, farad, release):
        """Four ramps into a node of farad from release on, each after a fresh pre-charge.

        Returns the force and relay waveforms, the measures and the time at
        which the last pre-charge ends."""
        force_points, relay_points, measures = [(0, 0)], [(0, 1)], []
        for force in CHARGE_FORCES_A:
            for force in (force, -force):
                step = math.copysign(STEP_V, force)
                lead = math.copysign(LEAD_V, force)
                key = self.name(dict(tsel=tsel, code1=NOMINAL_CODE, code2=NOMINAL_CODE, force=force,
                                     lead=lead, step=step))
                net = abs(force) - (OFFSET_ALLOWED_A if tsel != 5 else 0.0)
                end = release + EDGE_SECOND + RAMP_MARGIN * farad * (STEP_V + LEAD_V) / net
                self.windows[key] = (release, end)
                relay_points += [(release - 2 * EDGE_SECOND, 1), (release - EDGE_SECOND, 0),
                                 (end + EDGE_SECOND, 0), (end + 2 * EDGE_SECOND, 1)]
                force_points += [(release, 0), (release + EDGE_SECOND, force),
                                 (end, force), (end + EDGE_SECOND, 0)]
                measures += [
                    f"meas tran start_{key} find v(ats) at={release - 2 * EDGE_SECOND:g}",
                    f"let level = start_{key} + {lead:g}",
                    f"meas tran leave_{key} when v(ats)=level td={release:g} cross=1",
                    f"let level = start_{key} + {lead + step:g}",
                    f"meas tran cross_{key} when v(ats)=level td={release:g} cross=1",
                    f"let {key} = cross_{key} - leave_{key}",
                    f"print {key}"]
                release = end + 2 * EDGE_SECOND + PRECHARGE_SECOND
        return force_points, relay_points, measures, release

    def charges(self, source_farad):
        """One transient for each timed state, its ramps each from a fresh pre-charge.

        The charges repeat for each source capacitance and the DC readings do
        not, since no capacitor bears on an operating point.
        """
        before = len(self.names)
        self.lines += [f"alter csource = {source_farad:g}", "alter @vrelay[dc] = 1"]
        for tsel in TIMED_STATES:
            force_points, relay_points, measures, release = self.ramps(tsel, node_farad(tsel, source_farad),
                                                                       START_SECOND)
            self.lines += [f"* tsel {tsel}"] + pin_levels(READ_VDD, test=1, tsel=tsel)
            self.lines += [f"alter @iforce[pwl] = [ {waveform(force_points)} ]",
                           f"alter @vrelay[pwl] = [ {waveform(relay_points)} ]",
                           f"tran {TRAN_STEP:g} {release - PRECHARGE_SECOND:g}"] + measures + [""]
        self.lines += ["alter @vrelay[dc] = 0"]
        return list(self.names)[before:]


def node_farad(tsel, source_farad):
    """Capacitance that a timed state charges, at typical, for the length of its ramps."""
    pins = 2 * PAD_FARAD + FORCE_LINE_FARAD + SENSE_LINE_FARAD
    return {3: NODE_A_FARAD + source_farad + pins, 4: NODE_B_FARAD + pins, 5: pins}[tsel]


def waveform(points):
    return " ".join(f"{time:.6g} {value:g}" for time, value in points)


def readings_plan():
    """The DC readings once, then the timed charges at each source capacitance."""
    plan = Plan()
    plan.lines += conditions()

    # Pre-charge level: conveyor 1's X pin against vcm, through ats
    plan.lines += pin_levels(READ_VDD, test=1, tsel=6)
    plan.lines += ["op", "let x1_v = v(ats)", "print x1_v", "set precharge = $&x1_v",
                   "alter @vpre[dc] = $precharge", ""]

    for code2 in procedure.READ_CODES:
        plan.dc(0, NOMINAL_CODE, code2)
    for code1 in procedure.READ_CODES:
        plan.dc(1, code1, NOMINAL_CODE)
    for code1 in (0, procedure.CODES - 1):
        plan.dc(2, code1, NOMINAL_CODE)
    shared = list(plan.names)

    return plan, {source_pf: shared + plan.charges(source_pf * 1e-12) for source_pf in SOURCES_PF}


def readings_file(path, plan, names, values):
    lines = ["# Test-mode readings of the simulated channel, written by alembic/trim_bench.py"]
    for key in names:
        if key not in values:
            raise BenchError(f"the readings run printed no {key} ({plan.names[key]})")
        fields = dict(plan.names[key])
        if key in plan.windows:
            # A crossing after the force has ended belongs to no ramp
            release, end = plan.windows[key]
            cross = values.get(f"cross_{key}")
            if cross is None or not release < cross < end:
                raise BenchError(f"ramp {key} ({plan.names[key]}) did not reach its step between "
                                 f"{release:.4g} s and {end:.4g} s")
        if "step" in fields:
            fields["time"] = f"{values[key]:.9e}"
            fields["step"] = f"{fields['step']:+g}"
            fields["lead"] = f"{fields['lead']:+g}"
        else:
            fields["sense"] = f"{values[key]:.9f}"
        fields["force"] = f"{fields['force']:+g}"
        lines.append(" ".join(f"{field}={value}" for field, value in fields.items()))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path


# ==============================================================================
# Corner with the chosen codes
# ==============================================================================

def corner_steps(vdd, trims):
    lines = []
    for source_pf, trim in trims.items():
        label = source_label(source_pf)
        lines += [f"* {source_pf:g} pF of source", f"alter csource = {source_pf * 1e-12:g}"]
        lines += pin_levels(vdd, trim.code1, trim.code2)
        for temp in DRIFT_TEMPS_C:
            tag = f"{label}_{temperature_label(temp)}"
            lines += [f"option temp = {temp:g}", "op", f"let temp_{tag} = v(temper_c)", f"print temp_{tag}",
                      "ac dec 100 10k 1.5meg",
                      "meas ac gain_low_db find vdb(vout) at=10k",
                      "let corner_level = gain_low_db - 3",
                      f"meas ac corner_{tag} when vdb(vout)=corner_level fall=1",
                      f"let f3db_{tag} = corner_{tag}/1e3", f"print f3db_{tag}", ""]
    return lines


def source_label(source_pf):
    return f"{source_pf:g}pf".replace(".", "p")


def temperature_label(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


# ==============================================================================
# Main
# ==============================================================================

def environment():
    try:
        return {name: os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST", "VDD")}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this as a signoff command bench") from None


def run(folder, header, netlist, vdd):
    # Readings at the trim conditions
    plan, groups = readings_plan()
    tester = folder / "tester.sp"
    tester.write_text(fill("tester.sp", {"ROOT": ROOT}))
    fields = {"TESTER": tester, "HEADER": header_at(header, folder / "header_trim.spice", READ_TEMP_C, READ_VDD),
              "NETLIST": netlist, "RELTOL": RELTOL, "STEPS": "\n".join(plan.lines)}
    values = simulate(fill("readings.sp", fields), folder, "readings")
    check_conditions(values, READ_TEMP_C, READ_VDD, "readings")

    # Procedure for each source capacitance
    trims = {}
    for source_pf, names in groups.items():
        path = readings_file(folder / f"readings_{source_label(source_pf)}.txt", plan, names, values)
        try:
            trims[source_pf] = procedure.trim(str(path))
        except procedure.ProcedureError as error:
            raise BenchError(f"the procedure rejected the part with {source_pf:g} pF of source: {error}") from None

    # Corner at the row's supply
    fields = {"TESTER": tester, "HEADER": header_at(header, folder / "header_row.spice", READ_TEMP_C),
              "NETLIST": netlist, "STEPS": "\n".join(corner_steps(vdd, trims))}
    corners = simulate(fill("corner.sp", fields), folder, "corner")

    figures = {}
    for source_pf, trim in trims.items():
        label = source_label(source_pf)
        drift = []
        for temp in DRIFT_TEMPS_C:
            tag = f"{label}_{temperature_label(temp)}"
            for name in (f"temp_{tag}", f"f3db_{tag}"):
                if name not in corners:
                    raise BenchError(f"the corner run printed no {name}")
            if abs(corners[f"temp_{tag}"] - temp) > 1e-6:
                raise BenchError(f"corner run at {temp:g} C ran at {corners[f'temp_{tag}']:g} C")
            error = 100 * abs(corners[f"f3db_{tag}"] * 1e3 / procedure.TARGET_HZ - 1)
            drift.append(error)
            figures[f"f3db_khz_{tag}"] = corners[f"f3db_{tag}"]
        figures[f"code1_{label}"] = trim.code1
        figures[f"code2_{label}"] = trim.code2
        figures[f"predicted_khz_{label}"] = trim.corner_hz / 1e3
        figures[f"q_{label}"] = trim.quality
        figures[f"c1_pf_{label}"] = trim.part.c1 * 1e12
        figures[f"c2_pf_{label}"] = trim.part.c2 * 1e12
        figures[f"f3db_error_pct_{label}"] = 100 * abs(corners[f"f3db_{label}_27c"] * 1e3 / procedure.TARGET_HZ - 1)
        figures[f"drift_error_pct_{label}"] = max(drift)

    figures["x1_v"] = values["x1_v"]
    figures["f3db_error_pct"] = max(figures[f"f3db_error_pct_{source_label(pf)}"] for pf in SOURCES_PF)
    figures["drift_error_pct"] = max(figures[f"drift_error_pct_{source_label(pf)}"] for pf in SOURCES_PF)
    return figures


def command(description, figures_of, failure):
    """Run a command bench: parse no arguments, print its figures, exit non-zero on a BenchError."""
    argparse.ArgumentParser(description=description).parse_args()
    try:
        figures = figures_of(environment())
    except BenchError as error:
        print(f"{failure}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def trim_figures(fields):
    return run(pathlib.Path(fields["DIR"]), fields["HEADER"], fields["NETLIST"], float(fields["VDD"]))


if __name__ == "__main__":
    sys.exit(command("Trim the channel through its test pins, then read its corner.", trim_figures,
                     "trim bench failed"))

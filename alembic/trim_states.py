# ==============================================================================
# trim_states.py    Test-mode states: time in state and the exit from each
# ==============================================================================

import pathlib
import sys

import numpy

from alembic import procedure, trim_bench as tb

HOLDS_S          = (0.0, 1e-3)
ENTRY_S          = 1e-6
HOLD_STATE       = 3
EXIT_S           = 10e-6
EXIT_RUN_S       = 90e-6
EXIT_STEP_S      = 100e-9
SETTLE_V         = 1e-3
FINAL_S          = 10e-6


# ==============================================================================
# C1 against the time spent in its state
# ==============================================================================

def hold_plan():
    """One transient for each hold: normal mode, tsel 3 from ENTRY_S, then the four ramps."""
    plan = tb.Plan()
    plan.lines += tb.conditions()
    plan.lines += tb.pin_levels(tb.READ_VDD, test=1, tsel=6)
    plan.lines += ["op", "let x1_v = v(ats)", "print x1_v", "set precharge = $&x1_v",
                   "alter @vpre[dc] = $precharge", "alter csource = 0", ""]
    groups = {}
    for hold in HOLDS_S:
        before = len(plan.names)
        start = ENTRY_S + hold + tb.PRECHARGE_SECOND
        force, relay, measures, end = plan.ramps(HOLD_STATE, tb.node_farad(HOLD_STATE, 0.0), start)
        # The relay is open in the normal mode and closes on entry, for the pre-charge
        relay = [(0, 0), (ENTRY_S, 0), (ENTRY_S + tb.EDGE_SECOND, 1)] + relay[1:]
        plan.lines += [f"* {hold * 1e3:g} ms in tsel {HOLD_STATE}"]
        plan.lines += tb.pin_levels(tb.READ_VDD, test=0, tsel=0)
        plan.lines += [f"alter @iforce[pwl] = [ {tb.waveform(force)} ]",
                       f"alter @vrelay[pwl] = [ {tb.waveform(relay)} ]",
                       f"stop when time > {ENTRY_S:g}",
                       f"tran {tb.TRAN_STEP:g} {end - tb.PRECHARGE_SECOND:g}"]
        plan.lines += tb.pin_levels(tb.READ_VDD, test=1, tsel=HOLD_STATE)
        plan.lines += ["delete all", "resume"] + measures + [""]
        groups[hold] = list(plan.names)[before:]
    return plan, groups


def hold_figures(folder, header, netlist, tester):
    plan, groups = hold_plan()
    fields = {"TESTER": tester, "HEADER": tb.header_at(header, folder / "header_hold.spice", tb.READ_TEMP_C,
                                                       tb.READ_VDD),
              "NETLIST": netlist, "RELTOL": tb.RELTOL, "STEPS": "\n".join(plan.lines)}
    values = tb.simulate(tb.fill("readings.sp", fields), folder, "hold")
    tb.check_conditions(values, tb.READ_TEMP_C, tb.READ_VDD, "hold")
    farads = {}
    for hold, names in groups.items():
        path = tb.readings_file(folder / f"hold_{hold * 1e3:g}ms.txt", plan, names, values)
        ramps = procedure.read_readings(str(path))
        try:
            positive, negative, _ = procedure.solve_charge(ramps, 0.0, str(path))
        except procedure.ProcedureError as error:
            raise tb.BenchError(str(error)) from None
        farads[hold] = (positive + negative) / 2
    first, last = (farads[hold] for hold in HOLDS_S)
    return {"c1_pf_0ms": first * 1e12, "c1_pf_1ms": last * 1e12,
            "hold_change_pct": 100 * abs(last / first - 1)}


# ==============================================================================
# Leaving test mode from each state
# ==============================================================================

def exit_lines(vdd):
    lines = tb.pin_levels(vdd, test=0, tsel=0) + ["op", "let vout_normal = v(vout)", "print vout_normal",
                                                  "set vout_normal = $&vout_normal", ""]
    for tsel in range(8):
        lines += [f"* leaving tsel {tsel}"] + tb.pin_levels(vdd, test=1, tsel=tsel)
        lines += [f"stop when time > {EXIT_S:g}", f"tran {EXIT_STEP_S:g} {EXIT_RUN_S:g}"]
        lines += tb.pin_levels(vdd, test=0, tsel=0)
        lines += ["delete all", "resume", f"wrdata exit_{tsel}.txt v(vout)", ""]
    return lines


def settle_time(path, normal):
    """Time after the exit at which vout last stood more than SETTLE_V from its normal level."""
    data = numpy.loadtxt(path)
    time, vout = data[:, 0], data[:, 1]
    if time[-1] < EXIT_RUN_S * (1 - 1e-6):
        raise tb.BenchError(f"{path.name}: the run stopped at {time[-1]:g} s")
    tail = time >= EXIT_RUN_S - FINAL_S
    if abs(vout[tail].mean() - normal) > SETTLE_V:
        raise tb.BenchError(f"{path.name}: vout ends {1e3 * (vout[tail].mean() - normal):+.2f} mV from its "
                            f"normal level, unsettled after {1e6 * (EXIT_RUN_S - EXIT_S):g} us")
    away = numpy.nonzero((numpy.abs(vout - normal) > SETTLE_V) & (time >= EXIT_S))[0]
    return 0.0 if len(away) == 0 else time[min(away[-1] + 1, len(time) - 1)] - EXIT_S


def exit_figures(folder, header, netlist, tester, vdd):
    fields = {"TESTER": tester, "HEADER": header, "NETLIST": netlist, "STEPS": "\n".join(exit_lines(vdd))}
    values = tb.simulate(tb.fill("corner.sp", fields), folder, "exit")
    if "vout_normal" not in values:
        raise tb.BenchError("the exit run printed no vout_normal")
    figures = {}
    for tsel in range(8):
        path = folder / f"exit_{tsel}.txt"
        if not path.exists():
            raise tb.BenchError(f"the exit run wrote no {path.name}")
        figures[f"exit_us_tsel{tsel}"] = 1e6 * settle_time(path, values["vout_normal"])
    figures["exit_settle_us"] = max(figures.values())
    return figures


# ==============================================================================
# Main
# ==============================================================================

def states_figures(fields):
    folder = pathlib.Path(fields["DIR"])
    tester = folder / "tester.sp"
    tester.write_text(tb.fill("tester.sp", {"ROOT": tb.ROOT}))
    figures = hold_figures(folder, fields["HEADER"], fields["NETLIST"], tester)
    figures |= exit_figures(folder, fields["HEADER"], fields["NETLIST"], tester, float(fields["VDD"]))
    return figures


if __name__ == "__main__":
    sys.exit(tb.command("Test-mode states: time in state and the exit from each.", states_figures,
                        "trim states bench failed"))

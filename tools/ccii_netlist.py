#!/usr/bin/env python3
# ==============================================================================
# ccii_netlist.py    Types out the ccii's finger-repeated netlist
# ==============================================================================
"""Writes cells/ccii.spice. Every matched device is a list of repeated fingers,
so the netlist is typed out here and committed beside this script."""

import sys

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

Y_FINGER = (10, 0.5)          # W, L of every M1 to M4 finger
M1_FINGERS, M2_FINGERS = 4, 8
M3_FINGERS, M4_FINGERS = 16, 32
TOP = (PFET, 8, 4, 4)         # top shunt and each top copy: model, W, L, fingers
BOTTOM = (NFET, 6, 6, 4)      # bottom shunt and each bottom copy
RES_WIDTH = 0.5               # every poly resistor, off the kit's fixed widths so it keeps its noise
TOP_DEGENERATION = 0          # res_high_po length in each top finger's source, 0 for none
BOTTOM_DEGENERATION = 45.1    # the same in each bottom finger's source, about 0.15 V at fast_hot
P_CASCODE = (8, 0.5)
N_CASCODE = (2, 0.5)
LIFT_UNIT = 40                # res_high_po length of each vdd divider unit under vbnc_lift
LIFT_UNITS = (11, 4)          # divider units above and below the tap
PLIFT_LENGTH = 112.2          # res_high_po over the local PMOS cascode bias, 0 for vbpc
FOLLOWER_UNITS = 0.25         # each sensor follower's bias in units of 5 uA
Y_SOURCE = (11.1, 6)          # 0.925 of a half unit on vbp, for R_X,int's floor at fast_hot
Y_SINK = (5.55, 12.5)         # the same on vbn, wide so that its narrow-channel loss stays small
BOTTOM_FOLLOWER = (2, 3)      # long, so that bottom_in sits a density step below vbnc_lift


def device(name, drain, gate, source, body, model, width, length):
    area = f"{0.29 * width:.4g}"
    perimeter = f"{2 * (width + 0.29):.4g}"
    return (f"{name:<10} {drain:<12} {gate:<12} {source:<12} {body:<5} {model:<28} "
            f"w={width:<4g} l={length:<4g} ad={area:<6} as={area:<6} pd={perimeter:<6} ps={perimeter}")


def mirror_finger(lines, name, drain, gate, rail, model, width, length, degeneration):
    if not degeneration:
        lines.append(device(name, drain, gate, rail, rail, model, width, length))
        return
    source = f"{name[2:]}_source"
    lines.append(device(name, drain, gate, source, rail, model, width, length))
    lines.append(f"{'xr' + name[2:]:<10} {source:<12} {rail:<12} {'vss':<12} "
                 f"sky130_fd_pr__res_high_po w={RES_WIDTH} l={degeneration}")


def fingers(lines, prefix, count, *terminals):
    for index in range(1, count + 1):
        lines.append(device(f"{prefix}{index}", *terminals))


def netlist():
    pc = "vbpc_lift" if PLIFT_LENGTH else "vbpc"
    lines = []
    add = lines.append
    title = lambda text: lines.extend(["", "* " + "-" * 78, f"* {text}", "* " + "-" * 78])

    add("* " + "=" * 78)
    add("* ccii.spice    Dual-output class-AB mixed-translinear conveyor")
    add("* " + "=" * 78)
    add("* Typed out by tools/ccii_netlist.py; edit the script, not this file.")
    add("")
    add(".subckt ccii vdd vss y xi zp zn vbn vbp vbnc vbpc")

    title("Y branch")
    add("* 2.3 uA through M1 and M2: a quarter of the X branch's current, so both")
    add("* diodes run a low V_GS and the Y window holds +/-126 mV at slow_cold.")
    add(device("xmsrcy", "gate_n", "vbp", "vdd", "vdd", PFET, *Y_SOURCE))
    fingers(lines, "xm1_", M1_FINGERS, "gate_n", "gate_n", "y", "y", NLVT, *Y_FINGER)
    fingers(lines, "xm2_", M2_FINGERS, "gate_p", "gate_p", "y", "y", PLVT, *Y_FINGER)
    add(device("xmsnky", "gate_p", "vbn", "vss", "vss", NFET, *Y_SINK))

    title("X branch")
    add("* Four times the Y fingers, 9.3 uA in weak inversion: R_X,int about 2 kOhm")
    fingers(lines, "xm3_", M3_FINGERS, "top_in", "gate_n", "xi", "xi", NLVT, *Y_FINGER)
    fingers(lines, "xm4_", M4_FINGERS, "bottom_in", "gate_p", "xi", "xi", PLVT, *Y_FINGER)

    title("Mirror inputs")
    add("* Flipped-follower sensors hold the M3 and M4 drains 0.4 V from the rails,")
    add("* so no diode stacks over the X branch.")
    model, width, length, count = TOP
    for index in range(1, count + 1):
        mirror_finger(lines, f"xmtop{index}", "top_in", "top_gate", "vdd", model, width, length, TOP_DEGENERATION)
    add(device("xmtopf", "top_gate", pc, "top_in", "vdd", PLVT, *P_CASCODE))
    add(device("xmtopfc", "top_gate", "vbnc", "top_tail", "vss", NLVT, *N_CASCODE))
    add(device("xmtopfs", "top_tail", "vbn", "vss", "vss", NFET, 6 * FOLLOWER_UNITS, 6))

    add("")
    add("* The mirrors run at low gm/I for noise and need about 0.4 V across them,")
    add("* so their cascodes and followers take local biases lifted beyond vbnc's")
    add("* and vbpc's 0.25 V. The followers run a quarter unit each.")
    add("* Each NMOS finger drops about a third of that 0.4 V across a source")
    add("* resistor, which makes less thermal noise per volt than the kit's NMOS.")
    add("* The PMOS fingers have none: at slow_cold the class-AB peak then pushed")
    add("* them out of saturation.")

    add("")
    add("* bottom_in sits at 4/15 of vdd, one V_GS step below vbnc_lift. The")
    add("* window falls with heat, so an I x R lift on the PTAT current left M4")
    add("* 60 mV at ss and 125 C. The supply share holds 0.42 V to 0.47 V at every")
    add("* corner and rises with the window at 1.89 V. The long follower runs at")
    add("* three times the lift diode's density, so its step grows with heat,")
    add("* where M4 needs the room at the foot of the X swing. xmliftk returns the")
    add("* diode's current, so the tap carries no I x R of its own.")
    add(device("xmlifts", "vbnc_lift", "vbp", "vdd", "vdd", PFET, 24, 6))
    add(device("xmliftd", "vbnc_lift", "vbnc_lift", "lift_r", "vss", NLVT, 4, 0.5))
    add(device("xmliftk", "lift_r", "vbn", "vss", "vss", NFET, 6, 6))
    above, below = LIFT_UNITS
    taps = ["vdd"] + [f"lift_t{index}" for index in range(1, above)] + ["lift_r"] \
        + [f"lift_b{index}" for index in range(1, below)] + ["vss"]
    for index in range(above + below):
        name = f"xrlift{index + 1}"
        add(f"{name:<10} {taps[index]:<12} {taps[index + 1]:<12} {'vss':<12} "
            f"sky130_fd_pr__res_high_po w={RES_WIDTH} l={LIFT_UNIT}")

    add("")
    add("* The PMOS side keeps its I x R lift, because at slow_cold the top fingers")
    add("* need all of its 0.37 V, and at slow_hot it still leaves M3 0.15 V.")
    if PLIFT_LENGTH:
        add(device("xmpliftd", "vbpc_lift", "vbpc_lift", "plift_r", "vdd", PLVT, 16, 0.5))
        add(f"{'xrplift':<10} {'vdd':<12} {'plift_r':<12} {'vss':<12} {'sky130_fd_pr__res_high_po'} w={RES_WIDTH} l={PLIFT_LENGTH}")
        add(device("xmplifts", "vbpc_lift", "vbn", "vss", "vss", NFET, 6, 6))
    model, width, length, count = BOTTOM
    for index in range(1, count + 1):
        mirror_finger(lines, f"xmbot{index}", "bottom_in", "bottom_gate", "vss", model, width, length, BOTTOM_DEGENERATION)
    add(device("xmbotf", "bottom_gate", "vbnc_lift", "bottom_in", "vss", NLVT, *BOTTOM_FOLLOWER))
    add(device("xmbotfc", "bottom_gate", "vbpc", "bottom_tail", "vdd", PLVT, *P_CASCODE))
    add(device("xmbotfs", "bottom_tail", "vbp", "vdd", "vdd", PFET, 24 * FOLLOWER_UNITS, 6))

    title("Z+ output, +I_X")
    model, width, length, count = TOP
    for index in range(1, count + 1):
        mirror_finger(lines, f"xmzpp{index}", "zp_top", "top_gate", "vdd", model, width, length, TOP_DEGENERATION)
        add(device(f"xmzppc{index}", "zp", pc, "zp_top", "vdd", PLVT, *P_CASCODE))
    model, width, length, count = BOTTOM
    for index in range(1, count + 1):
        mirror_finger(lines, f"xmzpn{index}", "zp_bottom", "bottom_gate", "vss", model, width, length, BOTTOM_DEGENERATION)
        add(device(f"xmzpnc{index}", "zp", "vbnc_lift", "zp_bottom", "vss", NLVT, *N_CASCODE))

    title("Z- output, -I_X")
    add("* Full-size turnarounds, so no finger's noise is mirrored up")
    top_model, top_width, top_length, top_count = TOP
    bottom_model, bottom_width, bottom_length, bottom_count = BOTTOM
    for index in range(1, top_count + 1):
        mirror_finger(lines, f"xmtrnp{index}", "trn_top", "top_gate", "vdd", top_model, top_width, top_length, TOP_DEGENERATION)
        add(device(f"xmtrnpc{index}", "trn_in", pc, "trn_top", "vdd", PLVT, *P_CASCODE))
    for index in range(1, bottom_count + 1):
        add(device(f"xmtrnnc{index}", "trn_in", "vbnc_lift", "trn_mid", "vss", NLVT, *N_CASCODE))
        mirror_finger(lines, f"xmtrnn{index}", "trn_mid", "trn_in", "vss", bottom_model, bottom_width, bottom_length, BOTTOM_DEGENERATION)
    for index in range(1, bottom_count + 1):
        mirror_finger(lines, f"xmtrpn{index}", "trp_bottom", "bottom_gate", "vss", bottom_model, bottom_width, bottom_length, BOTTOM_DEGENERATION)
        add(device(f"xmtrpnc{index}", "trp_in", "vbnc_lift", "trp_bottom", "vss", NLVT, *N_CASCODE))
    for index in range(1, top_count + 1):
        add(device(f"xmtrppc{index}", "trp_in", pc, "trp_mid", "vdd", PLVT, *P_CASCODE))
        mirror_finger(lines, f"xmtrpp{index}", "trp_mid", "trp_in", "vdd", top_model, top_width, top_length, TOP_DEGENERATION)
    for index in range(1, bottom_count + 1):
        mirror_finger(lines, f"xmznn{index}", "zn_bottom", "trn_in", "vss", bottom_model, bottom_width, bottom_length, BOTTOM_DEGENERATION)
        add(device(f"xmznnc{index}", "zn", "vbnc_lift", "zn_bottom", "vss", NLVT, *N_CASCODE))
    for index in range(1, top_count + 1):
        mirror_finger(lines, f"xmznp{index}", "zn_top", "trp_in", "vdd", top_model, top_width, top_length, TOP_DEGENERATION)
        add(device(f"xmznpc{index}", "zn", pc, "zn_top", "vdd", PLVT, *P_CASCODE))

    add("")
    add(".ends ccii")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(netlist())

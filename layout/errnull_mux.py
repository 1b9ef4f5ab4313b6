# errnull_mux layout

import sys

from draw import Rows, finish, hwire, label, pass_gate, place, rect, stack, start, tap, via, vwire

# PMOS switches (w, l) or (w, l, fingers) of each side's mux
LOW_SIDE = {"M2": (0.5, 0.4), "M10": (0.5, 0.4)}


def draw(name, pmos, path, picture=None):
    """The mux with its PMOS switches sized by pmos; the rows above the PMOS follow the tallest"""
    start(name)

    # Set the rows: p-tap, NMOS gate tracks, NMOS, signal channel, PMOS, PMOS gate tracks, n-tap
    finger = max([4.0] + [size[0] / (size[2] if len(size) > 2 else 1) for size in pmos.values()])
    VSS_Y, NMOS_Y, PMOS_Y = 0.0, 4.0, 9.6
    lift = finger - 4.0
    N_TRACKS = {"OFF": 2.0, "OFF_B": 2.8}
    P_TRACKS = {"OFF": 14.4 + lift, "OFF_B": 15.2 + lift}
    VDD_Y = 16.0 + lift
    ROWS = Rows(NMOS_Y, PMOS_Y, N_TRACKS, P_TRACKS, 2.9, 14.0 + lift)
    LOW, MID, HIGH = 6.8, 7.6, 8.4
    LEFT, RIGHT, WELL_RIGHT = -10.5, 14.5, 10.3
    R1_X = 12.0

    # Place the INP gates left of the axis and the INN gates as their mirror image
    PITCH = 2.5
    m1 = pass_gate(ROWS, -1.5, (1, 0.6), pmos["M2"], (HIGH, LOW), ("OFF_B", "OFF"))
    m3 = pass_gate(ROWS, -1.5 - PITCH, (1, 0.6), (4, 0.4), (MID, HIGH), ("OFF", "OFF_B"))
    m5 = pass_gate(ROWS, 1.5, (1, 0.6), pmos["M2"], (HIGH, LOW), ("OFF_B", "OFF"), mirror=True)
    m7 = pass_gate(ROWS, 1.5 + PITCH, (1, 0.6), (4, 0.4), (MID, HIGH), ("OFF", "OFF_B"), mirror=True)

    # Place the SENSE_N short on the left, clear of M3 by its extra fingers, and the pad switches on the right
    fingers = pmos["M10"][2] if len(pmos["M10"]) > 2 else 1
    m9 = pass_gate(ROWS, -1.5 - 2 * PITCH - 0.8 * (fingers - 1), (2, 0.45), pmos["M10"], (LOW, MID), ("SHORT", "SHORT_B"))
    m11 = pass_gate(ROWS, 1.5 + 2 * PITCH, (2, 0.45), (4, 0.4), (MID, LOW), ("ATST", "ATST_B"))
    m13 = pass_gate(ROWS, 1.5 + 3 * PITCH, (1, 0.45), (1, 0.4), (LOW, MID), ("BIAS", "BIAS_B"))

    # Join the strips on their channel tracks
    hwire("Metal2", m3.strip(1), m1.strip(0), HIGH, 0.3)
    hwire("Metal2", m5.strip(1), m7.strip(0), HIGH, 0.3)
    hwire("Metal2", m9.strip(1), m3.strip(0), MID, 0.3)
    hwire("Metal2", m7.strip(1), m11.strip(0), MID, 0.3)
    hwire("Metal2", m11.strip(1), R1_X + 1.0, LOW, 0.3)

    # Place the pad resistor R1 with its lower end on T
    place("rppd", R1_X, LOW + 0.28, w="2u", l="77.1u", b=0)
    via(1, R1_X + 1.0, LOW)
    atest_y = LOW + 0.28 + 77.1 + 0.28

    # Run the control tracks, each pair joined up the left edge on Metal3
    for control, x in (("OFF", -8.5), ("OFF_B", -9.5)):
        hwire("Metal2", x, m13.strip(1), N_TRACKS[control], 0.3)
        hwire("Metal2", x, m13.strip(1), P_TRACKS[control], 0.3)
        stack(x, N_TRACKS[control], 2, 3)
        stack(x, P_TRACKS[control], 2, 3)
        vwire("Metal3", x, N_TRACKS[control], P_TRACKS[control], 0.4)

    # Draw the taps and the n-well round the PMOS row
    tap("ptap1", LEFT, VSS_Y, RIGHT, VSS_Y + 1)
    tap("ntap1", LEFT, VDD_Y, WELL_RIGHT, VDD_Y + 1)
    rect("NWell", LEFT - 0.7, PMOS_Y - 0.8, WELL_RIGHT + 0.7, VDD_Y + 1.7)

    # Label the ports
    label("Metal1", "VSS", 0, VSS_Y + 0.5, 0.6)
    label("Metal1", "VDD", 0, VDD_Y + 0.5, 0.6)
    label("Metal2", "INP", -1.5 - PITCH / 2, HIGH, 0.3)
    label("Metal2", "INN", 1.5 + PITCH / 2, HIGH, 0.3)
    label("Metal2", "NETP", m1.strip(1), LOW, 0.3)
    label("Metal2", "NETN", m5.strip(0), LOW, 0.3)
    label("Metal2", "SENSE_P", m3.strip(0), MID, 0.3)
    label("Metal2", "SENSE_N", m9.strip(0), LOW, 0.3)
    label("Metal2", "OUT", m7.strip(1), MID, 0.3)
    label("Metal2", "IMON", m13.strip(1), MID, 0.3)
    label("Metal2", "OFF", 0, N_TRACKS["OFF"], 0.3)
    label("Metal2", "OFF_B", 0, N_TRACKS["OFF_B"], 0.3)
    label("Metal1", "ATEST", R1_X + 1.0, atest_y, 0.3)

    # Cover the transistors with thick gate oxide
    rect("ThickGateOx", LEFT - 1.0, VSS_Y - 1.0, WELL_RIGHT + 1.0, VDD_Y + 2.7)
    finish(path, picture)


if __name__ == "__main__":
    draw("errnull_mux", LOW_SIDE, sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

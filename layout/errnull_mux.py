# errnull_mux layout

import sys

from draw import Mos, finish, hwire, label, place, rect, square, stack, start, tap, via, vwire

start("errnull_mux")

# Set the rows: p-tap, NMOS gate tracks, NMOS, signal channel, PMOS, PMOS gate tracks, n-tap
VSS_Y, NMOS_Y, PMOS_Y, VDD_Y = 0.0, 4.0, 9.6, 16.0
N_TRACKS = {"OFF": 2.0, "OFF_B": 2.8}
P_TRACKS = {"OFF": 14.4, "OFF_B": 15.2}
LOW, MID, HIGH = 6.8, 7.6, 8.4
LEFT, RIGHT, WELL_RIGHT = -10.5, 14.5, 10.3
R1_X = 12.0


def gate(device, end):
    """Poly strap under the finger, one contact, a Metal1 line to the gate's track

    The line is 0.16 um wide, narrower than the strap of draw.Mos.gate, so that the source and
    drain strips of an L = 0.4 um device can run past it at the Metal1 spacing.
    """
    x, y = device.finger(0), device.y - 0.43
    rect("GatPoly", device.x + 0.34, device.y - 0.68, x + device.l / 2, device.y - 0.18)
    square("Cont", x, y, 0.16)
    vwire("Metal1", x, min(y - 0.13, end), max(y + 0.13, end), 0.16)
    return x


def column(center, nmos, pmos, tracks, controls, mirror=False):
    """One transmission gate: NMOS under PMOS, both strips joined on their channel tracks"""
    left_track, right_track = tracks[::-1] if mirror else tracks
    devices = []
    for kind, (w, l), y in (("nmosHV", nmos, NMOS_Y), ("pmosHV", pmos, PMOS_Y)):
        devices.append(Mos(kind, w, l, 1, center - (l + 0.68) / 2, y))
    lower, upper = devices
    for k, track in enumerate((left_track, right_track)):
        lower.extend([k], track)
        upper.extend([k], track)
        via(1, lower.strip(k), track)

    # Take the gates down to the NMOS tracks and up to the PMOS tracks, or to a labelled stub
    for device, control, rails, stub, inside in ((lower, controls[0], N_TRACKS, 2.9, 0.1),
                                                 (upper, controls[1], P_TRACKS, 14.0, -0.1)):
        if control in rails:
            x = gate(device, rails[control])
            via(1, x, rails[control])
        else:
            x = gate(device, stub)
            label("Metal1", control, x, stub + inside, 0.16)
    return lower


# Place the INP gates left of the axis and the INN gates as their mirror image
PITCH = 2.5
m1 = column(-1.5, (1, 0.6), (0.5, 0.4), (HIGH, LOW), ("OFF_B", "OFF"))
m3 = column(-1.5 - PITCH, (1, 0.6), (4, 0.4), (MID, HIGH), ("OFF", "OFF_B"))
m5 = column(1.5, (1, 0.6), (0.5, 0.4), (HIGH, LOW), ("OFF_B", "OFF"), mirror=True)
m7 = column(1.5 + PITCH, (1, 0.6), (4, 0.4), (MID, HIGH), ("OFF", "OFF_B"), mirror=True)

# Place the SENSE_N short on the left and the pad switches on the right
m9 = column(-1.5 - 2 * PITCH, (2, 0.45), (0.5, 0.4), (LOW, MID), ("SHORT", "SHORT_B"))
m11 = column(1.5 + 2 * PITCH, (2, 0.45), (4, 0.4), (MID, LOW), ("ATST", "ATST_B"))
m13 = column(1.5 + 3 * PITCH, (1, 0.45), (1, 0.4), (LOW, MID), ("BIAS", "BIAS_B"))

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
for name, x in (("OFF", -8.5), ("OFF_B", -9.5)):
    hwire("Metal2", x, m13.strip(1), N_TRACKS[name], 0.3)
    hwire("Metal2", x, m13.strip(1), P_TRACKS[name], 0.3)
    stack(x, N_TRACKS[name], 2, 3)
    stack(x, P_TRACKS[name], 2, 3)
    vwire("Metal3", x, N_TRACKS[name], P_TRACKS[name], 0.4)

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
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

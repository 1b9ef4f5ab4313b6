# errnull_bias layout

import sys

from draw import Mos, finish, hwire, label, place, rect, stack, start, tap, thick_oxide, via, vwire

start("errnull_bias")


def diode(device):
    """Tie the right strip of a one-finger device to its gate strap"""
    device.extend([1], device.y - 0.43)
    rect("Metal1", device.finger(0), device.y - 0.58, device.strip(1) + 0.08, device.y - 0.28)


def drop(x):
    """Take a strip down to the p-tap through Metal2"""
    via(1, x, 3.0)
    vwire("Metal2", x, 0.5, 3.0)
    via(1, x, 0.5)


def tap_track(name, x, y):
    """Run a Metal3 riser from (x, y) to its track"""
    vwire("Metal3", x, min(y, TRACK[name]), max(y, TRACK[name]))
    via(2, x, TRACK[name])
    ends[name] = max(ends.get(name, X_LEFT), x)


# Bias tracks on Metal2 between the NMOS row and the n-well
TRACK = {"VBC": 9.0, "VBI": 10.0, "VBO": 11.0, "VBT2": 12.0, "VBT1": 13.0}
X_LEFT = -1.0
ends = {}

# Place the NMOS mirror with MN0 in the centre and a dummy at each end
N_Y0 = 2.0
MIRROR = ["dummy", "MN2", "MN1", "MN0", "MN4", "MN3", "dummy"]
DRAIN = {"MN2": "VBT2", "MN1": "VBT1", "MN4": "VBO", "MN3": "VBI"}
mirror = [Mos("nmosHV", 5, 4, 1, i * 5.88, N_Y0) for i in range(len(MIRROR))]
tap("ptap1", X_LEFT, 0.0, 74.0, 1.0)
label("Metal1", "VSS", 60.0, 0.5, 0.6)
for name, unit in zip(MIRROR, mirror):
    unit.gate()
    drop(unit.strip(0))
    if name == "dummy":
        drop(unit.strip(1))
        vwire("Metal1", unit.finger(0), N_Y0 - 0.43, 0.5, 0.3)
    elif name == "MN0":
        unit.extend([1], N_Y0 - 0.43)
    else:
        stack(unit.strip(1), 5.0, 1, 3)
        tap_track(DRAIN[name], unit.strip(1), 5.0)
hwire("Metal1", mirror[1].finger(0), mirror[5].finger(0), N_Y0 - 0.43, 0.3)
label("Metal1", "IBIAS", mirror[3].finger(0), N_Y0 - 0.43, 0.3)

# Draw MCRa and MCRb like the core's clamp
mcr = [Mos("nmosHV", 5, 1, 1, x, N_Y0) for x in (42.16, 45.04)]
for unit in mcr:
    unit.gate()
    stack(unit.strip(1), 5.0, 1, 3)
    tap_track("VBC", unit.strip(1), 5.0)
    via(1, unit.strip(0), 3.0)
mcr[0].extend([1], N_Y0 - 0.43)
hwire("Metal1", mcr[0].finger(0), mcr[1].finger(0), N_Y0 - 0.43, 0.3)

# Meander eight rppd units from CS down to VSS
R_X0, R_PITCH, R_Y0, R_L = 50.0, 3.0, 2.0, 43.2
bottom_y, top_y = R_Y0 - 0.28, R_Y0 + R_L + 0.28
for k in range(8):
    place("rppd", R_X0 + k * R_PITCH, R_Y0, w="2u", l=f"{R_L}u", b=0)
for k in range(0, 8, 2):
    hwire("Metal1", R_X0 + k * R_PITCH + 0.02, R_X0 + (k + 1) * R_PITCH + 1.98, top_y, 0.3)
for k in range(1, 7, 2):
    hwire("Metal1", R_X0 + k * R_PITCH + 0.02, R_X0 + (k + 1) * R_PITCH + 1.98, bottom_y, 0.3)
vwire("Metal1", R_X0 + 7 * R_PITCH + 1.0, 0.5, bottom_y, 0.5)
hwire("Metal2", mcr[0].strip(0), R_X0 + 1.0, 3.0)
vwire("Metal2", R_X0 + 1.0, bottom_y, 3.0)
via(1, R_X0 + 1.0, bottom_y)

# Cross-couple the clamp-current mirror in two rows, each under its n-tap strip
A_Y0, B_Y0, P_Y0 = 17.5, 25.0, 32.5
STRIPS = [22.3, 29.8, 43.3]
row_a = [Mos("pmosHV", 4, 20, 1, x, A_Y0) for x in (0.0, 21.88)]
row_b = [Mos("pmosHV", 4, 20, 1, x, B_Y0) for x in (0.0, 21.88)]
mp3 = [row_a[0], row_b[1]]
mpc = [row_a[1], row_b[0]]
for row, strip_y in ((row_a, STRIPS[0]), (row_b, STRIPS[1])):
    for unit in row:
        unit.gate()
        unit.extend([0], strip_y + 0.5)
    hwire("Metal1", row[0].finger(0), row[1].finger(0), row[0].y - 0.43, 0.3)
for unit in mp3:
    diode(unit)

# Join VBI between the rows, and bring VBC down from both copies
X_VBI = 30.0
for row in (row_a, row_b):
    stack(X_VBI, row[0].y - 0.43, 1, 3)
tap_track("VBI", X_VBI, B_Y0 - 0.43)
for unit in mpc:
    stack(unit.strip(1), unit.y + 2.0, 1, 3)
    tap_track("VBC", unit.strip(1), unit.y + 2.0)

# Place MP4, MP1 and the monitor copy between dummies, then MP2
ROW = ["dummy", "MP4", "MP1", "MIM", "dummy"]
units = dict()
for i, name in enumerate(ROW):
    unit = Mos("pmosHV", 10, 2, 1, i * 3.88, P_Y0)
    unit.gate()
    unit.extend([0], STRIPS[2] + 0.5)
    if name == "dummy":
        unit.extend([1], STRIPS[2] + 0.5)
        diode(unit)
    units[name] = unit
mp2 = Mos("pmosHV", 2, 4, 1, 20.0, P_Y0)
mp2.gate()
mp2.extend([0], STRIPS[2] + 0.5)
for unit in (units["MP4"], units["MP1"], mp2):
    diode(unit)
hwire("Metal1", units["MP1"].finger(0), units["MIM"].finger(0), P_Y0 - 0.43, 0.3)

# Bring VBO, VBT1 and VBT2 down to their tracks
for name, unit in (("VBO", units["MP4"]), ("VBT1", units["MP1"]), ("VBT2", mp2)):
    x = unit.finger(0)
    stack(x, P_Y0 - 0.43, 1, 3)
    tap_track(name, x, P_Y0 - 0.43)

# Label the monitor output
imon_x = units["MIM"].strip(1)
stack(imon_x, P_Y0 + 5.0, 1, 2)
label("Metal2", "IMON", imon_x, P_Y0 + 5.0, 0.4)

# Draw the tracks with their port labels
for name, y in TRACK.items():
    hwire("Metal2", X_LEFT, ends[name] + 0.2, y)
    label("Metal2", name, X_LEFT + 0.3, y, 0.4)

# Join the n-tap strips on the right, in one n-well
for y in STRIPS:
    tap("ntap1", -0.5, y, 43.0, y + 1)
rect("Metal1", 42.8, STRIPS[0] + 0.03, 43.6, STRIPS[2] + 0.97)
rect("NWell", -1.2, A_Y0 - 1.2, 44.3, STRIPS[2] + 1.7)
label("Metal1", "VDD", 10.0, STRIPS[2] + 0.5, 0.6)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

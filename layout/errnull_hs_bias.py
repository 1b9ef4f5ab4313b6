# errnull_hs_bias layout

import sys

from draw import Mos, finish, hwire, label, place, rect, stack, start, tap, thick_oxide, via, vwire

start("errnull_hs_bias")


def diode(device):
    """Tie the right strip of a one-finger device to its gate strap"""
    device.extend([1], device.y - 0.43)
    rect("Metal1", device.finger(0), device.y - 0.58, device.strip(1) + 0.08, device.y - 0.28)


def drop(x):
    """Take a strip down to the p-tap through Metal2"""
    via(1, x, N_Y0 + 1.0)
    vwire("Metal2", x, 0.5, N_Y0 + 1.0)
    via(1, x, 0.5)


def tap_track(name, x, y):
    """Run a Metal3 riser from (x, y) to its track"""
    vwire("Metal3", x, min(y, TRACK[name]), max(y, TRACK[name]))
    via(2, x, TRACK[name])
    ends[name] = max(ends.get(name, X_LEFT), x)


def rise(name, device):
    """Take the right strip of a one-finger device to its track"""
    y = device.y + min(2.0, (device.top - device.y) / 2)
    stack(device.strip(1), y, 1, 3)
    tap_track(name, device.strip(1), y)


# Bias tracks on Metal2 between the NMOS row and the n-well
TRACK = {"VBC": 13.5, "VBI": 14.5, "VBO": 15.5, "VBT2": 16.5, "VBT1": 17.5, "VBP": 18.5}
X_LEFT = -1.0
ends = {}

# NMOS row
N_Y0 = 2.0

# Place MN0 and MN1 side by side between dummies
reference = [Mos("nmosHV", 5, 4, 1, i * 5.88, N_Y0) for i in range(4)]  # 5u/4u, the core's tail unit
for i, unit in enumerate(reference):
    unit.gate()
    drop(unit.strip(0))
    if i in (0, 3):
        drop(unit.strip(1))
        vwire("Metal1", unit.finger(0), N_Y0 - 0.43, 0.5, 0.3)
mn0, mn1 = reference[1], reference[2]
mn0.extend([1], N_Y0 - 0.43)
hwire("Metal1", mn0.finger(0), mn1.finger(0), N_Y0 - 0.43, 0.3)
label("Metal1", "IBIAS", mn0.finger(0), N_Y0 - 0.43, 0.3)
rise("VBP", mn1)

# Place the diodes of VBT1, VBT2 and VBO
mnt = Mos("nmosHV", 5, 4, 1, 24.72, N_Y0)  # 5u/4u, the core's tail unit
mnc = Mos("nmosHV", 2, 8, 1, 30.6, N_Y0)  # 2u/8u, low VBT2 for the cascodes
mn4 = Mos("nmosHV", 10, 2, 1, 40.48, N_Y0)  # 10u/2u, the output sink's unit
for name, device in (("VBT1", mnt), ("VBT2", mnc), ("VBO", mn4)):
    device.gate()
    diode(device)
    drop(device.strip(0))
    rise(name, device)

# Interleave MN3a MNCa MNCb MN3b between dummies, all gates on VBI
L_X0, L_PITCH = 44.56, 21.88
LONG = ["dummy", "MN3a", "MNCa", "MNCb", "MN3b", "dummy"]
sinks = [Mos("nmosHV", 4, 20, 1, L_X0 + i * L_PITCH, N_Y0) for i in range(len(LONG))]  # 4u/20u, low gm
for name, unit in zip(LONG, sinks):
    unit.gate()
    drop(unit.strip(0))
    if name == "dummy":
        drop(unit.strip(1))
        vwire("Metal1", unit.finger(0), N_Y0 - 0.43, 0.5, 0.3)
    elif name.startswith("MN3"):
        diode(unit)
    else:
        rise("VBC", unit)
hwire("Metal1", sinks[1].finger(0), sinks[4].finger(0), N_Y0 - 0.43, 0.3)
rise("VBI", sinks[1])
n_right = sinks[-1].right
tap("ptap1", X_LEFT, 0.0, n_right + 0.5, 1.0)
label("Metal1", "VSS", 10.0, 0.5, 0.6)

# PMOS mirror row, the diode in the centre and the monitor copy beside it
P_X0, P_Y0 = 0.0, 21.0
STRIP_Y = P_Y0 + 10.8
ROW = ["dummy", "MP3", "MP5", "MIM", "MP1", "MP4", "MP2", "dummy", "dummy"]
DRAIN = {"MP2": "VBT1", "MP3": "VBT2", "MP4": "VBI", "MP5": "VBO"}
units = dict()
for i, name in enumerate(ROW):
    unit = Mos("pmosHV", 10, 2, 1, P_X0 + i * 3.88, P_Y0)  # 10u/2u, one size for every mirror unit
    unit.gate()
    unit.extend([0], STRIP_Y + 0.5)
    if name == "dummy":
        unit.extend([1], STRIP_Y + 0.5)
        diode(unit)
    elif name in DRAIN:
        stack(unit.strip(1), P_Y0 + 2.0, 1, 3)
        tap_track(DRAIN[name], unit.strip(1), P_Y0 + 2.0)
    units[name] = unit

# Tie MP1 as the diode and strap the mirror gates
diode(units["MP1"])
hwire("Metal1", units["MP3"].finger(0), units["MP2"].finger(0), P_Y0 - 0.43, 0.3)

# Drop VBP from the strap straight onto the MN1 riser
stack(mn1.strip(1), P_Y0 - 0.43, 1, 3)
tap_track("VBP", mn1.strip(1), P_Y0 - 0.43)

# Label the monitor output
imon_x = units["MIM"].strip(1)
stack(imon_x, P_Y0 + 5.0, 1, 2)
label("Metal2", "IMON", imon_x, P_Y0 + 5.0, 0.4)

# Clamp reference MCRa and MCRb beside the mirror, drawn like the core's clamp
C_X0 = P_X0 + 9 * 3.88 + 1.2
clamp = [Mos("pmosHV", 40, 1, 4, C_X0 + i * 7.2, P_Y0) for i in range(2)]  # 40u/1u ng=4, the core's MC
CS_Y = P_Y0 + 8.0
for unit in clamp:
    unit.gate()
    unit.extend([1, 3], P_Y0 - 0.43)
    unit.tie([0, 2, 4], CS_Y)
hwire("Metal1", clamp[0].finger(0), clamp[1].finger(3), P_Y0 - 0.43, 0.3)
hwire("Metal2", clamp[0].strip(0), clamp[1].strip(4), CS_Y)
stack(clamp[1].finger(1), P_Y0 - 0.43, 1, 3)
tap_track("VBC", clamp[1].finger(1), P_Y0 - 0.43)

# Draw the tracks with their port labels
for name, y in TRACK.items():
    hwire("Metal2", X_LEFT, ends[name] + 0.2, y)
    if name != "VBP":
        label("Metal2", name, X_LEFT + 0.3, y, 0.4)

# Join every PMOS under one n-tap strip, in one n-well
p_right = clamp[1].right
tap("ntap1", P_X0 - 0.5, STRIP_Y, p_right + 0.5, STRIP_Y + 1)
rect("NWell", P_X0 - 1.2, P_Y0 - 1.2, p_right + 1.2, STRIP_Y + 1.7)
label("Metal1", "VDD", 10.0, STRIP_Y + 0.5, 0.6)

# Meander eight rppd units from VDD down to CS, both ends level with the n-tap strip
R_X0, R_PITCH, R_L = n_right + 3.0, 3.0, 43.2
top_y = STRIP_Y + 0.5
R_Y0 = top_y - 0.28 - R_L
bottom_y = R_Y0 - 0.28
for k in range(8):
    place("rppd", R_X0 + k * R_PITCH, R_Y0, w="2u", l=f"{R_L}u", b=0)  # 2u x 43.2u, the low side's units
for k in range(0, 8, 2):
    hwire("Metal1", R_X0 + k * R_PITCH + 0.02, R_X0 + (k + 1) * R_PITCH + 1.98, bottom_y, 0.3)
for k in range(1, 7, 2):
    hwire("Metal1", R_X0 + k * R_PITCH + 0.02, R_X0 + (k + 1) * R_PITCH + 1.98, top_y, 0.3)

# Join the VDD end to the n-tap strip
hwire("Metal1", p_right, R_X0 + 1.0, top_y, 0.6)

# Run CS over the n-tap strip from the clamp sources to the far end
cs_line = STRIP_Y + 2.5
x_cs = clamp[1].strip(4)
x_end = R_X0 + 7 * R_PITCH + 1.0
vwire("Metal2", x_cs, CS_Y, cs_line)
hwire("Metal2", x_cs, x_end, cs_line)
vwire("Metal2", x_end, top_y, cs_line)
via(1, x_end, top_y)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

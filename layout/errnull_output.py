# errnull_output layout

import sys

from draw import Mos, cmim_quad, finish, hwire, label, place, rect, stack, start, tap, thick_oxide, top_via, via, vwire

start("errnull_output")

# Place M11, MS and M13 in one row over the p-tap strip
M11 = Mos("nmosHV", 380, 0.5, 38, 0.0, 0.0)
MS = Mos("nmosHV", 6, 0.5, 1, 35.2, 0.0)
M13 = Mos("nmosHV", 4, 1, 1, 38.0, 0.0)
for device in (M11, MS, M13):
    device.gate()
tap("ptap1", -1.0, -2.0, 40.5, -1.0)
label("Metal1", "VSS", 20.0, -1.5, 0.6)

# Join the D gates of M11 and MS, and run D up the left edge
X_D = -11.0
hwire("Metal1", X_D, MS.finger(0), -0.43, 0.3)
stack(X_D, -0.43, 1, 3)

# Tie the M11 sources to the p-tap through a wide Metal2 strip
rect("Metal2", 0.0, -1.9, M11.right - 0.3, 7.5)
for x in range(0, 33):
    via(1, x + 0.5, -1.5)
M11.tie(range(0, 39, 2), 2.0)
M11.tie(range(0, 39, 2), 5.0)
MS.extend([1], -1.5)

# Bring the M11 drains up to a Metal1 bar above the device
M11.extend(range(1, 38, 2), 10.95)
rect("Metal1", M11.strip(1) - 0.08, 10.35, M11.strip(37) + 0.08, 10.95)

# Route F from the detector drain to the boost gate and the pull-up
F_Y = 3.0
MS.tie([0], F_Y)
via(1, M13.finger(0), -0.43)
vwire("Metal2", M13.finger(0), -0.43, F_Y)
X_F = 42.15
hwire("Metal2", MS.strip(0), X_F, F_Y)
stack(X_F, F_Y, 2, 3)

# Place M12a, M12b and MPF in one n-well
P_Y0 = 14.0
M12A = Mos("pmosHV", 90, 2, 9, -5.4, P_Y0)
M12B = Mos("pmosHV", 90, 2, 9, 17.52, P_Y0)
MPF = Mos("pmosHV", 1, 2, 1, 42.0, P_Y0)
for device in (M12A, M12B, MPF):
    device.gate()
hwire("Metal1", M12A.finger(0), MPF.finger(0), P_Y0 - 0.43, 0.3)
label("Metal1", "VBO", M12B.x - 0.6, P_Y0 - 0.43, 0.3)
STRIP_Y = 24.8
tap("ntap1", -5.4, STRIP_Y, 45.0, STRIP_Y + 1)
rect("NWell", -6.1, P_Y0 - 0.7, 45.7, STRIP_Y + 1.7)
label("Metal1", "VDD", 10.0, STRIP_Y + 0.5, 0.6)
for device in (M12A, M12B):
    device.extend(range(0, 10, 2), STRIP_Y + 0.5)
MPF.extend([1], STRIP_Y + 0.5)
stack(X_F, P_Y0 + 0.5, 1, 3)
vwire("Metal3", X_F, F_Y, P_Y0 + 0.5)

# Take the boost drain to VDD on Metal3
X_VDD = M13.strip(1)
stack(X_VDD, 2.0, 1, 3)
vwire("Metal3", X_VDD, 2.0, STRIP_Y + 0.5)
stack(X_VDD, STRIP_Y + 0.5, 1, 3)

# Join the OUT drains and the boost source on a Metal2 band
OUT_Y1, OUT_Y2 = 10.35, 19.0
rect("Metal2", M12A.x, OUT_Y1, 41.0, OUT_Y2)
for k in range(1, 38, 2):
    via(1, M11.strip(k), 10.65)
for device in (M12A, M12B):
    device.tie(range(1, 10, 2), 16.0)
    device.tie(range(1, 10, 2), 18.0)
M13.extend([0], 10.95)
via(1, M13.strip(0), 10.65)
label("Metal2", "OUT", 16.0, 12.0, 0.6)

# Lift OUT to TopMetal1 beside the driver, away from D and B
X_TOP, Y_EXIT = 47.5, 17.5
stack(40.5, Y_EXIT, 2, 4)
hwire("Metal4", 40.5, X_TOP, Y_EXIT, 0.6)
stack(X_TOP, Y_EXIT, 4, 5)
top_via(X_TOP, Y_EXIT)

# Place the Miller capacitors with their top plates on OUT
CC1_X, CC1_Y, CC1_PITCH = 51.5, -3.0, 63.8  # top plates 2.06 um apart, TM1.b asks 1.64
CC2_X, CC2_Y = 5.0, 32.0
place("cmim", CC2_X, CC2_Y, w="30u", l="30u")
cmim_quad(CC1_X, CC1_Y, CC1_PITCH, 62)  # four 62 um units, as the schematic

# Take OUT to the Cc1 and Cc2 top plates
vwire("TopMetal1", X_TOP, Y_EXIT - 1.5, 48.0, 3.0)
hwire("TopMetal1", X_TOP, CC1_X + 2.0, Y_EXIT, 3.0)
hwire("TopMetal1", CC2_X + 28.0, X_TOP, 46.5, 3.0)

# Take D to the bottom plate of Cc2
vwire("Metal3", X_D, -0.43, 46.5)
stack(X_D, 46.5, 3, 5)
hwire("Metal5", X_D, CC2_X + 1.0, 46.5, 1.0)
label("Metal3", "D", X_D, 20.0, 0.4)

# Place Rc1 below Cc1, with B along the bottom edge
RC_X, RC_Y = 46.0, -14.0
place("rppd", RC_X, RC_Y, w="2u", l="7.5u", b=0)
n1_y, b_y = RC_Y + 7.78, RC_Y - 0.28
stack(RC_X + 1.0, n1_y, 1, 5)
rect("Metal5", RC_X + 0.6, n1_y - 0.3, CC1_X + 1.0, CC1_Y - 0.2)
via(1, RC_X + 1.0, b_y)
hwire("Metal2", X_D - 0.5, RC_X + 1.0, b_y)
label("Metal2", "B", X_D, b_y, 0.4)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

# errnull_hs_output layout

import sys

from draw import Mos, cmim_quad, finish, hwire, label, place, rect, stack, start, tap, thick_oxide, top_via, via, vwire

start("errnull_hs_output")


# Driver row

# Place M11, MS and M13 over the n-tap strip
M11 = Mos("pmosHV", 640, 0.5, 64, 0.0, 0.0)  # 64 fingers of 10 um, as the schematic
MS = Mos("pmosHV", 12, 0.5, 2, 58.1, 0.0)  # two fingers, both sources outside
M13 = Mos("pmosHV", 8, 1, 1, 61.8, 0.0)  # one finger of 8 um, as the schematic
for device in (M11, MS, M13):
    device.gate()

# Tie the well to VDD
TAP_RIGHT = 65.0
tap("ntap1", -1.0, -2.0, TAP_RIGHT, -1.0)
rect("NWell", -1.7, -2.7, TAP_RIGHT + 0.7, M11.top + 0.62)  # NW.e1 asks 0.62 um round the n-tap
label("Metal1", "VDD", 20.0, -1.5, 0.6)

# Join the D gates of M11 and MS, and run D up the left edge
X_D = -8.0
hwire("Metal1", X_D, MS.finger(0), -0.43, 0.3)
stack(X_D, -0.43, 1, 3)

# Source strip

# Tie the M11 and MS sources to the n-tap through Metal2
rect("Metal2", 0.0, -1.9, MS.right - 0.2, 7.5)
for k in range(60):
    via(1, k + 0.5, -1.5)
for y in (2.0, 5.0):
    M11.tie(range(0, 65, 2), y)
    MS.tie([0, 2], y)

# Bring the M11 drains up to a Metal1 bar above the device
M11.extend(range(1, 64, 2), 10.95)
rect("Metal1", M11.strip(1) - 0.08, 10.35, M11.strip(63) + 0.08, 10.95)

# F node

# Take F up out of MS and over to the boost gate.
# The D wire runs under the MS strips, so F leaves upward and the sources reach VDD on Metal2.
F_Y, X_F = 8.5, 64.6
MS.extend([1], F_Y)
via(1, MS.strip(1), F_Y)
hwire("Metal2", MS.strip(1), X_F, F_Y)
stack(X_F, F_Y, 2, 3)
hwire("Metal1", M13.finger(0), X_F, -0.43, 0.3)
stack(X_F, -0.43, 1, 3)

# Sink row

# Place M12a, M12b and MNF under the p-tap strip
P_Y0 = 14.5
M12A = Mos("nmosHV", 80, 2, 8, 0.0, P_Y0)  # 8 fingers of 10 um, the driver's height
M12B = Mos("nmosHV", 80, 2, 8, 20.6, P_Y0)  # same as M12a
MNF = Mos("nmosHV", 1, 2, 1, X_F - 0.15, P_Y0)  # 1 uA pull-down, drain over the F riser
for device in (M12A, M12B, MNF):
    device.gate()
hwire("Metal1", M12A.finger(0), MNF.finger(0), P_Y0 - 0.43, 0.3)
label("Metal1", "VBO", M12B.x - 0.6, P_Y0 - 0.43, 0.3)

# Tie the sources to the p-tap strip
STRIP_Y = 25.3
tap("ptap1", -1.0, STRIP_Y, 68.0, STRIP_Y + 1)
label("Metal1", "VSS", 10.0, STRIP_Y + 0.5, 0.6)
for device in (M12A, M12B):
    device.extend(range(0, 9, 2), STRIP_Y + 0.5)
MNF.extend([1], STRIP_Y + 0.5)

# Join the MNF drain to F
stack(X_F, P_Y0 + 0.5, 1, 3)
vwire("Metal3", X_F, -0.43, P_Y0 + 0.5)

# Take the boost drain to VSS on Metal3
X_VSS = M13.strip(1)
stack(X_VSS, 2.0, 1, 3)
vwire("Metal3", X_VSS, 2.0, STRIP_Y + 0.5)
stack(X_VSS, STRIP_Y + 0.5, 1, 3)

# OUT band

# Join the OUT drains and the boost source on Metal2
OUT_Y1, OUT_Y2 = 10.35, 19.5
rect("Metal2", M12A.x, OUT_Y1, 63.9, OUT_Y2)
for k in range(1, 64, 2):
    via(1, M11.strip(k), 10.65)
for device in (M12A, M12B):
    device.tie(range(1, 8, 2), 16.5)
    device.tie(range(1, 8, 2), 18.5)
M13.extend([0], 10.95)
via(1, M13.strip(0), 10.65)
label("Metal2", "OUT", 30.0, 12.0, 0.6)

# Miller capacitors

# Place Cc2 and the four Cc1 units with their bottom plates on OUT
CC1_X, CC1_Y, CC1_PITCH = 72.0, -3.0, 63.8  # top plates 2.06 um apart, TM1.b asks 1.64
CC2_X, CC2_Y = CC1_X - 46.2, 30.0  # bottom plate abuts the lower Cc1 column
place("cmim", CC2_X, CC2_Y, w="45u", l="45u")  # 45 um square, as the schematic
cmim_quad(CC1_X, CC1_Y, CC1_PITCH, 62)  # four 62 um units, as the schematic

# Join Cc2's bottom plate to the lower Cc1 column on Metal5
rect("Metal5", CC1_X - 1.0, CC2_Y, CC1_X, CC2_Y + 45.0)

# Lift OUT from the band to the bottom plates
for x in (61.0, 62.0):
    for y in (16.0, 17.0, 18.0):
        stack(x, y, 2, 5)
rect("Metal5", 60.6, 15.5, CC1_X, 18.5)

# Take D to the top plate of Cc2 from the left, clear of the OUT sheet
D_Y = CC2_Y + 22.5
vwire("Metal3", X_D, -0.43, D_Y)
stack(X_D, D_Y, 3, 5)
top_via(X_D, D_Y)
hwire("TopMetal1", X_D - 1.5, CC2_X + 4.0, D_Y, 3.0)
label("Metal3", "D", X_D, 20.0, 0.4)

# Zero resistor

# Place Rc1 below the transistors
RC_X, RC_Y = 66.0, -14.0
place("rppd", RC_X, RC_Y, w="2u", l="7.5u", b=0)  # 2 um by 7.5 um, as the schematic
n1_y, b_y = RC_Y + 7.78, RC_Y - 0.28

# Lift N1 to the Cc1 top plates
stack(RC_X + 1.0, n1_y, 1, 5)
top_via(RC_X + 1.0, n1_y)
vwire("TopMetal1", RC_X + 1.0, n1_y - 1.5, CC1_Y + 4.0, 3.0)
hwire("TopMetal1", RC_X - 0.5, CC1_X + 4.0, CC1_Y + 2.5, 3.0)

# Run B along the bottom edge
via(1, RC_X + 1.0, b_y)
hwire("Metal2", X_D - 0.5, RC_X + 1.0, b_y)
label("Metal2", "B", X_D, b_y, 0.4)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

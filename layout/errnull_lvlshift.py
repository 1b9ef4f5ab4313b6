# errnull_lvlshift layout

import sys

from draw import Mos, finish, hwire, label, rect, square, start, tap, thick_oxide, via, vwire

start("errnull_lvlshift")

# Set the rows: p-tap, NMOS, gate channel, PMOS, n-tap, then the long pull-up halves
NMOS_Y, GATE_Y, PMOS_Y = 2.0, 5.2, 7.0
NTAP_Y, M1_Y, M2_Y = 10.0, 12.5, 14.0
RIGHT, VSS_X = 12.0, 11.5
tap("ptap1", -0.5, 0, RIGHT, 1)
tap("ntap1", -0.5, NTAP_Y, RIGHT, NTAP_Y + 1)

# Place the input pull-down M3 with its gate strap under it
m3 = Mos("nmosHV", 2, 0.45, 1, 0, NMOS_Y)
in_y = m3.gate()
m3.extend([0], 0.5)
vwire("Metal1", m3.strip(1), m3.top, GATE_Y + 0.15, 0.16)

# Stack each inverter's NMOS under its PMOS, one poly gate, drains on the right strip
stages = [(0.5, 1), (1, 2), (1, 2)]
columns = []
for k, (wn, wp) in enumerate(stages):
    x = 2.0 * (k + 1)
    lower = Mos("nmosHV", wn, 0.45, 1, x, NMOS_Y)
    upper = Mos("pmosHV", wp, 0.4, 1, x + 0.05, PMOS_Y)
    lower.extend([0], 0.5)
    upper.extend([0], NTAP_Y + 0.5)
    rect("GatPoly", x + 0.34, lower.top, x + 0.79, PMOS_Y - 0.18)
    square("Cont", lower.finger(0), GATE_Y, 0.16)
    square("Metal1", lower.finger(0), GATE_Y, 0.3)
    vwire("Metal1", lower.strip(1), NMOS_Y, upper.top, 0.16)
    columns.append(lower)

# Feed each stage from the drain strip on its left
drains = [m3.strip(1)] + [column.strip(1) for column in columns]
for k, column in enumerate(columns):
    hwire("Metal1", drains[k] - 0.08, column.finger(0), GATE_Y, 0.3)

# Place the pull-up halves M1 (source on VDD) and M2 (drain on X), gates on VSS
m1 = Mos("pmosHV", 0.3, 10, 1, 0, M1_Y)
m2 = Mos("pmosHV", 0.3, 10, 1, 0, M2_Y)
m1.extend([0], NTAP_Y + 0.5)
for half in (m1, m2):
    strap_y = half.gate()
    hwire("Metal1", half.finger(0), VSS_X + 0.2, strap_y, 0.3)
    via(1, VSS_X, strap_y)
vwire("Metal2", VSS_X, 0.5, m2.y - 0.43)
via(1, VSS_X, 0.5)

# Join MIDDLE between the halves and take X down the left edge
hwire("Metal1", m2.strip(0), m3.strip(1), GATE_Y, 0.3)
middle = m1.strip(1)
via(1, middle, m1.y + 0.15)
via(1, middle, m2.y + 0.15)
vwire("Metal2", middle, m1.y + 0.15, m2.y + 0.15)
via(1, m2.strip(0), m2.y + 0.15)
via(1, m2.strip(0), GATE_Y)
vwire("Metal2", m2.strip(0), GATE_Y, m2.y + 0.15)

# Draw one n-well round the PMOS rows and the n-tap
rect("NWell", -1.2, PMOS_Y - 0.8, RIGHT + 0.7, M2_Y + 0.3 + 0.62)

# Label the ports
label("Metal1", "VSS", 5.0, 0.5, 0.6)
label("Metal1", "VDD", 5.0, NTAP_Y + 0.5, 0.6)
label("Metal1", "IN", m3.finger(0), in_y, 0.3)
label("Metal1", "EN_B", columns[1].strip(1), PMOS_Y - 0.5, 0.16)
label("Metal1", "EN", columns[2].strip(1), PMOS_Y - 0.5, 0.16)

thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

# errnull_pulldown layout

import sys

from draw import finish, hwire, label, place, start, tap, via, vwire

PITCH, WIDTH, LENGTH = 2.0, 0.5, 78.5
HEAD_TOP, HEAD_BOTTOM = LENGTH + 0.28, -0.28
UNITS = 5
TIE_GAP = 1.5

start("errnull_pulldown")


def unit_x(index):
    return index * PITCH


# Place five units in a row, a dummy at each end
for index in range(-1, UNITS + 1):
    place("rppd", unit_x(index) - WIDTH / 2, 0, w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)

# Join the units in series, alternating ends
for index in range(UNITS - 1):
    y = HEAD_BOTTOM if index % 2 == 0 else HEAD_TOP
    hwire("Metal1", unit_x(index) - 0.23, unit_x(index + 1) + 0.23, y, 0.3)

# Tie the substrate on both sides, and the dummies at both ends
left, right = unit_x(-1) - WIDTH / 2 - TIE_GAP, unit_x(UNITS) + WIDTH / 2 + TIE_GAP
tap("ptap1", left - 1.0, -2.0, left, LENGTH + 2.0)
tap("ptap1", right, -2.0, right + 1.0, LENGTH + 2.0)
for y in (HEAD_BOTTOM, HEAD_TOP):
    hwire("Metal1", left - 0.8, unit_x(-1) + 0.23, y, 0.3)
    hwire("Metal1", unit_x(UNITS) - 0.23, right + 0.8, y, 0.3)

# Take the last unit's free end to VSS through the right dummy's tie
hwire("Metal1", unit_x(UNITS - 1) - 0.23, unit_x(UNITS) + 0.23, HEAD_BOTTOM, 0.3)
label("Metal1", "VSS", right + 0.5, LENGTH / 2, 0.4)

# Bring PIN up from the first unit to Metal2
pin_y = HEAD_TOP + 1.5
vwire("Metal1", unit_x(0), HEAD_TOP, pin_y + 0.25)
via(1, unit_x(0), pin_y)
hwire("Metal2", unit_x(0) - 0.5, unit_x(0) + 0.5, pin_y)
label("Metal2", "PIN", unit_x(0), pin_y, 0.4)

finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

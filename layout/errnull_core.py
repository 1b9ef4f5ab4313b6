# errnull_core layout

import sys

from draw import (Mos, bridge, finish, hwire, label, place, rect, square, stack, start, tap, tap_grid,
                  thick_oxide, via, vwire)

# Common centroid in common centroid: two cross-coupled quads, themselves cross-coupled
QUAD = [[1, 2], [2, 1]]
PATTERN = [[QUAD[r % 2][c % 2] if (r // 2 + c // 2) % 2 == 0 else 3 - QUAD[r % 2][c % 2]
            for c in range(4)] for r in range(4)]

start("errnull_core")


# Trunks on Metal3, A and INN left, B and INP right, mirrored
X_A, X_IN, X_S1, X_G, X_BIAS, X_FILTER = 46.0, 47.5, 49.0, 50.5, 52.0, 55.0

# Input pair, 6 x 6 with a dummy ring, tap columns between units
PAIR_PITCH_X, PAIR_PITCH_Y, PAIR_Y0 = 14.18, 11.8, 115.7
pair_taps = [(j - 3) * PAIR_PITCH_X for j in range(7)]
pair_rows = [PAIR_Y0 + r * PAIR_PITCH_Y for r in range(6)]
for r, y in enumerate(pair_rows):
    inn_y, inp_y = y - 0.43, y - 1.4
    a_y, s_y, b_y = y + 1.5, y + 4.985, y + 8.47
    if r >= 1:
        hwire("Metal2", -X_IN, (1.5 * PAIR_PITCH_X) + 5.79, inn_y)
        hwire("Metal2", -(1.5 * PAIR_PITCH_X) - 5.79, X_IN, inp_y)
        via(2, -X_IN, inn_y)
        via(2, X_IN, inp_y)
    if 1 <= r <= 4:
        hwire("Metal2", -X_A, (1.5 * PAIR_PITCH_X) + 5.79, a_y)
        hwire("Metal2", -(1.5 * PAIR_PITCH_X) - 5.79, X_A, b_y)
        hwire("Metal2", -X_S1, X_S1, s_y)
        for x, y_ in ((-X_A, a_y), (X_A, b_y), (-X_S1, s_y), (X_S1, s_y)):
            via(2, x, y_)
    for c in range(6):
        unit = Mos("pmosHV", 54, 1.5, 6, (c - 2.5) * PAIR_PITCH_X - 5.79, y)
        gate_y = unit.gate()
        if 1 <= r <= 4 and 1 <= c <= 4:
            side = PATTERN[r - 1][c - 1]
            unit.tie([0, 2, 4, 6], s_y)
            unit.tie([1, 3, 5], a_y if side == 1 else b_y)
            # Take the gate to its track, INN on the strap, INP below it
            x = unit.finger(2)
            if side == 1:
                via(1, x, inn_y)
            else:
                vwire("Metal1", x, gate_y, inp_y, 0.3)
                via(1, x, inp_y)
        else:
            # Tie a dummy's gate, drain and source to the tap column on its left
            rect("Metal1", pair_taps[c], gate_y - 0.15, unit.finger(0), gate_y + 0.15)
            unit.extend(range(7), unit.top + 0.58)
            rect("Metal1", pair_taps[c], unit.top + 0.28, unit.strip(6) + 0.08, unit.top + 0.58)
pair_bottom, pair_top = PAIR_Y0 - 1.9, pair_rows[-1] + 9.9
tap_grid("ntap1", pair_taps, pair_bottom, pair_top)

# Tail and its cascodes over the pair, sources up to the top n-tap strip
TAIL_Y0 = 187.5
tail_vbt1, tail_vbt2 = TAIL_Y0 - 0.43, TAIL_Y0 - 1.4
tail_t1, tail_s1 = TAIL_Y0 + 3, TAIL_Y0 + 7
top_strip = TAIL_Y0 + 10.8
tail = [Mos("pmosHV", 10, 2, 1, -14.92 + i * 3.88, TAIL_Y0) for i in range(8)]
hwire("Metal2", tail[0].strip(1), tail[-1].strip(1), tail_t1)
hwire("Metal2", -X_S1, X_S1, tail_s1)
hwire("Metal2", -X_BIAS, tail[-1].finger(0) + 0.3, tail_vbt1)
hwire("Metal2", tail[2].finger(0) - 0.3, tail[5].finger(0) + 0.3, tail_vbt2)
for x in (-X_S1, X_S1):
    via(2, x, tail_s1)
via(2, -X_BIAS, tail_vbt1)
for i, unit in enumerate(tail):
    gate_y = unit.gate()
    if i in (0, 1, 6, 7):
        unit.extend([0], top_strip + 0.5)
        unit.tie([1], tail_t1)
        via(1, unit.finger(0), tail_vbt1)
    else:
        unit.tie([0], tail_t1)
        unit.tie([1], tail_s1)
        vwire("Metal1", unit.finger(0), gate_y, tail_vbt2, 0.3)
        via(1, unit.finger(0), tail_vbt2)

# Top n-tap strip, joined to the pair's outer tap columns
tap("ntap1", pair_taps[0] - 0.5, top_strip, pair_taps[-1] + 0.5, top_strip + 1)
for x in (pair_taps[0], pair_taps[-1]):
    tap("ntap1", x - 0.5, pair_top + 1.3, x + 0.5, top_strip - 0.3)
    bridge("ntap1", x - 0.5, pair_top + 0.5, x + 0.5, pair_top + 1.8)
    bridge("ntap1", x - 0.5, top_strip - 0.8, x + 0.5, top_strip + 0.5)
rect("NWell", pair_taps[0] - 1.12, pair_bottom - 0.62, pair_taps[-1] + 1.12, top_strip + 1.7)

# Mirror loads, 6 x 6 with a dummy ring, p-tap columns between units
LOAD_PITCH_X, LOAD_PITCH_Y, LOAD_Y0 = 14.68, 12.0, 40.5
load_taps = [(j - 3) * LOAD_PITCH_X for j in range(7)]
load_rows = [LOAD_Y0 + r * LOAD_PITCH_Y for r in range(6)]
for r, y in enumerate(load_rows):
    g_y, a_y, b_y = y - 0.43, y + 2.5, y + 8.64
    if r >= 1:
        hwire("Metal2", -X_G, X_G, g_y)
        via(2, -X_G, g_y)
        via(2, X_G, g_y)
    if 1 <= r <= 4:
        hwire("Metal2", -X_A, (1.5 * LOAD_PITCH_X) + 6.34, a_y)
        hwire("Metal2", -(1.5 * LOAD_PITCH_X) - 6.34, X_A, b_y)
        via(2, -X_A, a_y)
        via(2, X_A, b_y)
    for c in range(6):
        unit = Mos("nmosHV", 10, 12, 1, (c - 2.5) * LOAD_PITCH_X - 6.34, y)
        gate_y = unit.gate()
        rect("Metal1", load_taps[c], y, unit.strip(0) + 0.08, unit.top)
        if 1 <= r <= 4 and 1 <= c <= 4:
            side = PATTERN[r - 1][c - 1]
            unit.tie([1], a_y if side == 1 else b_y)
            via(1, unit.finger(0), g_y)
        else:
            # Tie a dummy's gate to the tap on its left and its drain to the one on its right
            rect("Metal1", load_taps[c], gate_y - 0.15, unit.finger(0), gate_y + 0.15)
            rect("Metal1", unit.strip(1) - 0.08, y, load_taps[c + 1], unit.top)
load_bottom, load_top = LOAD_Y0 - 2.0, load_rows[-1] + 10.8
tap_grid("ptap1", load_taps, load_bottom, load_top)
label("Metal1", "VSS", 0, load_bottom + 0.5, 0.6)

# Clamp and second-stage NMOS under the loads, sources up to the p-tap strip
N_Y0 = 32.5
clamp = Mos("nmosHV", 5, 1, 1, -20.0, N_Y0)
m7 = Mos("nmosHV", 10.4, 0.5, 2, -4.16, N_Y0)
m8 = Mos("nmosHV", 10.4, 0.5, 2, 2.10, N_Y0)
clamp_gate = clamp.gate()
label("Metal1", "VBC", clamp.finger(0), clamp_gate, 0.3)
for device in (m7, m8):
    device.gate()
    device.extend([0, 2], load_bottom + 0.5)
rect("Metal1", m7.finger(0) - 0.15, m7.y - 0.58, m8.finger(1) + 0.15, m7.y - 0.28)
vwire("Metal1", m8.strip(1), m8.y - 0.3, m8.y + 0.1, 0.16)

# Second-stage PMOS and clamp currents in their own n-well, n-tap strip between the rows
P1_Y0, P2_Y0, STRIP_Y = 9.2, 2.0, 7.0
m5 = Mos("pmosHV", 20, 2, 2, -5.66, P1_Y0)
m6 = Mos("pmosHV", 20, 2, 2, 0.6, P1_Y0)
m10 = Mos("pmosHV", 10, 2, 1, 12.0, P1_Y0)
mig = Mos("pmosHV", 4, 20, 1, -21.28, P2_Y0)
mib = Mos("pmosHV", 4, 20, 1, 0.6, P2_Y0)
for device in (m5, m6, m10, mig, mib):
    device.gate()
m10.extend([0], STRIP_Y + 0.5)
mig.extend([0], STRIP_Y + 0.5)
mib.extend([0], STRIP_Y + 0.5)
tap("ntap1", -21.28, STRIP_Y, 21.28, STRIP_Y + 1)
rect("NWell", -21.95, P2_Y0 - 0.7, 21.95, m5.top + 0.7)
rect("Metal1", mig.finger(0) - 0.15, P2_Y0 - 0.58, mib.finger(0) + 0.15, P2_Y0 - 0.28)
label("Metal1", "VBI", 0, P2_Y0 - 0.43, 0.3)

# Join S2 over the second pair and its tail
s2_y = P1_Y0 + 8
hwire("Metal2", m5.strip(0), m10.strip(1), s2_y)
m5.tie([0, 2], s2_y)
m6.tie([0, 2], s2_y)
m10.tie([1], s2_y)

# Run D and E straight up from the second pair to M7 and M8
for upper, lower in ((m7, m5), (m8, m6)):
    x = lower.strip(1)
    stack(x, lower.y + 3, 1, 3)
    stack(x, upper.y + 2.6, 1, 3)
    vwire("Metal3", x, lower.y + 3, upper.y + 2.6)
label("Metal3", "D", m5.strip(1), 24.0, 0.4)

# Channel on Metal4 between the NMOS and PMOS rows
G_Y, AB_Y, VBT1_Y, AF_Y = 30.0, 28.6, 27.2, 25.8
hwire("Metal4", -X_G, X_G, G_Y)
hwire("Metal4", -X_FILTER, clamp.strip(0), AB_Y)
hwire("Metal4", m6.finger(1), X_A, AB_Y)
hwire("Metal4", -X_FILTER - 2, 0, AF_Y)
hwire("Metal4", -X_BIAS, m10.finger(0), VBT1_Y)
for x, y_from, y_to in (
        (m5.finger(0), m5.y - 0.43, AF_Y), (m6.finger(1), m6.y - 0.43, AB_Y),
        (m10.finger(0), m10.y - 0.43, VBT1_Y), (mig.strip(1), mig.y + 2, G_Y), (mib.strip(1), mib.y + 2, AB_Y),
        (clamp.strip(0), clamp.y + 2.5, AB_Y), (clamp.strip(1), clamp.y + 2.5, G_Y)):
    stack(x, y_from, 1, 3)
    vwire("Metal3", x, y_from, y_to)
    via(3, x, y_to)

# Filter from A into M5: two rppd strips outside the left trunks
FILTER_Y0 = 31.0
for x in (-X_FILTER, -X_FILTER - 2):
    place("rppd", x - 0.25, FILTER_Y0, w="0.5u", l="100u", b=0)
hwire("Metal1", -X_FILTER - 2.2, -X_FILTER + 0.2, FILTER_Y0 + 100.28, 0.3)
for x, y in ((-X_FILTER, AB_Y), (-X_FILTER - 2, AF_Y)):
    vwire("Metal1", x, FILTER_Y0 - 0.28, y, 0.4)
    stack(x, y, 1, 4)

# Filter capacitor left of the filter strips, plates to AF and VSS. A MIM plate shifts the
# thresholds under it, which no model carries, so it stays off every matched array.
CAP_X0, CAP_Y0, CAP_SIZE = -96.0, 31.0, 36.0
cap_x = CAP_X0 + CAP_SIZE / 2
place("cmim", CAP_X0, CAP_Y0, w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")
hwire("Metal5", load_taps[0], CAP_X0 + CAP_SIZE - 1.0, 60.0, 1.0)
stack(load_taps[0], 60.0, 1, 5)
hwire("Metal4", cap_x, -X_FILTER - 2, AF_Y)
vwire("TopMetal1", cap_x, AF_Y - 1.3, CAP_Y0 + 3.0, 2.0)
square("TopVia1", cap_x, AF_Y - 1.3, 0.42)
square("Metal5", cap_x, AF_Y - 1.3, 0.7)
vwire("Metal5", cap_x, AF_Y - 1.3, AF_Y, 0.7)
via(4, cap_x, AF_Y)

# Trunks from the arrays to the channel and the tail
trunks = (
    (-X_A, AB_Y, pair_rows[4] + 8.47), (X_A, AB_Y, pair_rows[4] + 8.47),
    (-X_IN, pair_rows[1] - 0.43, pair_rows[5] - 0.43), (X_IN, pair_rows[1] - 1.4, pair_rows[5] - 1.4),
    (-X_S1, pair_rows[1] + 4.985, tail_s1), (X_S1, pair_rows[1] + 4.985, tail_s1),
    (-X_G, G_Y, load_rows[5] - 0.43), (X_G, G_Y, load_rows[5] - 0.43),
    (-X_BIAS, VBT1_Y, tail_vbt1), (X_BIAS, STRIP_Y + 0.5, top_strip + 0.5))
for x, y1, y2 in trunks:
    vwire("Metal3", x, y1, y2)
for x, y in ((-X_A, AB_Y), (X_A, AB_Y), (-X_G, G_Y), (X_G, G_Y), (-X_BIAS, VBT1_Y)):
    via(3, x, y)

# Bring VDD from the top strip down to the lower n-well
for y in (STRIP_Y + 0.5, top_strip + 0.5):
    hwire("Metal1", 20.0, X_BIAS + 0.3, y, 0.6)
    stack(X_BIAS, y, 1, 3)
label("Metal3", "VDD", X_BIAS, 100.0, 0.4)
label("Metal3", "INN", -X_IN, pair_rows[3], 0.4)
label("Metal3", "INP", X_IN, pair_rows[3], 0.4)
label("Metal3", "B", X_A, 60.0, 0.4)
label("Metal3", "VBT1", -X_BIAS, 100.0, 0.4)
label("Metal2", "VBT2", 0, tail_vbt2, 0.4)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

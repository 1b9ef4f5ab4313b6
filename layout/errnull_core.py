# errnull_core layout

import sys

from draw import (Mos, bridge, finish, hwire, label, place, rect, stack, start, tap, tap_grid,
                  thick_oxide, top_via, via, vwire)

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
    # Gate tracks under the straps, INN nearer in rows 1 and 3, INP in rows 2 and 4
    near_y, far_y = y - 1.0, y - 1.8
    inn_y, inp_y = (near_y, far_y) if r % 2 else (far_y, near_y)
    a_y, s_y, b_y = y + 1.5, y + 4.985, y + 8.47
    if 1 <= r <= 4:
        hwire("Metal2", -X_A, (1.5 * PAIR_PITCH_X) + 5.79, a_y)
        hwire("Metal2", -(1.5 * PAIR_PITCH_X) - 5.79, X_A, b_y)
        hwire("Metal2", -X_S1, X_S1, s_y)
        for x, y_ in ((-X_A, a_y), (X_A, b_y), (-X_S1, s_y), (X_S1, s_y)):
            via(2, x, y_)
    reach = {1: [], 2: []}
    for c in range(6):
        unit = Mos("pmosHV", 54, 1.5, 6, (c - 2.5) * PAIR_PITCH_X - 5.79, y)
        gate_y = unit.gate()
        if 1 <= r <= 4 and 1 <= c <= 4:
            side = PATTERN[r - 1][c - 1]
            unit.tie([0, 2, 4, 6], s_y)
            unit.tie([1, 3, 5], a_y if side == 1 else b_y)
            x, track_y = unit.strip(3), inn_y if side == 1 else inp_y
            vwire("Metal1", x, gate_y, track_y, 0.3)
            via(1, x, track_y)
            reach[side].append(x)
        else:
            # Tie a dummy's gate, drain and source to the tap column on its left
            rect("Metal1", pair_taps[c], gate_y - 0.15, unit.finger(0), gate_y + 0.15)
            unit.extend(range(7), unit.top + 0.58)
            rect("Metal1", pair_taps[c], unit.top + 0.28, unit.strip(6) + 0.08, unit.top + 0.58)
    if 1 <= r <= 4:
        hwire("Metal2", -X_IN, max(reach[1]), inn_y, 0.3)
        hwire("Metal2", min(reach[2]), X_IN, inp_y, 0.3)
        via(2, -X_IN, inn_y)
        via(2, X_IN, inp_y)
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

# Clamp and second-stage mirror under the loads, sources up to the p-tap strip
N_Y0 = 32.5
clamp = Mos("nmosHV", 5, 1, 1, -20.0, N_Y0)
clamp_gate = clamp.gate()
label("Metal1", "VBC", clamp.finger(0), clamp_gate, 0.3)

# M7 and M8 interdigitated in one device: drain strips D E D, sources between them
mirror = Mos("nmosHV", 20.8, 0.5, 4, -1.91, N_Y0)
mirror.gate()
mirror.extend([1, 3], load_bottom + 0.5)
vwire("Metal1", mirror.strip(2), N_Y0 - 0.3, N_Y0 + 0.1, 0.16)
X_D, X_E = -4.5, 4.5
mirror_d, mirror_e = N_Y0 + 1.0, N_Y0 + 2.5
mirror.tie([0, 4], mirror_d)
mirror.tie([2], mirror_e)
hwire("Metal2", X_D, mirror.strip(4), mirror_d)
hwire("Metal2", mirror.strip(2), X_E, mirror_e)

# Second pair M5 M6 M6 M5 and its tail M10, in their own n-well over the n-tap strip
P1_Y0, P2_Y0, STRIP_Y = 9.2, 4.0, 7.0
m5a, m6a, m6b, m5b = (Mos("pmosHV", 10, 2, 2, -11.92 + i * 6.26, P1_Y0) for i in range(4))
m10 = Mos("pmosHV", 10, 2, 1, 14.0, P1_Y0)
for device in (m5a, m6a, m6b, m5b, m10):
    device.gate()
m10.extend([0], STRIP_Y + 0.5)
rect("Metal1", m6a.finger(0) - 0.15, P1_Y0 - 0.58, m6b.finger(1) + 0.15, P1_Y0 - 0.28)

# Join S2, D and E across the second pair
s2_y, d_y, e_y = P1_Y0 + 4.0, P1_Y0 + 1.0, P1_Y0 + 2.5
hwire("Metal2", m5a.strip(0), m10.strip(1), s2_y)
for device in (m5a, m6a, m6b, m5b):
    device.tie([0, 2], s2_y)
    device.tie([1], d_y if device in (m5a, m5b) else e_y)
m10.tie([1], s2_y)
hwire("Metal2", m5a.strip(1), m5b.strip(1), d_y)
hwire("Metal2", m6a.strip(1), X_E, e_y)

# Run D and E straight up to the mirror
for x, y_from, y_to in ((X_D, d_y, mirror_d), (X_E, e_y, mirror_e)):
    via(2, x, y_from)
    via(2, x, y_to)
    vwire("Metal3", x, y_from, y_to)
label("Metal3", "D", X_D, 24.0, 0.4)

# Clamp currents G B B G between dummies, mirrored about the row's centre
CURRENT_X0, CURRENT_PITCH = -78.4, 21.88
currents = [Mos("pmosHV", 2, 20, 1, CURRENT_X0 + i * CURRENT_PITCH, P2_Y0) for i in range(6)]
current_g, current_b = P2_Y0 + 0.5, P2_Y0 + 1.5
X_CURRENT = (currents[0].x + currents[-1].right) / 2
for i, unit in enumerate(currents):
    gate_y = unit.gate()
    source, drain = (0, 1) if i < 3 else (1, 0)
    if i in (0, 5):
        unit.extend([0, 1], STRIP_Y + 0.5)
        x = unit.strip(source)
        vwire("Metal1", x, gate_y - 0.15, P2_Y0 + 0.1, 0.16)
        hwire("Metal1", x, unit.finger(0), gate_y, 0.3)
    else:
        unit.extend([source], STRIP_Y + 0.5)
        unit.tie([drain], current_g if i in (1, 4) else current_b)
hwire("Metal1", currents[1].finger(0), currents[4].finger(0), P2_Y0 - 0.43, 0.3)
hwire("Metal2", currents[1].strip(1), currents[4].strip(0), current_g)
hwire("Metal2", currents[2].strip(1), 0, current_b)
label("Metal1", "VBI", X_CURRENT, P2_Y0 - 0.43, 0.3)
tap("ntap1", currents[0].x, STRIP_Y, currents[-1].right, STRIP_Y + 1)
rect("NWell", currents[0].x - 0.67, P2_Y0 - 0.7, currents[-1].right + 0.67, STRIP_Y + 1.7)
rect("NWell", m5a.x - 0.67, STRIP_Y, m10.right + 0.67, m10.top + 0.7)

# Channel on Metal4 between the NMOS and PMOS rows
G_Y, AB_Y, VBT1_Y, AF_Y = 30.0, 28.6, 27.2, 25.8
hwire("Metal4", -X_G, X_G, G_Y)
hwire("Metal4", -X_FILTER, clamp.strip(0), AB_Y)
hwire("Metal4", 0, X_A, AB_Y)
hwire("Metal4", -X_FILTER - 2, m5b.finger(1), AF_Y)
hwire("Metal4", -X_BIAS, m10.finger(0), VBT1_Y)
stack(0, P1_Y0 - 0.43, 1, 3)
for x, y_from, y_to, low in (
        (m5a.finger(0), P1_Y0 - 0.43, AF_Y, 1), (m5b.finger(1), P1_Y0 - 0.43, AF_Y, 1),
        (m10.finger(0), P1_Y0 - 0.43, VBT1_Y, 1), (X_CURRENT, current_g, G_Y, 2), (0, current_b, AB_Y, 2),
        (clamp.strip(0), clamp.y + 2.5, AB_Y, 1), (clamp.strip(1), clamp.y + 2.5, G_Y, 1)):
    stack(x, y_from, low, 3)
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
top_via(cap_x, AF_Y - 1.3)
vwire("Metal5", cap_x, AF_Y - 1.3, AF_Y, 0.7)
via(4, cap_x, AF_Y)

# Trunks from the arrays to the channel and the tail
trunks = (
    (-X_A, AB_Y, pair_rows[4] + 8.47), (X_A, AB_Y, pair_rows[4] + 8.47),
    (-X_IN, pair_rows[1] - 1.0, pair_rows[4] - 1.8), (X_IN, pair_rows[1] - 1.8, pair_rows[4] - 1.0),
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
label("Metal3", "G", X_G, 60.0, 0.4)
label("Metal3", "VBT1", -X_BIAS, 100.0, 0.4)
label("Metal2", "VBT2", 0, tail_vbt2, 0.4)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

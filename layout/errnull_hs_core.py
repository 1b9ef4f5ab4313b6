# errnull_hs_core layout

import sys

from draw import (Mos, bridge, finish, hwire, label, place, rect, stack, start, tap, tap_grid,
                  thick_oxide, top_via, via, vwire)

# Common centroid in common centroid, two cross-coupled quads themselves cross-coupled
QUAD = [[1, 2], [2, 1]]
PATTERN = [[QUAD[r % 2][c % 2] if (r // 2 + c // 2) % 2 == 0 else 3 - QUAD[r % 2][c % 2]
            for c in range(4)] for r in range(4)]

start("errnull_hs_core")


# Trunks on Metal3, A and INN left, B and INP right, mirrored
X_A, X_IN, X_S1, X_G, X_BIAS, X_FILTER = 77.0, 78.5, 80.0, 81.5, 83.0, 86.0

# Input pair, 6 x 6 with a dummy ring, p-tap columns between units
PAIR_PITCH_X, PAIR_PITCH_Y, PAIR_Y0 = 24.8, 11.2, 122.4
PAIR_HALF = 11.1  # half the Activ of a 40u/4u ng=5 unit
pair_taps = [(j - 3) * PAIR_PITCH_X for j in range(7)]
pair_rows = [PAIR_Y0 + r * PAIR_PITCH_Y for r in range(6)]
pair_edge = 2.5 * PAIR_PITCH_X + PAIR_HALF
for r, y in enumerate(pair_rows):
    # Gate tracks under the straps, INN nearer in rows 1 and 3, INP in rows 2 and 4
    near_y, far_y = y - 1.0, y - 1.8
    inn_y, inp_y = (near_y, far_y) if r % 2 else (far_y, near_y)
    a_y, s_y, b_y = y + 1.3, y + 4.0, y + 6.7
    if 1 <= r <= 4:
        hwire("Metal2", -X_A, pair_edge, a_y)
        hwire("Metal2", -pair_edge, X_A, b_y)
        hwire("Metal2", -X_S1, X_S1, s_y)
        for x, y_ in ((-X_A, a_y), (X_A, b_y), (-X_S1, s_y), (X_S1, s_y)):
            via(2, x, y_)
    reach = {1: [], 2: []}
    for c in range(6):
        unit = Mos("nmosHV", 40, 4, 5, (c - 2.5) * PAIR_PITCH_X - PAIR_HALF, y)  # 160 um2 for the NMOS A_VT
        gate_y = unit.gate()
        if 1 <= r <= 4 and 1 <= c <= 4:
            side = PATTERN[r - 1][c - 1]
            unit.tie([0, 2, 4], s_y)
            unit.tie([1, 3, 5], a_y if side == 1 else b_y)
            x, track_y = unit.finger(2), inn_y if side == 1 else inp_y
            vwire("Metal1", x, gate_y, track_y, 0.3)
            via(1, x, track_y)
            reach[side].append(x)
        else:
            # Tie a dummy's gate, drain and source to the tap column on its left
            rect("Metal1", pair_taps[c], gate_y - 0.15, unit.finger(0), gate_y + 0.15)
            unit.extend(range(6), unit.top + 0.58)
            rect("Metal1", pair_taps[c], unit.top + 0.28, unit.strip(5) + 0.08, unit.top + 0.58)
    if 1 <= r <= 4:
        hwire("Metal2", -X_IN, max(reach[1]), inn_y, 0.3)
        hwire("Metal2", min(reach[2]), X_IN, inp_y, 0.3)
        via(2, -X_IN, inn_y)
        via(2, X_IN, inp_y)
pair_bottom, pair_top = PAIR_Y0 - 1.9, pair_rows[-1] + 8.9
tap_grid("ptap1", pair_taps, pair_bottom, pair_top)

# Tail and its cascodes over the pair, mirrored about its axis
TAIL_Y0 = pair_top + 3.5
tail_vbt1, tail_vbt2 = TAIL_Y0 - 0.43, TAIL_Y0 - 1.4
tail_t1, tail_s1 = TAIL_Y0 + 3, TAIL_Y0 + 7
top_strip = TAIL_Y0 + 10.8
KINDS = ["tail", "tail", "cascode", "cascode", "cascode", "cascode", "tail", "tail"]
tail, x = [], -18.92
for kind in KINDS:
    if kind == "tail":
        unit = Mos("nmosHV", 5, 4, 1, x, TAIL_Y0)  # the bias diode's size
    else:
        unit = Mos("nmosHV", 10, 2, 1, x, TAIL_Y0)  # cascode for CMRR
    tail.append(unit)
    x = unit.right + 1.2
hwire("Metal2", tail[0].strip(1), tail[-1].strip(0), tail_t1)
hwire("Metal2", -X_S1, X_S1, tail_s1)
hwire("Metal2", -X_BIAS, tail[-1].finger(0) + 0.3, tail_vbt1)
hwire("Metal2", tail[2].finger(0) - 0.3, tail[5].finger(0) + 0.3, tail_vbt2)
for x in (-X_S1, X_S1):
    via(2, x, tail_s1)
via(2, -X_BIAS, tail_vbt1)
for i, (kind, unit) in enumerate(zip(KINDS, tail)):
    gate_y = unit.gate()
    low, high = (0, 1) if i < 4 else (1, 0)
    if kind == "tail":
        unit.extend([low], top_strip + 0.5)
        unit.tie([high], tail_t1)
        via(1, unit.finger(0), tail_vbt1)
    else:
        unit.tie([low], tail_t1)
        unit.tie([high], tail_s1)
        vwire("Metal1", unit.finger(0), gate_y, tail_vbt2, 0.3)
        via(1, unit.finger(0), tail_vbt2)

# Top p-tap strip, joined to the pair's outer tap columns
tap("ptap1", pair_taps[0] - 0.5, top_strip, pair_taps[-1] + 0.5, top_strip + 1)
for x in (pair_taps[0], pair_taps[-1]):
    tap("ptap1", x - 0.5, pair_top + 1.3, x + 0.5, top_strip - 0.3)
    bridge("ptap1", x - 0.5, pair_top + 0.5, x + 0.5, pair_top + 1.8)
    bridge("ptap1", x - 0.5, top_strip - 0.8, x + 0.5, top_strip + 0.5)

# Mirror loads, 6 x 6 with a dummy ring, n-tap columns between units
LOAD_PITCH_X, LOAD_PITCH_Y, LOAD_Y0 = 23.66, 12.0, 46.0
LOAD_HALF = 10.53  # half the Activ of a 20u/10u ng=2 unit
load_taps = [(j - 3) * LOAD_PITCH_X for j in range(7)]
load_rows = [LOAD_Y0 + r * LOAD_PITCH_Y for r in range(6)]
load_edge = 2.5 * LOAD_PITCH_X + LOAD_HALF
for r, y in enumerate(load_rows):
    g_y, a_y, b_y = y - 0.43, y + 2.5, y + 7.5
    if 1 <= r <= 4:
        hwire("Metal2", -X_G, X_G, g_y)
        hwire("Metal2", -X_A, load_edge, a_y)
        hwire("Metal2", -load_edge, X_A, b_y)
        for x, y_ in ((-X_G, g_y), (X_G, g_y), (-X_A, a_y), (X_A, b_y)):
            via(2, x, y_)
    for c in range(6):
        unit = Mos("pmosHV", 20, 10, 2, (c - 2.5) * LOAD_PITCH_X - LOAD_HALF, y)  # long for low gm3
        gate_y = unit.gate()

        # Tie the outer sources to the tap columns on both sides
        rect("Metal1", load_taps[c], y, unit.strip(0) + 0.08, unit.top)
        rect("Metal1", unit.strip(2) - 0.08, y, load_taps[c + 1], unit.top)
        if 1 <= r <= 4 and 1 <= c <= 4:
            side = PATTERN[r - 1][c - 1]
            unit.tie([1], a_y if side == 1 else b_y)
            via(1, unit.finger(0), g_y)
        else:
            # Tie a dummy's gate and drain to the tap columns
            rect("Metal1", load_taps[c], gate_y - 0.15, unit.finger(0), gate_y + 0.15)
            unit.extend([1], unit.top + 0.58)
            rect("Metal1", load_taps[c], unit.top + 0.28, load_taps[c + 1], unit.top + 0.58)
load_bottom, load_top = LOAD_Y0 - 2.0, load_rows[-1] + 10.8
tap_grid("ntap1", load_taps, load_bottom, load_top)
label("Metal1", "VDD", 30.0, load_bottom + 0.5, 0.6)

# Clamp and second-stage mirror under the loads, in the loads' n-well
N_Y0 = 32.5
clamp = Mos("pmosHV", 40, 1, 4, -20.0, N_Y0)  # wide and short, for a high pole at A
clamp_gate = clamp.gate()
label("Metal1", "VBC", clamp.finger(1), clamp_gate, 0.3)

# Join A and G across the clamp
clamp_a, clamp_g = N_Y0 + 2.5, N_Y0 + 7.5
clamp.tie([0, 2, 4], clamp_a)
clamp.tie([1, 3], clamp_g)
hwire("Metal2", clamp.strip(0), clamp.strip(4), clamp_a)
hwire("Metal2", clamp.strip(1), clamp.strip(3), clamp_g)

# M7 M8 M8 M7, sources up to the n-tap strip
mirror = [Mos("pmosHV", 20, 0.5, 4, x, N_Y0)  # half of M7 or M8, at the density of M11
          for x in (-9.14, -4.32, 0.5, 5.32)]
m7a, m8a, m8b, m7b = mirror
for device in mirror:
    device.gate()
    device.extend([0, 2, 4], load_bottom + 0.5)
hwire("Metal1", m7a.finger(0), m7b.finger(3), N_Y0 - 0.43, 0.3)

# Join D and E, each M8 drain down to the gate strap
mirror_d, mirror_e = N_Y0 + 1.0, N_Y0 + 2.5
for device in (m7a, m7b):
    device.tie([1, 3], mirror_d)
for device in (m8a, m8b):
    device.tie([1, 3], mirror_e)
    vwire("Metal1", device.strip(1), N_Y0 - 0.3, N_Y0 + 0.1, 0.16)
hwire("Metal2", m7a.strip(1), m7b.strip(3), mirror_d)
hwire("Metal2", m8a.strip(1), m8b.strip(3), mirror_e)

# Draw one n-well over the loads, the clamp and the mirror
rect("NWell", load_taps[0] - 1.12, N_Y0 - 1.2, load_taps[-1] + 1.12, load_top + 1.7)

# Second pair M5 M6 M6 M5 between the halves of its tail, over the p-tap strip
P1_Y0, P2_Y0, STRIP_Y = 9.2, 4.0, 7.0
m10a = Mos("nmosHV", 5, 4, 1, -17.8, P1_Y0)  # the bias diode's size
m5a, m6a, m6b, m5b = (Mos("nmosHV", 20, 2, 2, x, P1_Y0)  # half of M5 or M6
                      for x in (-11.92, -5.66, 0.6, 6.86))
m10b = Mos("nmosHV", 5, 4, 1, 13.12, P1_Y0)
for device in (m10a, m5a, m6a, m6b, m5b, m10b):
    device.gate()
m10a.extend([0], STRIP_Y + 0.5)
m10b.extend([1], STRIP_Y + 0.5)

# Join the M6 gate straps
rect("Metal1", m6a.finger(0) - 0.15, P1_Y0 - 0.58, m6b.finger(1) + 0.15, P1_Y0 - 0.28)

# Join S2, D and E across the second pair
s2_y, d_y, e_y = P1_Y0 + 4.0, P1_Y0 + 1.0, P1_Y0 + 2.5
hwire("Metal2", m10a.strip(1), m10b.strip(0), s2_y)
for device in (m5a, m6a, m6b, m5b):
    device.tie([0, 2], s2_y)
    device.tie([1], d_y if device in (m5a, m5b) else e_y)
m10a.tie([1], s2_y)
m10b.tie([0], s2_y)
hwire("Metal2", m5a.strip(1), m5b.strip(1), d_y)
hwire("Metal2", m6a.strip(1), m6b.strip(1), e_y)

# Run D and E straight up to the mirror
X_D, X_E = -2.4, 2.4
for x, y_from, y_to in ((X_D, d_y, mirror_d), (X_E, e_y, mirror_e)):
    via(2, x, y_from)
    via(2, x, y_to)
    vwire("Metal3", x, y_from, y_to)
label("Metal3", "D", X_D, 22.0, 0.4)

# Clamp currents G B B G between dummies, mirrored about the axis
CURRENT_X0, CURRENT_PITCH = -65.04, 21.88
currents = [Mos("nmosHV", 2, 20, 1, CURRENT_X0 + i * CURRENT_PITCH, P2_Y0)  # half of MIG or MIB, long for a low gm
            for i in range(6)]
current_g, current_b = P2_Y0 + 0.5, P2_Y0 + 1.5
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
hwire("Metal2", currents[2].strip(1), currents[3].strip(0), current_b)
label("Metal1", "VBI", 0, P2_Y0 - 0.43, 0.3)
tap("ptap1", currents[0].x, STRIP_Y, currents[-1].right, STRIP_Y + 1)
label("Metal1", "VSS", 30.0, STRIP_Y + 0.5, 0.6)

# Channel on Metal4 between the NMOS and PMOS rows
G_Y, AB_Y, VBT1_Y, AF_Y = 30.0, 28.6, 27.2, 25.8
X_RISE_G = -13.0
CAP_X0, CAP_Y0, CAP_SIZE = -128.0, 40.0, 36.0
cap_x = CAP_X0 + CAP_SIZE / 2
hwire("Metal4", -X_G, X_G, G_Y)
hwire("Metal4", -X_FILTER, clamp.strip(0), AB_Y)
hwire("Metal4", 0, X_A, AB_Y)
hwire("Metal4", cap_x, m5b.finger(1), AF_Y)
hwire("Metal4", -X_BIAS, m10b.finger(0), VBT1_Y)
stack(0, P1_Y0 - 0.43, 1, 3)
for x, y_from, y_to, low in (
        (m5a.finger(0), P1_Y0 - 0.43, AF_Y, 1), (m5b.finger(1), P1_Y0 - 0.43, AF_Y, 1),
        (m10a.finger(0), P1_Y0 - 0.43, VBT1_Y, 1), (m10b.finger(0), P1_Y0 - 0.43, VBT1_Y, 1),
        (X_RISE_G, current_g, G_Y, 2), (0, current_b, AB_Y, 2),
        (clamp.strip(0), clamp_a, AB_Y, 2), (clamp.strip(1), clamp_g, G_Y, 2)):
    stack(x, y_from, low, 3)
    vwire("Metal3", x, y_from, y_to)
    via(3, x, y_to)

# Filter from A into M5, two rppd strips outside the left trunks
FILTER_Y0 = 31.0
for x in (-X_FILTER, -X_FILTER - 2):
    place("rppd", x - 0.25, FILTER_Y0, w="0.5u", l="100u", b=0)  # 50 kOhm each
hwire("Metal1", -X_FILTER - 2.2, -X_FILTER + 0.2, FILTER_Y0 + 100.28, 0.3)
for x, y in ((-X_FILTER, AB_Y), (-X_FILTER - 2, AF_Y)):
    vwire("Metal1", x, FILTER_Y0 - 0.28, y, 0.4)
    stack(x, y, 1, 4)

# Filter capacitor left of the filter strips, plates to AF and VDD. A MIM plate shifts the
# thresholds under it, which no model carries, so it stays off every matched array.
place("cmim", CAP_X0, CAP_Y0, w=f"{CAP_SIZE}u", l=f"{CAP_SIZE}u")  # 2 pF
VDD_PLATE_Y = 63.0
hwire("Metal5", load_taps[0], CAP_X0 + CAP_SIZE - 1.0, VDD_PLATE_Y, 1.0)
stack(load_taps[0], VDD_PLATE_Y, 1, 5)
vwire("TopMetal1", cap_x, AF_Y - 1.3, CAP_Y0 + 3.0, 2.0)
top_via(cap_x, AF_Y - 1.3)
vwire("Metal5", cap_x, AF_Y - 1.3, AF_Y, 0.7)
via(4, cap_x, AF_Y)

# Trunks from the arrays to the channel and the tail
trunks = (
    (-X_A, AB_Y, pair_rows[4] + 6.7), (X_A, AB_Y, pair_rows[4] + 6.7),
    (-X_IN, pair_rows[1] - 1.0, pair_rows[4] - 1.8), (X_IN, pair_rows[1] - 1.8, pair_rows[4] - 1.0),
    (-X_S1, pair_rows[1] + 4.0, tail_s1), (X_S1, pair_rows[1] + 4.0, tail_s1),
    (-X_G, G_Y, load_rows[4] - 0.43), (X_G, G_Y, load_rows[4] - 0.43),
    (-X_BIAS, VBT1_Y, tail_vbt1), (X_BIAS, STRIP_Y + 0.5, pair_bottom + 0.5))
for x, y1, y2 in trunks:
    vwire("Metal3", x, y1, y2)
for x, y in ((-X_A, AB_Y), (X_A, AB_Y), (-X_G, G_Y), (X_G, G_Y), (-X_BIAS, VBT1_Y)):
    via(3, x, y)

# Join the bottom p-tap strip to the pair's ring on the right
hwire("Metal1", currents[-1].right - 5.0, X_BIAS + 0.3, STRIP_Y + 0.5, 0.6)
hwire("Metal1", pair_taps[-1], X_BIAS + 0.3, pair_bottom + 0.5, 0.6)
for y in (STRIP_Y + 0.5, pair_bottom + 0.5):
    stack(X_BIAS, y, 1, 3)

# Label the ports on the trunks
label("Metal3", "INN", -X_IN, pair_rows[3], 0.4)
label("Metal3", "INP", X_IN, pair_rows[3], 0.4)
label("Metal3", "B", X_A, 100.0, 0.4)
label("Metal3", "G", X_G, 60.0, 0.4)
label("Metal3", "VBT1", -X_BIAS, 100.0, 0.4)
label("Metal2", "VBT2", 0, tail_vbt2, 0.4)

# Cover every device with thick gate oxide
thick_oxide()
finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

# errnull_network layout

import sys

from draw import finish, hwire, label, place, rect, start, tap, via, vwire

# One row of 28 units and a dummy at each end. Unit i sits at slot i - 13.5, and P and N take
# mirrored slots, so every group's centroid is the row's centre.
PATTERN = "PNPNPNPNNPNPNNPPNPNPPNPNPNPN"
R1_SLOTS = {"P": [-9.5, 8.5, -2.5, 3.5]}
R1_SLOTS["N"] = [-slot for slot in R1_SLOTS["P"]]
PITCH, WIDTH, LENGTH = 3.0, 2.0, 77.1
TRACK_PITCH, BAND = 1.0, 1.9
HEAD_TOP, HEAD_BOTTOM = LENGTH + 0.28, -0.28

start("errnull_network")


def slot_x(slot):
    return slot * PITCH


# Place the units and the dummies
for index in range(-1, len(PATTERN) + 1):
    place("rppd", slot_x(index - 13.5) - WIDTH / 2, 0, w=f"{WIDTH}u", l=f"{LENGTH}u", b=0)

# Split each side into R1 strings and the R2 chain
slots = {side: [index - 13.5 for index, name in enumerate(PATTERN) if name == side] for side in "PN"}
nets = {"P": ("SENSE_P", "NETP", "VREF"), "N": ("SENSE_N", "NETN", "OUT")}
terminals = {}
for side in "PN":
    sense, tap_net, end = nets[side]
    first_a, first_b, second_a, second_b = R1_SLOTS[side]
    chain = sorted((slot for slot in slots[side] if slot not in R1_SLOTS[side]), reverse=side == "N")
    ends = [tap_net] + [f"STRING_{side}{k}" for k in range(1, 10)] + [end]
    pins = [(sense, first_a, "top"), (sense, first_b, "top"), (tap_net, second_a, "top"),
            (tap_net, second_b, "top"), (f"R1_{side}A", first_a, "bottom"), (f"R1_{side}A", second_a, "bottom"),
            (f"R1_{side}B", first_b, "bottom"), (f"R1_{side}B", second_b, "bottom")]
    for k, slot in enumerate(chain):
        lower, upper = ends[k], ends[k + 1]
        pins.append((lower, slot, "top" if k % 2 == 0 else "bottom"))
        pins.append((upper, slot, "bottom" if k % 2 == 0 else "top"))
    for net, slot, end_name in pins:
        terminals.setdefault((side, net, end_name), []).append(slot)

# Order the tracks outward from the array, each N net just outside its P mirror
tracks = {}
for end_name in ("top", "bottom"):
    p_nets = [net for side, net, end in terminals if side == "P" and end == end_name]
    n_nets = [net for side, net, end in terminals if side == "N" and end == end_name]
    for rank, (p_net, n_net) in enumerate(zip(p_nets, n_nets)):
        for offset, (side, net) in enumerate((("P", p_net), ("N", n_net))):
            distance = BAND + (2 * rank + offset) * TRACK_PITCH
            tracks[(side, net, end_name)] = HEAD_TOP + distance if end_name == "top" else HEAD_BOTTOM - distance

# Run each head to its track on Metal1 and join the track on Metal2
for (side, net, end_name), members in terminals.items():
    y = tracks[(side, net, end_name)]
    head = HEAD_TOP if end_name == "top" else HEAD_BOTTOM
    xs = [slot_x(slot) for slot in members]
    for x in xs:
        vwire("Metal1", x, head, y + (0.25 if end_name == "top" else -0.25))
        via(1, x, y)
    if len(xs) > 1:
        hwire("Metal2", min(xs) - 0.2, max(xs) + 0.2, y)

# Label the ports at mirrored places on their tracks
for side in "PN":
    for net in nets[side]:
        members = terminals[(side, net, "top")]
        y = tracks[(side, net, "top")]
        if len(members) > 1:
            x = 0.0
        else:
            x = slot_x(members[0])
            hwire("Metal2", x - 1.0, x + 1.0, y)
        label("Metal2", net, x, y, 0.4)

# Tie the substrate beside the array, and the dummies to it
EDGE = slot_x(14.5) + WIDTH / 2
TIE_GAP = 1.5
for sign in (-1, 1):
    inner = sign * (EDGE + TIE_GAP)
    outer = sign * (EDGE + TIE_GAP + 1.0)
    tap("ptap1", min(inner, outer), -2.0, max(inner, outer), LENGTH + 2.0)
    dummy = sign * slot_x(14.5)
    for y in (HEAD_BOTTOM, HEAD_TOP):
        hwire("Metal1", dummy, outer - sign * 0.2, y, 0.3)
label("Metal1", "VSS", -(EDGE + TIE_GAP + 0.5), LENGTH / 2, 0.4)

finish(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)

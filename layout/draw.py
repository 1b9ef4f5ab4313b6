# errnull drawing primitives

import os
import sys

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
        "TopMetal1": (126, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
WIRE = 0.5

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Open the block's top cell; every primitive below draws into it"""
    global top
    top = layout.create_cell(name)
    print(f"{name}: placing devices")
    return top


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hwire(layer, x1, x2, y, width=WIRE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width=WIRE):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(level, x, y):
    square(f"Via{level}", x, y, 0.19)
    square(METALS[level - 1], x, y, 0.4)
    square(METALS[level], x, y, 0.4)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def top_via(x, y):
    """Lift a Metal5 point to TopMetal1: TopVia1 on a Metal5 pad (TV1.c 0.1) and a TopMetal1 pad (TV1.d 0.42)"""
    square("Metal5", x, y, 0.7)
    square("TopVia1", x, y, 0.42)
    square("TopMetal1", x, y, 2.0)


def label(layer, text, x, y, size=1.0):
    pin = layout.layer(*PINS[layer])
    top.shapes(pin).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    top.shapes(pin).insert(db.DText(text, db.DTrans(x, y)))


def place(name, x, y, **params):
    """One kit PCell at (x, y) of its own origin; returns the PCell's cell"""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def cmim_quad(x, y, pitch, size):
    """Four cmim units of size um in two rows and columns from (x, y), their bottom plates joined across the
    gaps on Metal5 and their top plates on TopMetal1"""
    for column in range(2):
        for row in range(2):
            place("cmim", x + column * pitch, y + row * pitch, w=f"{size}u", l=f"{size}u")
    # bottom plates reach 0.6 um beyond the MIM
    edge, far = size + 0.6, pitch - 0.5
    rect("Metal5", x + edge - 0.1, y - 0.6, x + far, y + pitch + edge)
    rect("Metal5", x - 0.6, y + edge - 0.1, x + pitch + edge, y + far)
    middle = size / 2
    hwire("TopMetal1", x + middle, x + pitch + middle, y + middle, 4.0)
    hwire("TopMetal1", x + middle, x + pitch + middle, y + pitch + middle, 4.0)
    vwire("TopMetal1", x + middle, y + middle, y + pitch + middle, 4.0)


class Mos:
    """One kit MOS PCell, placed by the lower left corner of its Activ"""

    def __init__(self, kind, w, l, ng, x, y):
        self.l, self.ng, self.x, self.y = l, ng, x, y
        self.pitch = l + 0.38
        self.top = y + w / ng
        self.right = x + ng * self.pitch + 0.3
        place(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def finger(self, k):
        return self.x + 0.34 + k * self.pitch + self.l / 2

    def gate(self):
        """Strap the fingers with poly and Metal1 under the Activ; returns the strap's y"""
        y = self.y - 0.43
        rect("GatPoly", self.x + 0.34, self.y - 0.68, self.finger(self.ng - 1) + self.l / 2, self.y - 0.18)
        for k in range(self.ng):
            square("Cont", self.finger(k), y, 0.16)
        rect("Metal1", self.finger(0) - 0.15, y - 0.15, self.finger(self.ng - 1) + 0.15, y + 0.15)
        return y

    def tie(self, strips, y):
        for k in strips:
            via(1, self.strip(k), y)

    def extend(self, strips, y):
        for k in strips:
            vwire("Metal1", self.strip(k), self.top if y > self.top else self.y, y, 0.16)


def thin_gate(device, end):
    """Poly strap under the fingers, one contact, a Metal1 line to the gate's track

    The line is 0.16 um wide, narrower than the strap of Mos.gate, so that the source and
    drain strips of an L = 0.4 um device can run past it at the Metal1 spacing.
    """
    x, y = device.finger(0), device.y - 0.43
    rect("GatPoly", device.x + 0.34, device.y - 0.68, device.finger(device.ng - 1) + device.l / 2, device.y - 0.18)
    square("Cont", x, y, 0.16)
    vwire("Metal1", x, min(y - 0.13, end), max(y + 0.13, end), 0.16)
    return x


class Rows:
    """Rows of a transmission-gate array: device rows, gate tracks and gate stubs"""

    def __init__(self, nmos_y, pmos_y, nmos_tracks, pmos_tracks, nmos_stub, pmos_stub):
        self.nmos_y, self.pmos_y = nmos_y, pmos_y
        self.nmos_tracks, self.pmos_tracks = nmos_tracks, pmos_tracks
        self.nmos_stub, self.pmos_stub = nmos_stub, pmos_stub


def pass_gate(rows, center, nmos, pmos, tracks, controls, mirror=False):
    """One transmission gate, NMOS under PMOS, both strips joined on their channel tracks

    nmos and pmos are (w, l) or (w, l, fingers). A PMOS of two fingers keeps its first two strips
    over the NMOS strips, and its third strip joins the first track on Metal2.
    """
    first, second = tracks[::-1] if mirror else tracks
    lower = Mos("nmosHV", nmos[0], nmos[1], 1, center - (nmos[1] + 0.68) / 2, rows.nmos_y)
    fingers = pmos[2] if len(pmos) > 2 else 1
    upper = Mos("pmosHV", pmos[0], pmos[1], fingers, center - (pmos[1] + 0.68) / 2, rows.pmos_y)
    for k, track in enumerate((first, second)):
        lower.extend([k], track)
        upper.extend([k], track)
        via(1, lower.strip(k), track)
    if fingers == 2:
        upper.extend([2], first)
        via(1, upper.strip(2), first)
        hwire("Metal2", upper.strip(0), upper.strip(2), first, 0.3)

    # Take the gates down to the NMOS tracks and up to the PMOS tracks, or to a labelled stub
    for device, control, rails, stub, inside in ((lower, controls[0], rows.nmos_tracks, rows.nmos_stub, 0.1),
                                                 (upper, controls[1], rows.pmos_tracks, rows.pmos_stub, -0.1)):
        if control in rails:
            x = thin_gate(device, rails[control])
            via(1, x, rails[control])
        else:
            x = thin_gate(device, stub)
            label("Metal1", control, x, stub + inside, 0.16)
    return lower


def tap(kind, x1, y1, x2, y2):
    place(kind, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")


def bridge(kind, x1, y1, x2, y2):
    """Join two tap PCells across a gap that keeps their contact arrays apart"""
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1 + 0.13, y1, x2 - 0.13, y2)
    if kind == "ptap1":
        rect("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        rect("nBuLay", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def tap_grid(kind, columns, bottom, top_):
    """Tap strips under and over an array, a tap column at each boundary, bridged at the joints"""
    left, right = columns[0] - 0.5, columns[-1] + 0.5
    for y in (bottom, top_):
        tap(kind, left, y, right, y + 1)
    for x in columns:
        tap(kind, x - 0.5, bottom + 1.3, x + 0.5, top_ - 0.3)
        bridge(kind, x - 0.5, bottom + 0.5, x + 0.5, bottom + 1.8)
        bridge(kind, x - 0.5, top_ - 0.8, x + 0.5, top_ + 0.5)


def thick_oxide(margin=1.0):
    """Cover every device with thick gate oxide"""
    box = top.bbox().to_dtype(layout.dbu)
    rect("ThickGateOx", box.left - margin, box.bottom - margin, box.right + margin, box.top + margin)


def finish(path, picture=None, longest=800, shown=None):
    """Write the GDS, and a picture for the documents when a second path is given"""
    box = top.bbox().to_dtype(layout.dbu)
    layout.write(path)
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um written to {path}")
    if not picture:
        return

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.dirname(KIT) + "/tech/sg13g2.lyp")
    view.max_hier()
    shown = shown or {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0),
                      (128, 0)}
    for props in view.each_layer():
        props.visible = (props.source_layer, props.source_datatype) in shown
    view.zoom_fit()
    scale = longest / max(box.width(), box.height())
    view.save_image(picture, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"{top.name}: picture written to {picture}")

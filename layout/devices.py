"""SKY130 drawing primitives on klayout.db, from rectangles and straight wires.

Every function draws into a Canvas (a cell and a placement) and returns its terminals
as boxes in the cell's coordinates (um). Sizes are the passing values of Known here,
section Drawing SKY130 with klayout.db, or a little more, on the 5 nm grid.

    ly, top = new_layout("demo")
    c = Canvas(top)
    m = mos(c, 0, 0, "pmos", w=1.0, l=1.0, nf=2, lvt=True)
    stack(c, *centre(m["g"]), "met1", "met3")
    label(c, "met3", *centre(m["g"]), "vbpc")
"""
import math
import os
import klayout.db as db

GDS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "hvtp": (78, 44), "areaid_sub": (81, 53),
}
PIN_PURPOSE = 5
GRID = 0.005

# metals from bottom to top, the cut above each, and width / spacing / area of each
METALS = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
MIN_W = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.15}
MIN_S = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "poly": 0.21}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}
# cut: size, spacing, enclosure by the layer below, enclosure by the layer above
CUT = {
    "licon": (0.17, 0.17, 0.08, 0.08),   # below: poly (0.05, 0.08 one way); above: li (0.08 one way)
    "mcon": (0.17, 0.19, 0.00, 0.06),    # inside li; met1 0.03, 0.06 one way
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.065),
}

# transistors
DIFF_CT_GATE = 0.06   # licon on diffusion to gate poly (licon.11: 0.055)
DIFF_ENC_CT = 0.06    # diffusion beyond a contact (licon.5)
SD = DIFF_CT_GATE * 2 + 0.17          # width of a contacted source/drain, 0.29
POLY_EXT = 0.15       # gate poly past diffusion (poly.8: 0.13)
GATE_GAP = 0.25       # diffusion edge to the gate contact bar
BAR_H = 0.40          # gate contact bar (poly, npc)
IMPLANT = 0.125       # nsdm / psdm around diffusion and tap
VT_GATE = 0.18        # lvtn / hvtp past the diffusion edges that the gates cross (lvtn.4b, hvtp.3: enclosure of the gate)
NPC_CT = 0.115        # npc around a poly contact (licon.15: 0.1)
NWELL_PDIFF = 0.20    # nwell around p-diffusion (difftap.8: 0.18)
NWELL_NTAP = 0.20     # nwell around n-tap (difftap.10: 0.18)
SD_MET1_W = 0.23      # source/drain met1 column: mcon + 0.03 a side
TAP_H = 0.45          # tap strip
TAP_CT_ENC = 0.12     # tap beyond its contacts (licon.7)
RPM_W = 1.27          # rpm width (rpm.1a)


def snap(v):
    return round(v / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def grow(b, dx, dy=None):
    dy = dx if dy is None else dy
    return box(b.left - dx, b.bottom - dy, b.right + dx, b.top + dy)


def centre(b):
    return snap(b.center().x), snap(b.center().y)


def new_layout(top_name):
    ly = db.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell(top_name)


class Canvas:
    """A cell and a placement. Coordinates given to the drawing functions are local;
    what they return is in the cell's coordinates."""

    def __init__(self, cell, x=0.0, y=0.0, rot=0, mirror=False, trans=None):
        self.cell = cell
        self.ly = cell.layout()
        # KLayout's mirror flips y; flipping y and turning 180 degrees flips x
        local = db.DCplxTrans(1.0, (rot + 180) % 360 if mirror else rot, mirror, db.DVector(x, y))
        self.t = local if trans is None else trans * local

    def at(self, x=0.0, y=0.0, rot=0, mirror=False):
        """A canvas placed inside this one (mirror is about the local y axis, x -> -x)."""
        return Canvas(self.cell, x, y, rot, mirror, trans=self.t)

    def layer(self, name, purpose=None):
        gds, dt = GDS[name]
        return self.ly.layer(gds, dt if purpose is None else purpose)

    def rect(self, name, b):
        """Draws box b (local) on layer name and returns it in cell coordinates."""
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"empty {name} box {b}")
        out = (self.t * b)
        out = box(out.left, out.bottom, out.right, out.top)
        self.cell.shapes(self.layer(name)).insert(out)
        return out

    def to_local(self, b):
        out = self.t.inverted() * b
        return box(out.left, out.bottom, out.right, out.top)


def rect(c, name, x1, y1, x2, y2):
    return c.rect(name, box(x1, y1, x2, y2))


def wire(c, name, x1, y1, x2, y2, w=None):
    """A straight horizontal or vertical wire from (x1,y1) to (x2,y2), w wide, square ends
    reaching w/2 past both points."""
    w = MIN_W[name] if w is None else w
    if abs(y1 - y2) < 1e-9:
        return rect(c, name, min(x1, x2) - w / 2, y1 - w / 2, max(x1, x2) + w / 2, y1 + w / 2)
    if abs(x1 - x2) < 1e-9:
        return rect(c, name, x1 - w / 2, min(y1, y2) - w / 2, x1 + w / 2, max(y1, y2) + w / 2)
    raise ValueError("wires are straight")


def label(c, metal, x, y, text):
    """A port label on metal (purpose 5) at local (x, y); the metal must be there."""
    p = c.t * db.DPoint(x, y)
    c.cell.shapes(c.layer(metal, PIN_PURPOSE)).insert(db.DText(text, db.DTrans(p.x, p.y)))


def label_ports(top, ports, point):
    """A label on each port of a block's top cell: ports maps a name to (metal, box), and point(name, box)
    gives the label's place on that metal."""
    c = Canvas(top)
    for name, (metal, b) in ports.items():
        label(c, metal, *point(name, b), name)


def cut_array(c, cut, b, enc=0.0):
    """As many cuts as fit in local box b less enc, centred; returns their bounding box."""
    size, space = CUT[cut][0], CUT[cut][1]
    pitch = size + space
    nx = max(1, int((b.width() - 2 * enc - size) / pitch + 1e-6) + 1)
    ny = max(1, int((b.height() - 2 * enc - size) / pitch + 1e-6) + 1)
    x0 = snap(b.center().x - ((nx - 1) * pitch + size) / 2)
    y0 = snap(b.center().y - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            c.rect(cut, box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
    return box(x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)


def pad(c, metal, b, enc):
    """Metal around local box b by enc, grown to the metal's minimum width and area."""
    p = grow(b, enc)
    w = max(p.width(), MIN_W[metal])
    h = max(p.height(), MIN_W[metal])
    if w * h < MIN_AREA.get(metal, 0):
        if w >= h:
            w = max(w, MIN_AREA[metal] / h)
        else:
            h = max(h, MIN_AREA[metal] / w)
        w, h = math.ceil(w / GRID / 2) * GRID * 2, math.ceil(h / GRID / 2) * GRID * 2
    cx, cy = b.center().x, b.center().y
    return c.rect(metal, box(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2))


def stack(c, x, y, bottom, top, nx=1, ny=1):
    """Via stack centred at local (x, y) from bottom ('poly', 'li', 'met1', ...) to top metal,
    nx by ny cuts on each level; returns the top pad (cell coordinates)."""
    out = None
    levels = METALS[METALS.index("li") if bottom == "poly" else METALS.index(bottom):METALS.index(top) + 1]
    arrays = {}
    if bottom == "poly":
        a = _cuts_at(c, "licon", x, y, nx, ny)
        pad(c, "poly", a, 0.08)
        c.rect("npc", grow(a, NPC_CT))
        arrays.setdefault("li", []).append((a, 0.08))
    for lo in levels[:-1]:
        cut = CUT_ABOVE[lo]
        a = _cuts_at(c, cut, x, y, nx, ny)
        arrays.setdefault(lo, []).append((a, CUT[cut][2]))
        arrays.setdefault(METALS[METALS.index(lo) + 1], []).append((a, CUT[cut][3]))
    for m in levels:
        if m not in arrays:
            continue
        u = arrays[m][0][0]
        for a, _ in arrays[m][1:]:
            u = u + a
        enc = max(e for _, e in arrays[m])
        if m == "li":
            enc = max(enc, 0.08)
        out = pad(c, m, u, enc)
    return out


def _cuts_at(c, cut, x, y, nx, ny):
    size, space = CUT[cut][0], CUT[cut][1]
    pitch = size + space
    w, h = (nx - 1) * pitch + size, (ny - 1) * pitch + size
    return cut_array(c, cut, box(x - w / 2, y - h / 2, x + w / 2, y + h / 2))


def mos(c, x, y, kind="nmos", w=1.0, l=0.15, nf=1, lvt=False, hvt=False, gate="top",
        straps=False, implant=True):
    """A MOSFET of nf fingers, each w by l: diffusion from local (x, y), w tall, fingers
    along x as S G D G S ... (even columns are sources). gate: 'top', 'bottom' or None
    (no contact; the poly stops POLY_EXT past the diffusion). straps (nf > 1, gate on one
    side): sources joined by met1 on the other side, drains by met2 across the middle.
    The caller draws the n-well (NWELL_PDIFF) and the taps.
    Returns boxes: diff, g (met1 gate bar or None), sd (met1 columns), s, d (terminals)."""
    assert kind in ("nmos", "pmos")
    length = nf * l + (nf + 1) * SD
    diff = c.rect("diff", box(x, y, x + length, y + w))
    dl = box(x, y, x + length, y + w)
    if implant:
        c.rect("nsdm" if kind == "nmos" else "psdm", grow(dl, IMPLANT))
    for layer, on in (("lvtn", lvt), ("hvtp", hvt)):
        if on:
            c.rect(layer, grow(dl, 0, max(VT_GATE, (0.38 - w) / 2)))
    # source / drain columns: licon, li, mcon, met1
    sd = []
    for i in range(nf + 1):
        x0 = x + i * (SD + l)
        col = box(x0 + DIFF_CT_GATE, y + DIFF_ENC_CT, x0 + SD - DIFF_CT_GATE, y + w - DIFF_ENC_CT)
        a = cut_array(c, "licon", col)
        li = box(a.left, a.bottom - 0.08, a.right, a.top + 0.08)
        if li.height() < 0.4:
            li = grow(li, 0, (0.4 - li.height()) / 2)
        c.rect("li", li)
        m = cut_array(c, "mcon", box(li.left, li.bottom, li.right, li.top))
        mh = max(m.height() + 0.12, 0.37)
        met = box(m.left - 0.03, m.center().y - mh / 2, m.right + 0.03, m.center().y + mh / 2)
        sd.append(c.rect("met1", met))
    # gates and their contact bar
    g = None
    gates = [box(x + SD + i * (SD + l), y - POLY_EXT, x + SD + i * (SD + l) + l, y + w + POLY_EXT)
             for i in range(nf)]
    if gate is None:
        for gb in gates:
            c.rect("poly", gb)
    else:
        up = gate == "top"
        y_bar = y + w + GATE_GAP if up else y - GATE_GAP - BAR_H
        x1, x2 = gates[0].left, gates[-1].right
        if x2 - x1 < BAR_H:
            x1, x2 = (x1 + x2) / 2 - BAR_H / 2, (x1 + x2) / 2 + BAR_H / 2
        bar = box(x1, y_bar, x2, y_bar + BAR_H)
        for gb in gates:
            c.rect("poly", box(gb.left, bar.bottom if not up else gb.bottom,
                               gb.right, bar.top if up else gb.top))
        c.rect("poly", bar)
        a = cut_array(c, "licon", bar, 0.08)
        c.rect("npc", grow(a, NPC_CT))
        li = c.rect("li", box(a.left - 0.08, a.bottom - 0.08, a.right + 0.08, a.top + 0.08))
        lil = c.to_local(li)
        m = cut_array(c, "mcon", lil)
        g = pad(c, "met1", m, 0.06)
    out = {"diff": diff, "g": g, "sd": sd, "s": sd[0], "d": sd[1] if nf >= 1 else None}
    if straps and nf > 1:
        assert gate in ("top", "bottom")
        below = gate == "top"
        ys = (y - 0.35 - 0.3) if below else (y + w + 0.35)
        cols = [c.to_local(b) for b in sd]
        s_strap = c.rect("met1", box(cols[0].left, ys, cols[-1].right if nf % 2 == 0 else cols[-2].right,
                                     ys + 0.3))
        for i in range(0, nf + 1, 2):
            b = cols[i]
            c.rect("met1", box(b.left, min(b.bottom, ys), b.right, max(b.top, ys + 0.3)))
        ym = y + w / 2
        dcols = [cols[i] for i in range(1, nf + 1, 2)]
        for b in dcols:
            stack(c, b.center().x, ym, "met1", "met2")
        d_strap = c.rect("met2", box(dcols[0].center().x - 0.16, ym - 0.16, dcols[-1].center().x + 0.16,
                                     ym + 0.16))
        out["s"], out["d"] = s_strap, d_strap
    return out


def tap(c, kind, x1, y1, x2, y2, well=True, metal=True):
    """A tap strip: 'ntap' (n+ in n-well, to vdd) or 'ptap' (p+ in the substrate, to ground),
    with contacts along its length, li, and met1 over it when metal. Returns the li or met1 box."""
    assert kind in ("ntap", "ptap")
    t = box(x1, y1, x2, y2)
    c.rect("tap", t)
    c.rect("nsdm" if kind == "ntap" else "psdm", grow(t, IMPLANT))
    if kind == "ntap" and well:
        c.rect("nwell", grow(t, NWELL_NTAP))
    a = cut_array(c, "licon", t, TAP_CT_ENC)
    horiz = t.width() >= t.height()
    li = grow(a, 0.08, 0) if horiz else grow(a, 0, 0.08)
    out = c.rect("li", li)
    if metal:
        m = cut_array(c, "mcon", c.to_local(out))
        out = c.rect("met1", grow(m, 0.06, 0.03) if horiz else grow(m, 0.03, 0.06))
    return out


def res_high_po(c, x, y, w=0.35, l=5.0, head=2.16):
    """A sky130_fd_pr__res_high_po of poly width w and body length l, running up from
    local (x, y); heads of length head carry the contact slots. Returns met1 ends a, b."""
    body = box(x, y + head, x + w, y + head + l)
    poly = box(x, y, x + w, y + 2 * head + l)
    c.rect("poly", poly)
    c.rect("polyres", body)
    for layer in ("rpm", "psdm", "npc"):
        c.rect(layer, grow(poly, max(0.2, (RPM_W - w) / 2), 0.2))
    ends = []
    for y0 in (y + 0.08, y + head + l + head - 0.08 - 2.0):
        n = max(1, int((w - 0.16 - 0.19) / 0.36 + 1e-6) + 1)
        x0 = snap(x + w / 2 - ((n - 1) * 0.36 + 0.19) / 2)
        for i in range(n):
            c.rect("licon", box(x0 + i * 0.36, y0, x0 + i * 0.36 + 0.19, y0 + 2.0))
        slot = box(x0, y0, x0 + (n - 1) * 0.36 + 0.19, y0 + 2.0)
        li = c.rect("li", grow(slot, 0.08))
        m = cut_array(c, "mcon", c.to_local(li))
        ends.append(c.rect("met1", grow(m, 0.06)))
    return {"a": ends[0], "b": ends[1], "poly": c.rect("poly", poly)}


def cap_mim(c, x, y, w, h, bottom_enc=0.2):
    """A sky130_fd_pr__cap_mim_m3_1 of capm w by h at local (x, y): met3 bottom plate
    around it by bottom_enc (capm.3: 0.14), via3 array to a met4 top plate that is capm
    less 0.2. Returns top (met4, the first pin in LVS) and bottom (met3)."""
    cm = box(x, y, x + w, y + h)
    c.rect("capm", cm)
    bot = c.rect("met3", grow(cm, bottom_enc))
    top4 = grow(cm, -0.2)
    cut_array(c, "via3", top4, 0.065)
    top = c.rect("met4", top4)
    return {"top": top, "bottom": bot}


def finger(sizes, name):
    """Per-finger width, length, finger count and lvt flag of a device in a size table of
    type, total width, length and fingers."""
    kind, w, l, nf = sizes[name]
    return round(w / nf, 3), l, nf, kind.endswith("_lvt")


def matched(sizes, a, b):
    if sizes[a] != sizes[b]:
        raise ValueError(f"{a} and {b} are drawn as a matched pair and must have one size")
    return finger(sizes, a)


def write_gds(ly, top, path):
    """Writes the layout and prints the top cell's size."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    b = top.dbbox()
    print(f"{path}: {b.width():.2f} x {b.height():.2f} um, {b.width() * b.height():.0f} um2")

"""Both trim DACs of coifa_core as one array, drawn with klayout.db.

The core script calls draw_trimdac(). Run alone, it writes build/gds/coifa_trimpair.gds
(python3 layout/trimdac.py [out.gds]).

The units are pfet_01v8 0.8/20 with the channel vertical and the drain at the bottom.
Columns go P N N P, so both DACs share one centroid, and each DAC's 256 sites (255
units and an empty one) are filled point-symmetrically about the array centre. Dummy
units on vdd surround the sites. A row's units share one vbt poly sheet, contacted at
both row ends. Each drain climbs on met1 over its own gate to the met2 track of its
net, and one met3 strap a net carries the tracks of every row to the strip at the top
edge, which holds each bit's cascode, steering pair and inverter.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (Canvas, box, cut_array, grow, label, mos, new_layout, rect, stack, tap,  # noqa: E402
                     wire, IMPLANT, NPC_CT, SD, GATE_GAP, BAR_H)

BITS = 8
UNIT_W, UNIT_L = 0.8, 20.0           # one DAC unit, pfet_01v8
ROWS, COLS = 4, 128                  # sites: 2 x 255 units and 2 empty
PITCH = 1.2                          # column pitch, 0.4 of field between units
SD_LEN = 0.3                         # contacted source / drain length
TAP_H, TAP_GAP = 0.45, 0.3           # n-tap strip under each row, and its gap to the units
BAND = TAP_H + TAP_GAP + SD_LEN + UNIT_L + SD_LEN + TAP_GAP
CT_OFF = 0.24                        # poly contact to p-diffusion (Magic licon.9 + psdm.5a: 0.235)
SHEET_EXT = CT_OFF + 0.17 + 0.08     # vbt sheet past the end columns, holding its contacts
DUMMY_GAP = SHEET_EXT + 0.25 + 0.15  # end column to dummy column (poly spacing 0.25)
DUMMY_EXT = CT_OFF + 0.17 + 0.08     # dummy poly past the dummy column, outwards
RAIL_GAP, RAIL_W = 0.3, 0.5          # outer vdd rails (met1) joining the tap strips
WELL_EDGE = 0.6                      # n-well past the rails and taps
TRACK_W, TRACK_P, TRACK_Y0 = 0.4, 1.0, 2.0   # met2 drain tracks over the gates
STUB_W = 0.3                         # met1 drain stub of a unit
STRAP_W = 0.4                        # met3 strap of a net
VBT_W = 0.4                          # vbt spines and line (met2)

# strip: a slice per bit and DAC; P slices left of the centre in bit order, N mirrored
SLICE = COLS * PITCH / (2 * BITS)
CASC_W, CASC_L = 1.0, 1.0            # pfet_01v8_lvt fingers
CASC_NF = [1, 1, 1, 1, 1, 1, 2, 4]
STEER_W, STEER_L = 0.42, 0.5         # nfet_01v8 steering pair
INVN_W, INVP_W, INV_L = 0.65, 1.0, 0.15
X_CASC, X_INV, X_N = 0.3, 6.9, 8.2   # slice-local x: cascode, inverter, n line
STRIP_Y0 = 1.2                       # top tap strip to the cascodes
CENTRE_STUB = 0.5                    # vbt and vbpc pins this far left and right of the centre
FOLD_W = 0.5
PIN_W = 0.3


def pattern(rows=ROWS, cols=COLS):
    """grid[r][c] = ('p' or 'n', bit), or None for an empty site; row 0 is the bottom.
    Each DAC's sites pair up point-symmetrically; its pair n (counted outwards from the
    centre column by column, the row order turning from column to column) takes bit
    7 - (trailing zeros of n), so bit k gets 2^(k-1) pairs spread evenly over the array;
    pair 0 holds bit 0 and the empty site."""
    dcols = cols // 2
    half = dcols // 2
    base = [rows // 2 - 1, rows // 2] + [r for r in range(rows) if r not in (rows // 2 - 1, rows // 2)]
    local = [[None] * dcols for _ in range(rows)]
    n = 0
    for k in range(half):
        j = half - 1 - k
        phase = (k + k // 4 + k // 16) % rows
        for r in base[phase:] + base[:phase]:
            if n == 0:
                bit, twin = 0, None
            else:
                bit = twin = BITS - 1 - ((n & -n).bit_length() - 1)
            local[r][j] = bit
            local[rows - 1 - r][dcols - 1 - j] = twin
            n += 1
    assert n == 2 ** (BITS - 1)
    grid = [[None] * cols for _ in range(rows)]
    for r in range(rows):
        for j in range(dcols):
            g, odd = divmod(j, 2)
            if local[r][j] is not None:
                grid[r][4 * g + 3 * odd] = ("p", local[r][j])
                grid[r][4 * g + 1 + odd] = ("n", local[r][j])
    return grid


def track_of(dac, bit):
    """Index of a net's met2 track in a row, from the bottom."""
    return 2 * bit + (dac == "n")


def _unit(c, x, yd, dummy):
    """One unit at x, diffusion from yd: source li up to the tap above; a dummy's drain li
    down to the tap below, an active unit's drain on a met1 stub climbing over its gate.
    Returns the stub."""
    xc = x + UNIT_W / 2
    top = yd + 2 * SD_LEN + UNIT_L
    rect(c, "diff", x, yd, x + UNIT_W, top)
    d = cut_array(c, "licon", box(xc - 0.34, yd + 0.065, xc + 0.34, yd + 0.235))
    s = cut_array(c, "licon", box(xc - 0.34, top - 0.235, xc + 0.34, top - 0.065))
    rect(c, "li", s.left - 0.08, s.bottom, s.right + 0.08, top + TAP_GAP + 0.14)
    if dummy:
        rect(c, "li", d.left - 0.08, yd - TAP_GAP - 0.14, d.right + 0.08, d.top)
        return None
    rect(c, "li", d.left - 0.08, d.bottom, d.right + 0.08, d.top)
    m = cut_array(c, "mcon", box(d.left - 0.08, d.bottom, d.right + 0.08, d.top))
    rect(c, "met1", m.left - 0.06, m.bottom - 0.03, m.right + 0.06, m.top + 0.03)
    g0 = yd + SD_LEN
    return rect(c, "met1", xc - STUB_W / 2, m.bottom - 0.03,
                xc + STUB_W / 2, g0 + TRACK_Y0 + (2 * BITS - 1) * TRACK_P + 0.25)


def _poly_column(c, x1, y1, y2, metal):
    """A column of poly contacts with its licons at x1..x1+0.17 between y1 and y2, li over
    them, and with metal a 0.4 um met1 column. Returns the top box (local)."""
    a = cut_array(c, "licon", box(x1, y1 + 0.08, x1 + 0.17, y2 - 0.08))
    c.rect("npc", grow(a, NPC_CT))
    li = box(a.left, a.bottom - 0.08, a.right, a.top + 0.08)
    c.rect("li", li)
    if not metal:
        return li
    m = cut_array(c, "mcon", li)
    return c.to_local(rect(c, "met1", m.left - 0.115, m.bottom - 0.06, m.right + 0.115, m.top + 0.06))


def _band(c, yb, grid_row, xs):
    """A tap strip's worth of height from yb: a row of units (grid_row None: all dummies)
    between a dummy column at each end. Returns the stubs by column, the two vbt contact
    columns (met1, local) and the gate's y range."""
    yd = yb + TAP_H + TAP_GAP
    g0, g1 = yd + SD_LEN, yd + SD_LEN + UNIT_L
    x_first, x_last = xs[0], xs[-1] + UNIT_W
    x_dl, x_dr = x_first - DUMMY_GAP - UNIT_W, x_last + DUMMY_GAP
    stubs = {}
    for col, x in enumerate(xs):
        if grid_row is None or grid_row[col] is not None:
            stubs[col] = _unit(c, x, yd, dummy=grid_row is None)
    for x in (x_dl, x_dr):
        _unit(c, x, yd, dummy=True)
    rect(c, "psdm", x_dl - IMPLANT, yd - IMPLANT, x_dr + UNIT_W + IMPLANT, g1 + SD_LEN + IMPLANT)
    # dummy gates: contacts outside the dummy columns, li up to the tap above
    for x1 in (x_dl - CT_OFF - 0.17, x_dr + UNIT_W + CT_OFF):
        li = _poly_column(c, x1, g0, g1, metal=False)
        rect(c, "li", li.left, li.bottom, li.right, g1 + SD_LEN + TAP_GAP + 0.14)
    vbt = []
    if grid_row is None:
        rect(c, "poly", x_dl - DUMMY_EXT, g0, x_dr + UNIT_W + DUMMY_EXT, g1)
    else:
        rect(c, "poly", x_dl - DUMMY_EXT, g0, x_dl + UNIT_W + 0.15, g1)
        rect(c, "poly", x_dr - 0.15, g0, x_dr + UNIT_W + DUMMY_EXT, g1)
        rect(c, "poly", x_first - SHEET_EXT, g0, x_last + SHEET_EXT, g1)
        for x1 in (x_first - CT_OFF - 0.17, x_last + CT_OFF):
            vbt.append(_poly_column(c, x1, g0, g1, metal=True))
    return {k: v for k, v in stubs.items() if v is not None}, vbt, (g0, g1)


def _slice(c, bit, y_a, y_tap):
    """The strip's devices of one bit, in a canvas whose x = 0 is the slice's outer edge.
    y_a: bottom of the cascode diffusion; y_tap: the top tap strip's bottom.
    Returns the landing of the c strap, the fold contact and the bit pin (cell boxes)."""
    L = c.to_local
    nf = CASC_NF[bit]
    casc = mos(c, X_CASC, y_a, "pmos", CASC_W, CASC_L, nf, lvt=True, gate="top", straps=nf > 1)
    s0, d0 = L(casc["sd"][0]), L(casc["sd"][1])
    x_c, x_d = s0.center().x, d0.center().x
    y_land, y_mid = y_a - 0.5, y_a + CASC_W / 2
    y_bar = y_a + CASC_W + GATE_GAP + BAR_H / 2
    if nf == 1:
        rect(c, "met1", s0.left, y_land - 0.16, s0.right, s0.top)
        stack(c, x_d, y_mid, "met1", "met2")
    land = stack(c, x_c, y_land, "met1", "met3")
    stack(c, X_CASC + SD + CASC_L / 2, y_bar, "met1", "met3")          # vbpc

    # inverter: pmos in the well, nmos above the p-tap, gates on the b line
    x_b = X_INV + SD + INV_L / 2
    invp = mos(c, X_INV, y_a, "pmos", INVP_W, INV_L, 1, gate="top")
    ps, pd = L(invp["sd"][0]), L(invp["sd"][1])
    rect(c, "met1", ps.left, y_tap + 0.11, ps.right, ps.top)            # source to vdd
    wire(c, "met1", pd.center().x, y_mid, X_N, y_mid, 0.23)
    stack(c, X_N, y_mid, "met1", "met2")
    stack(c, x_b, y_bar, "met1", "met2")

    y_p = y_a + 2.05                                                    # p-tap strip
    y_n1 = y_p + TAP_H + 0.3
    invn = mos(c, X_INV, y_n1, "nmos", INVN_W, INV_L, 1, gate="top")
    ns, nd = L(invn["sd"][0]), L(invn["sd"][1])
    rect(c, "met1", ns.left, y_p + 0.11, ns.right, ns.top)              # source to vss
    y1 = y_n1 + INVN_W / 2
    wire(c, "met1", nd.center().x, y1, X_N, y1, 0.23)
    stack(c, X_N, y1, "met1", "met2")
    stack(c, x_b, y_n1 + INVN_W + GATE_GAP + BAR_H / 2, "met1", "met2")

    # steering: xg (d to vss, gate n) and xf (d to fold, gate b), sources on the d line
    y_n2 = y_n1 + INVN_W + GATE_GAP + BAR_H + 0.6
    xg = mos(c, x_d - SD / 2, y_n2, "nmos", STEER_W, STEER_L, 1, gate="top")
    gd = L(xg["sd"][1])
    rect(c, "met1", gd.left, y_p + 0.11, gd.right, gd.top)              # drain to vss
    stack(c, x_d, y_n2 + STEER_W / 2, "met1", "met2")
    yg = y_n2 + STEER_W + GATE_GAP + BAR_H / 2
    wire(c, "met1", L(xg["g"]).center().x, yg, X_N, yg, 0.26)
    stack(c, X_N, yg, "met1", "met2")

    y_n3 = y_n2 + STEER_W + 1.6
    xf = mos(c, x_d - SD / 2, y_n3, "nmos", STEER_W, STEER_L, 1, gate="bottom")
    fd = L(xf["sd"][1])
    stack(c, x_d, y_n3 + STEER_W / 2, "met1", "met2")
    yf = y_n3 - GATE_GAP - BAR_H / 2
    wire(c, "met1", L(xf["g"]).center().x, yf, x_b, yf, 0.26)
    stack(c, x_b, yf, "met1", "met2")
    y_fold = y_n3 + STEER_W + 0.8
    rect(c, "met1", fd.left, fd.bottom, fd.right, y_fold + 0.16)
    fold = stack(c, fd.center().x, y_fold, "met1", "met3")

    y_top = y_fold + 0.8
    wire(c, "met2", x_d, y_mid, x_d, y_n3 + STEER_W / 2, 0.3)          # d
    wire(c, "met2", X_N, y_mid, X_N, yg, 0.3)                           # n
    pin = rect(c, "met2", x_b - PIN_W / 2, y_bar, x_b + PIN_W / 2, y_top)   # b
    return {"land": land, "fold": fold, "pin": pin, "y_p": y_p, "y_fold": y_fold, "y_top": y_top,
            "y_bar": y_bar}


def draw_trimdac(cell, x=0.0, y=0.0, rot=0, mirror=False, labels=True):
    """Draws both DACs flat into cell: turned by rot degrees (a multiple of 90) after a
    mirror in x when mirror (rot=180, mirror=True puts the strip at the bottom edge), with
    the block's lower-left corner at (x, y). Returns {'box': DBox, 'pins': {name: (metal,
    DBox)}, 'grid': pattern()} in cell's coordinates. With labels, the pins are labelled
    in cell (purpose 5); the core may label them itself from 'pins' instead."""
    ly = cell.layout()
    tmp = ly.create_cell("coifa_trimdac_draw")
    info = _draw(tmp)
    t = db.DCplxTrans(1.0, (rot + 180) % 360 if mirror else rot, mirror, 0.0, 0.0)
    b = t * info["box"]
    t = db.DCplxTrans(x - b.left, y - b.bottom) * t
    it = t.to_itrans(ly.dbu)
    for li in ly.layer_indexes():
        cell.shapes(li).insert(tmp.shapes(li), it)
    ly.delete_cell(tmp.cell_index())
    pins = {k: (m, t * pb) for k, (m, pb) in info["pins"].items()}
    if labels:
        for name, (metal, pb) in info["pins"].items():
            px, py = _pin_point(name, pb)
            label(Canvas(cell, trans=t), metal, px, py, name)
    return {"box": t * info["box"], "pins": pins, "grid": info["grid"]}


def _draw(cell):
    """The block in cell, lower-left corner at (0, 0); pins in cell's coordinates."""
    x, y = 0.0, 0.0
    xs = [col * PITCH for col in range(COLS)]
    x_dl = xs[0] - DUMMY_GAP - UNIT_W
    x_outer = x_dl - DUMMY_EXT - RAIL_GAP - RAIL_W       # left edge of the rails and taps
    x_right = xs[-1] + UNIT_W + DUMMY_GAP + UNIT_W + DUMMY_EXT + RAIL_GAP + RAIL_W
    xc = (xs[0] + xs[-1] + UNIT_W) / 2
    x0, y0 = x_outer - WELL_EDGE, -0.2
    c = Canvas(cell, x - x0, y - y0)
    grid = pattern()
    nbands = ROWS + 2
    y_tap = nbands * BAND                                # the top tap strip

    pins = {}
    taps = [tap(c, "ntap", x_outer, b * BAND, x_right, b * BAND + TAP_H) for b in range(nbands + 1)]
    for xr in (x_outer, x_right - RAIL_W):
        rect(c, "met1", xr, 0.11, xr + RAIL_W, y_tap + TAP_H - 0.11)
    pins["vdd"] = ("met1", taps[-1])

    # the bands; tracks of each active row; vbt contacts, spines and line
    tracks, vbt_cols = {}, []
    for b in range(nbands):
        row = grid[b - 1] if 0 < b <= ROWS else None
        stubs, vbt, (g0, g1) = _band(c, b * BAND, row, xs)
        if row is None:
            if b == nbands - 1:
                y_vbt = (g0 + g1) / 2
            continue
        vbt_cols += vbt
        for t in range(2 * BITS):
            yt = g0 + TRACK_Y0 + t * TRACK_P
            wire(c, "met2", xs[0] + UNIT_W / 2 - 0.1, yt, xs[-1] + UNIT_W / 2 + 0.1, yt, TRACK_W)
            tracks.setdefault(t, []).append(yt)
        for col in stubs:
            dac, bit = row[col]
            stack(c, xs[col] + UNIT_W / 2, tracks[track_of(dac, bit)][-1], "met1", "met2")
    spines = [vc.center().x for vc in vbt_cols[:2]]
    for vc in vbt_cols:
        xv = vc.center().x
        for k in range(5):
            stack(c, xv, vc.bottom + 1.0 + k * (vc.height() - 2.0) / 4, "met1", "met2")
    g0_first = BAND + TAP_H + TAP_GAP + SD_LEN
    for xv in spines:
        wire(c, "met2", xv, g0_first + 0.5, xv, y_vbt, VBT_W)
    wire(c, "met2", spines[0], y_vbt, spines[1], y_vbt, VBT_W)

    # the strip: n-well over the cascodes, p-tap, slices
    y_a = y_tap + TAP_H + STRIP_Y0
    rect(c, "nwell", x0, y0, 2 * xc - x0, y_a + 1.75)
    out = {}
    for dac, mirror in (("p", False), ("n", True)):
        for bit in range(BITS):
            xs0 = xc - (BITS - bit) * SLICE
            sc = c.at(2 * xc - xs0, 0, mirror=True) if mirror else c.at(xs0, 0)
            out[(dac, bit)] = _slice(sc, bit, y_a, y_tap)
    any_slice = out[("p", 0)]
    y_p, y_fold, y_top, y_bar = any_slice["y_p"], any_slice["y_fold"], any_slice["y_top"], any_slice["y_bar"]
    ptap = tap(c, "ptap", x_outer, y_p, 2 * xc - x_outer, y_p + TAP_H)
    pins["vss"] = ("met1", ptap)
    wire(c, "met3", xs[0], y_bar, xs[-1] + UNIT_W, y_bar, 0.4)           # vbpc
    xbp = xc + CENTRE_STUB
    stack(c, xbp, y_bar, "met2", "met3")
    pins["vbpc"] = ("met2", rect(c, "met2", xbp - PIN_W / 2, y_bar, xbp + PIN_W / 2, y_top))
    xbt = xc - CENTRE_STUB
    pins["vbt"] = ("met2", rect(c, "met2", xbt - PIN_W / 2, y_vbt, xbt + PIN_W / 2, y_top))

    for (dac, bit), s in out.items():
        # the strap from the lowest track of the net to the cascode's source
        land = c.to_local(s["land"])
        xs_ = land.center().x
        ys = tracks[track_of(dac, bit)]
        wire(c, "met3", xs_, ys[0], xs_, land.center().y, STRAP_W)
        for yt in ys:
            stack(c, xs_, yt, "met2", "met3")
        pins[f"trim{dac}{bit}"] = ("met2", s["pin"])
    for dac, side in (("p", -1), ("n", 1)):
        folds = [c.to_local(out[(dac, bit)]["fold"]) for bit in range(BITS)]
        inner = max(f.right for f in folds) if side < 0 else min(f.left for f in folds)
        edge = x0 if side < 0 else 2 * xc - x0
        pins[f"fold{dac}"] = ("met3", wire(c, "met3", edge + 0.25 * -side, y_fold, inner, y_fold, FOLD_W))

    return {"box": box(x, y, x + 2 * (xc - x0), y + y_top - y0), "pins": pins, "grid": grid}


def _pin_point(name, b):
    """Where a pin's label goes: the top end of a vertical pin, the outer end of a fold."""
    if name.startswith("trim") or name in ("vbt", "vbpc"):
        return b.center().x, b.top - 0.15
    if name == "foldp":
        return b.left + 0.25, b.center().y
    if name == "foldn":
        return b.right - 0.25, b.center().y
    return b.left + 1.0, b.center().y


def main(path="build/gds/coifa_trimpair.gds"):
    ly, top = new_layout("coifa_trimpair")
    info = draw_trimdac(top)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    ly.write(path)
    b = info["box"]
    print(f"{path}: {b.width():.2f} x {b.height():.2f} um")
    for name, (metal, pb) in sorted(info["pins"].items()):
        print(f"  {name:8s} {metal} {pb}")


if __name__ == "__main__":
    main(*sys.argv[1:])

"""coifa_bias: the bias generator, drawn flat with klayout.db.

python3 layout/coifa_bias.py [out.gds] writes build/layout/coifa_bias.gds by default.
The trim reference units fill the middle rows of an array drawn as the DAC's. Above it lie
the NMOS and PMOS rows with a channel of bias lines between them, and the replica's
resistors in a bank beside the rows.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import write_gds  # noqa: E402
from devices import Canvas, box, label, new_layout, rect, res_high_po, stack, tap, wire  # noqa: E402
from devices import NWELL_NTAP, NWELL_PDIFF, TAP_H  # noqa: E402
import trimdac  # noqa: E402
from stage1 import down_to, finger_row, row_length, strap  # noqa: E402
from trimdac import BAND, COLS, DUMMY_EXT, DUMMY_GAP, PITCH, RAIL_GAP, RAIL_W, ROWS, WELL_EDGE  # noqa: E402

# the bias schematic's devices: type, width, length (um), and fingers where the schematic gives them
SIZES = {
    "xref": ("nfet_01v8", 60.0, 6.0),
    "xmirp": ("nfet_01v8", 60.0, 6.0),
    "xmirpc": ("nfet_01v8", 60.0, 6.0),
    "xrefp": ("pfet_01v8", 20.0, 1.0),
    "xcopc": ("pfet_01v8", 20.0, 1.0),
    "xdioc": ("nfet_01v8", 1.6, 1.7),
    "xloadc": ("pfet_01v8_lvt", 6.6, 1.0),
    "xcasc": ("pfet_01v8_lvt", 24.0, 1.0),
    "xmirt": ("nfet_01v8_lvt", 5.8, 1.0, 2),
    "xunit": ("pfet_01v8", 0.8, 20.0),
    "xdegc": ("res_high_po", 2.0, 36.0),
    "xgap": ("res_high_po", 2.0, 36.0),
    "xgap3": ("res_high_po", 2.0, 72.0),
}
UNITS = 512

# fingers stay in the model bin of the schematic's device (7 um and wider for the wide ones),
# because the extracted netlist is simulated finger by finger
MAX_FINGER_W = 12.0   # widest finger of a lone device
GROUP_FINGER_W = {"nmos": 15.0, "pmos": 10.0}   # widest finger in the matched groups
GROUP_STEP = {"nmos": 4, "pmos": 2}   # fingers a device: whole ABBA units, or one unit a device
TAP_GAP = 1.05        # tap strip to a diffusion whose gate bars face it
DEVICE_GAP = 2.0      # diffusion to diffusion in a row, room for a riser
STRIP_GAP = 1.5       # array n-well to the p-tap of the nmos row
LINE_W, LINE_P = 0.4, 0.8          # channel lines (met2)
STRAP_W = 0.4         # drain straps (met2)
GROUP_STRAP_W, GROUP_STRAP_P = 0.32, 0.5   # the nmos group's three straps, for fingers down to 1.5 um
RISER_W = 0.4         # met3 risers
STUB_W = 0.3          # met1 gate stubs
RES_PITCH = 3.4       # resistor bank rows
RES_GAP = 1.4         # poly gap in the bank (rpm spacing 0.84 plus rpm)
RES_HEAD = 2.16
CHANNEL = ["ibias", "vbnc", "vbp", "vbpc", "vbpl"]   # channel lines from the bottom


def device(name):
    kind, w, l = SIZES[name][:3]
    return kind, w, l


def fingers(w, widest, step=1):
    """Finger count for a width: the fewest fingers, in multiples of step, none wider than widest."""
    return step * max(1, math.ceil(w / (step * widest) - 1e-9))


def finger_w(w, nf):
    return round(w / nf / 0.005) * 0.005


def matched(names, kind):
    """Per-finger width, length and fingers of a device of a matched group, checked for one size."""
    sizes = {SIZES[n] for n in names}
    if len(sizes) != 1:
        raise ValueError(f"{', '.join(names)} are drawn as one matched group and must have one size")
    _, w, l = device(names[0])
    nf = fingers(w, GROUP_FINGER_W[kind], GROUP_STEP[kind])
    if w / nf < 1.5:
        raise ValueError(f"{names[0]}: fingers under 1.5 um leave no room for the drain straps")
    return finger_w(w, nf), l, nf


def single(name):
    _, w, l = device(name)
    nf = SIZES[name][3] if len(SIZES[name]) > 3 else fingers(w, MAX_FINGER_W)
    return finger_w(w, nf), l, nf


def group_order(count, units):
    """Units of two fingers in mirrored order (ABCCBA ...), so each device shares the centroid,
    and one unit of each device side by side for an odd count."""
    letters = "ABC"[:count]
    return (letters + letters[::-1]) * (units // 2) + (letters if units % 2 else "")


def group_row(c, x, y, kind, w, l, nets, units, dummy, gate, gates_down):
    """A matched group of two-finger units between a dummy finger at each end, all on one gate.
    Returns the row with the drain columns of each device and the source columns."""
    order = group_order(len(nets), units)
    gates = [dummy] + [gate] * (2 * len(order)) + [dummy]
    row = finger_row(c, x, y, kind, w, l, gates, lvt=False, bottom=(dummy,) if not gates_down else (gate,))
    cols = row["cols"]
    row["drains"] = {net: [cols[2 * k + 2] for k, u in enumerate(order) if nets[u] == net] for net in nets.values()}
    row["sources"] = [cols[0], cols[-1]] + cols[1:-1:2]
    row["gate"] = [b for n, b in row["bars"] if n == gate][0]
    row["dummies"] = [b for n, b in row["bars"] if n == dummy]
    return row


def riser(c, x, y1, y2):
    """A met3 riser from a met2 strap at y1 to a met2 line at y2."""
    stack(c, x, y1, "met2", "met3")
    stack(c, x, y2, "met2", "met3")
    wire(c, "met3", x, y1, x, y2, RISER_W)


def stub(c, bar, y):
    """A met1 gate stub from a bar's pad to a channel line, with its via."""
    xs = bar.center().x
    rect(c, "met1", xs - STUB_W / 2, min(bar.center().y, y), xs + STUB_W / 2, max(bar.center().y, y))
    stack(c, xs, y, "met1", "met2")
    return xs


def lying(c, x, y, w, l):
    """A res_high_po along x from x, centred on y. Returns its met1 ends, left and right."""
    r = res_high_po(c.at(x + l + 2 * RES_HEAD, y - w / 2, rot=90), 0, 0, w, l, RES_HEAD)
    return {"left": c.to_local(r["b"]), "right": c.to_local(r["a"])}


def up_to(c, boxes, y):
    for b in boxes:
        rect(c, "met1", b.left, b.bottom, b.right, y)


def draw_reference(c):
    """The reference units in the DAC's array, the unused sites and a ring as dummies.
    Returns the vbt spines, the top n-tap and the edges (local)."""
    if device("xunit")[1:] != (trimdac.UNIT_W, trimdac.UNIT_L):
        raise ValueError("the reference units are drawn as the dac's unit and must have its size")
    if UNITS % COLS or not 0 < UNITS <= ROWS * COLS:
        raise ValueError(f"the reference fills whole rows of {COLS} sites")
    used = UNITS // COLS
    first = (ROWS - used) // 2
    xs = [col * PITCH for col in range(COLS)]
    x_dl = xs[0] - DUMMY_GAP - trimdac.UNIT_W
    x_outer = x_dl - DUMMY_EXT - RAIL_GAP - RAIL_W
    x_right = xs[-1] + trimdac.UNIT_W + DUMMY_GAP + trimdac.UNIT_W + DUMMY_EXT + RAIL_GAP + RAIL_W
    nbands = ROWS + 2
    y_tap = nbands * BAND

    taps = [tap(c, "ntap", x_outer, b * BAND, x_right, b * BAND + TAP_H) for b in range(nbands + 1)]
    for xr in (x_outer, x_right - RAIL_W):
        rect(c, "met1", xr, 0.11, xr + RAIL_W, y_tap + TAP_H - 0.11)
    rect(c, "nwell", x_outer - WELL_EDGE, -0.2, x_right + WELL_EDGE, y_tap + TAP_H + WELL_EDGE)

    # bands: dummy rows at the edges and wherever the reference leaves sites unused
    vbt_cols = []
    for b in range(nbands):
        active = first < b <= first + used
        row = [("ref", 0)] * COLS if active else None
        stubs, vbt, (g0, g1) = trimdac._band(c, b * BAND, row, xs)
        if b == nbands - 1:
            y_top_line = (g0 + g1) / 2
        if not active:
            continue
        vbt_cols += vbt
        y_track = g0 + trimdac.TRACK_Y0
        xa, xb = vbt[0].center().x, vbt[1].center().x
        wire(c, "met2", xa, y_track, xb, y_track, trimdac.TRACK_W)
        for col in stubs:
            stack(c, xs[col] + trimdac.UNIT_W / 2, y_track, "met1", "met2")
    spines = [vbt_cols[0].center().x, vbt_cols[1].center().x]
    for vc in vbt_cols:
        for k in range(5):
            stack(c, vc.center().x, vc.bottom + 1.0 + k * (vc.height() - 2.0) / 4, "met1", "met2")
    y_low = min(vc.bottom for vc in vbt_cols) + 0.5
    wire(c, "met2", spines[1], y_low, spines[1], y_top_line, trimdac.VBT_W)
    wire(c, "met2", spines[0], y_top_line, spines[1], y_top_line, trimdac.VBT_W)
    return {"spines": spines, "y_low": y_low, "top_tap": taps[-1], "x_outer": x_outer, "x_right": x_right,
            "top": y_tap + TAP_H + WELL_EDGE}


def draw_bias(cell):
    c = Canvas(cell, DUMMY_GAP + trimdac.UNIT_W + DUMMY_EXT + RAIL_GAP + RAIL_W + WELL_EDGE, 0.2)
    array = draw_reference(c)
    x_spine = array["spines"][0]
    ports = {}

    # nmos row: the trim copy, the reference group, the weak diode
    wn, ln, nfn = matched(["xref", "xmirp", "xmirpc"], "nmos")
    wt, lt, nft = single("xmirt")
    wd, ld, nfd = single("xdioc")
    y_ptap = array["top"] + STRIP_GAP
    y_n = y_ptap + TAP_H + TAP_GAP
    x_mt = x_spine + 1.5
    x_grp = x_mt + row_length(nft, lt) + DEVICE_GAP
    grp_len = row_length(3 * nfn + 2, ln)
    x_a = x_grp - DEVICE_GAP / 2
    x_b = x_grp + grp_len + 0.8
    x_c = x_b + 1.0
    x_dio = x_c + 1.2
    x_nend = x_dio + row_length(nfd, ld)
    ptap = c.to_local(tap(c, "ptap", x_spine + 0.6, y_ptap, x_nend + 0.5, y_ptap + TAP_H))
    ports["vss"] = ("met1", ptap)

    mirt = finger_row(c, x_mt, y_n, "nmos", wt, lt, ["ibias"] * nft, lvt=True)
    grp = group_row(c, x_grp, y_n, "nmos", wn, ln, {"A": "ibias", "B": "vbp", "C": "vbpc"}, nfn // 2,
                    "vss", "ibias", gates_down=False)
    dio = finger_row(c, x_dio, y_n, "nmos", wd, ld, ["vbnc"] * nfd)
    down_to(c, grp["sources"] + grp["dummies"] + mirt["cols"][0::2] + dio["cols"][0::2], ptap.center().y)
    y_bars = y_n + max(wn, wt, wd) + 0.25 + 0.4

    # a second p-tap above the gate bars, li only under the gate stubs and tied to the first at the
    # left end, keeps the group's wide fingers within 15 um of a p-tap (LU.2)
    top = c.to_local(tap(c, "ptap", x_spine + 0.6, y_bars + 0.5, x_nend + 0.5, y_bars + 0.5 + TAP_H, metal=False))
    rect(c, "li", x_spine + 0.6, ptap.bottom, x_spine + 0.9, top.top)
    y_line = {net: y_bars + 0.8 + k * LINE_P for k, net in enumerate(CHANNEL)}
    ends = {net: [] for net in CHANNEL}

    # nmos drains: the trim copy to the vbt spine, the group through risers, the diode to its gate
    y_mt = y_n + wt / 2
    strap(c, mirt["cols"][1::2], y_mt, STRAP_W, x1=x_spine)
    wire(c, "met2", x_spine, array["y_low"], x_spine, y_mt, trimdac.VBT_W)
    for net, k, xr in (("ibias", -1, x_a), ("vbp", 0, x_b), ("vbpc", 1, x_c)):
        ys = y_n + wn / 2 + k * GROUP_STRAP_P
        strap(c, grp["drains"][net], ys, GROUP_STRAP_W, x1=xr)
        riser(c, xr, ys, y_line[net])
        ends[net].append(xr)
    for col in dio["cols"][1::2]:
        bar = dio["bars"][0][1]
        rect(c, "met1", bar.center().x, col.top - 0.2, col.right, bar.top)
    ends["ibias"] += [stub(c, mirt["bars"][0][1], y_line["ibias"]), stub(c, grp["gate"], y_line["ibias"])]
    ends["vbnc"].append(stub(c, dio["bars"][0][1], y_line["vbnc"]))

    # pmos row: the reference and its copy as one group, the replica load and cascode
    wp, lp, nfp = matched(["xrefp", "xcopc"], "pmos")
    wl, ll, nfl = single("xloadc")
    wc, lc, nfc = single("xcasc")
    y_p = y_line[CHANNEL[-1]] + 0.8 + 0.4 + 0.25
    x_pg = x_grp + 3.0
    x_pa = x_pg - 0.8
    x_pb = x_pg + row_length(2 * nfp + 2, lp) + 0.8
    x_load = x_pb + 1.2
    x_casc = x_load + row_length(nfl, ll) + DEVICE_GAP
    x_vr = x_casc + row_length(nfc, lc) + 1.0
    pgrp = group_row(c, x_pg, y_p, "pmos", wp, lp, {"A": "vbp", "B": "vbnc"}, nfp // 2, "vdd", "vbp",
                     gates_down=True)
    load = finger_row(c, x_load, y_p, "pmos", wl, ll, ["vbpl"] * nfl, lvt=True, bottom=("vbpl",))
    casc = finger_row(c, x_casc, y_p, "pmos", wc, lc, ["vbpc"] * nfc, lvt=True, bottom=("vbpc",))
    y_ntap = y_p + max(wp, wl, wc) + TAP_GAP
    ntap = c.to_local(tap(c, "ntap", x_pa - 0.5, y_ntap, x_vr + 0.5, y_ntap + TAP_H, well=False))
    c.rect("nwell", box(x_pa - 0.5 - NWELL_NTAP, y_p - NWELL_PDIFF, x_vr + 0.5 + NWELL_NTAP,
                        y_ntap + TAP_H + NWELL_NTAP))
    up_to(c, pgrp["sources"] + pgrp["dummies"], ntap.center().y)
    for net, frac, xr in (("vbp", 0.3, x_pa), ("vbnc", 0.7, x_pb)):
        ys = y_p + frac * wp
        strap(c, pgrp["drains"][net], ys, STRAP_W, x1=xr)
        riser(c, xr, ys, y_line[net])
        ends[net].append(xr)
    ends["vbp"].append(stub(c, pgrp["gate"], y_line["vbp"]))
    ends["vbpl"].append(stub(c, load["bars"][0][1], y_line["vbpl"]))
    ends["vbpc"].append(stub(c, casc["bars"][0][1], y_line["vbpc"]))

    # resistor bank beside the rows, each resistor lying along x: xgap3 at the bottom, then
    # xgap1 and xgap2, xdegc5 and xdegc4, xdegc2 and xdegc3, xdegc1
    _, wr, lr = device("xgap")
    _, w3, l3 = device("xgap3")
    _, wdg, ldg = device("xdegc")
    x_bank = max(x_nend, x_vr) + 1.5
    span = lr + 2 * RES_HEAD
    row_w = span + ldg + 2 * RES_HEAD + RES_GAP
    if l3 + 2 * RES_HEAD > row_w:
        raise ValueError("xgap3 is drawn in a bank row and must not be longer than two of the others")
    y_row = [y_n + 1.0 + k * RES_PITCH for k in range(5)]
    gap3 = lying(c, x_bank, y_row[0], w3, l3)
    gap1 = lying(c, x_bank, y_row[1], wr, lr)
    gap2 = lying(c, x_bank + span + RES_GAP, y_row[1], wr, lr)
    deg5 = lying(c, x_bank, y_row[2], wdg, ldg)
    deg4 = lying(c, x_bank + row_w - ldg - 2 * RES_HEAD, y_row[2], wdg, ldg)
    deg2 = lying(c, x_bank, y_row[3], wdg, ldg)
    deg3 = lying(c, x_bank + row_w - ldg - 2 * RES_HEAD, y_row[3], wdg, ldg)
    deg1 = lying(c, x_bank, y_row[4], wdg, ldg)

    # chain joins, in a row or between rows at the bank's edges
    for p, q in ((gap1["right"], gap2["left"]), (deg5["right"], deg4["left"]), (deg2["right"], deg3["left"]),
                 (deg4["right"], deg3["right"]), (deg2["left"], deg1["left"])):
        rect(c, "met1", min(p.left, q.left), min(p.bottom, q.bottom), max(p.right, q.right), max(p.top, q.top))
    p, q = gap2["right"], gap3["right"]
    rect(c, "met1", p.left, q.bottom, p.right, p.top)
    rect(c, "met1", q.left, q.bottom, p.right, q.top)

    # vbpl and rc5 across from the pmos row, vbpc up to the channel
    y_rc6, y_rc5, y_vbpl = y_p + 0.4, y_p + 1.2, y_p + 2.0
    strap(c, load["cols"][1::2] + casc["cols"][0::2], y_rc6, STRAP_W)
    for cols, y_strap, end, dx in ((casc["cols"][1::2], y_vbpl, gap1["left"], -0.5),
                                   (load["cols"][0::2], y_rc5, deg5["left"], 0.5)):
        xe = end.center().x + dx
        strap(c, cols, y_strap, STRAP_W, x2=xe)
        stack(c, xe, y_strap, "met2", "met3")
        stack(c, xe, end.center().y, "met1", "met3")
        wire(c, "met3", xe, y_strap, xe, end.center().y, RISER_W)
    riser(c, x_vr, y_vbpl, y_line["vbpl"])
    ends["vbpl"].append(x_vr)
    x_pc, end = x_bank - 0.75, gap3["left"]
    rect(c, "met1", x_pc - 0.3, end.bottom, end.right, end.top)
    stack(c, x_pc, end.center().y, "met1", "met3")
    wire(c, "met3", x_pc, end.center().y, x_pc, y_line["vbpc"], RISER_W)
    stack(c, x_pc, y_line["vbpc"], "met2", "met3")
    ends["vbpc"].append(x_pc)

    # channel lines
    risers = [x_a, x_b, x_c, x_pa, x_pb, x_vr, x_pc]
    for i, xa in enumerate(risers):
        if any(abs(xa - xb) < 1.0 for xb in risers[i + 1:]):
            raise ValueError("two risers of the channel meet; move a device")
    for net in CHANNEL:
        x1, x2 = min(ends[net]), max(ends[net])
        line = wire(c, "met2", x1, y_line[net], x2, y_line[net], LINE_W)
        if net != "vbpl":
            ports[net] = ("met2", c.to_local(line))

    # vdd: the array's top tap, the pmos well's tap and the bank's end, by a met2 spine at the left
    top_tap = c.to_local(array["top_tap"])
    x_vdd = array["x_outer"] + RAIL_W / 2
    y_nt = ntap.center().y
    stack(c, x_vdd, top_tap.center().y, "met1", "met2")
    wire(c, "met2", x_vdd, top_tap.center().y, x_vdd, y_nt, 0.6)
    stack(c, ntap.left + 0.3, y_nt, "met1", "met2")
    end = deg1["right"]
    rect(c, "met1", end.center().x - 0.3, end.center().y, end.center().x + 0.3, y_nt + 0.3)
    stack(c, end.center().x, y_nt, "met1", "met2")
    wire(c, "met2", x_vdd, y_nt, end.center().x, y_nt, 0.6)
    ports["vdd"] = ("met1", top_tap)
    ports["vbt"] = ("met2", box(x_spine - 0.2, y_mt - 3.0, x_spine + 0.2, y_mt - 1.0))

    for name, (metal, b) in ports.items():
        x, y = b.center().x, b.center().y
        if b.width() > b.height():
            x = b.left + 0.3
        label(c, metal, x, y, name)
    return ports


def main(path="build/layout/coifa_bias.gds"):
    ly, top = new_layout("coifa_bias")
    draw_bias(top)
    write_gds(ly, top, path)


if __name__ == "__main__":
    main(*sys.argv[1:])

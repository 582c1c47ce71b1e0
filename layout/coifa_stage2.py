"""coifa_stage2, the Miller output stage, drawn with klayout.db.

python3 layout/coifa_stage2.py [out.gds] writes build/layout/coifa_stage2.gds by default.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import write_gds  # noqa: E402
from devices import (Canvas, box, cap_mim, label_ports, mos, new_layout, rect, res_high_po, stack,  # noqa: E402
                     tap, wire, BAR_H, GATE_GAP, NWELL_NTAP, SD, TAP_H)

# the stage-2 schematic's devices: type, total width, length, fingers (um)
SIZES = {
    "xsource": ("pfet_01v8", 500.0, 1.0, 20),
    "xdriver": ("nfet_01v8", 50.0, 0.5, 5),
    "xzero": ("res_high_po", 1.0, 5.0, 1),
    "xmiller": ("cap_mim_m3_1", 42.0, 42.0, 1),
}

# net of the miller capacitor's met4 plate, its first pin; the met3 plate is out
MILLER_TOP = "zero"

SIDE_GAP = 0.4        # n-tap strip to the source's diffusion edge
WELL_GAP = 1.0        # source well to the driver's diffusion
DEVICE_GAP = 1.5      # driver diffusion to the resistor poly
CAP_CLEAR = 2.0       # capm to the resistor's met3 landing (Magic: capm to met3 1.34)
RES_HEAD = 2.16       # resistor contact heads
LINE_W = 0.4          # v1, vbp and out lines
RISER_W = 0.6         # met4 plate tab
SOURCE_Y = 2.0        # source diffusion, above the vbp line
DRIVER_Y = 1.4        # driver diffusion, above its source strap


def finger(name):
    kind, w, l, nf = SIZES[name]
    return round(w / nf, 3), l, nf


def row_length(nf, l):
    return nf * l + (nf + 1) * SD


def draw_stage2(cell):
    c = Canvas(cell)
    wp, lp, np_ = finger("xsource")
    wn, ln, nn = finger("xdriver")
    _, wr, lr, _ = SIZES["xzero"]
    _, cap_w, cap_h, _ = SIZES["xmiller"]
    ports = {}

    # source in its own well, n-taps on three sides
    x_tap_l = NWELL_NTAP
    x_p = x_tap_l + TAP_H + SIDE_GAP
    len_p = row_length(np_, lp)
    x_tap_r = x_p + len_p + SIDE_GAP
    y_top = SOURCE_Y + wp + 1.0
    well = box(0, SOURCE_Y - NWELL_NTAP, x_tap_r + TAP_H + NWELL_NTAP, y_top + TAP_H + NWELL_NTAP)
    c.rect("nwell", well)
    vdd_strip = tap(c, "ntap", x_tap_l, y_top, x_tap_r + TAP_H, y_top + TAP_H, well=False)
    for x in (x_tap_l, x_tap_r):
        side = tap(c, "ntap", x, SOURCE_Y, x + TAP_H, y_top - 0.7, well=False)
        rect(c, "met1", side.left, side.bottom, side.right, vdd_strip.top)
    source = mos(c, x_p, SOURCE_Y, "pmos", wp, lp, np_, gate="bottom", straps=True)
    s = source["s"]
    rect(c, "met1", s.left, s.bottom, s.right, vdd_strip.center().y)

    # vbp from the gate bar out to the left edge
    g = source["g"]
    y_vbp = g.center().y
    ports["vbp"] = ("met1", wire(c, "met1", LINE_W / 2, y_vbp, g.right, y_vbp, LINE_W))

    # driver beside the well, sources down to the p-tap strip
    x_n = well.right + WELL_GAP
    len_n = row_length(nn, ln)
    driver = mos(c, x_n, DRIVER_Y, "nmos", wn, ln, nn, gate="top", straps=True)

    # nulling resistor beside the driver, its v1 head level with the driver's gate bar
    x_r = x_n + len_n + DEVICE_GAP
    y_v1 = DRIVER_Y + wn + GATE_GAP + BAR_H / 2
    y_r = y_v1 - (RES_HEAD + lr + RES_HEAD - 0.08 - 1.0)
    res = res_high_po(c, x_r, y_r, wr, lr, RES_HEAD)
    x_res = x_r + wr / 2
    heads = {"zero": res["a"].center().y, "v1": res["b"].center().y}
    g = driver["g"]
    ports["v1"] = ("met1", wire(c, "met1", g.left, y_v1, x_res, y_v1, LINE_W))

    # miller capacitor beside the resistor, its met4 plate to the head of MILLER_TOP
    x_cap = x_r + wr + 0.2 + CAP_CLEAR
    cap = cap_mim(c, x_cap, DRIVER_Y - 0.4, cap_w, cap_h)
    y_plate = heads[MILLER_TOP]
    stack(c, x_res, y_plate, "met1", "met4")
    rect(c, "met4", x_res, y_plate - RISER_W / 2, cap["top"].left + 0.5, y_plate + RISER_W / 2)

    # out: source drains, driver drains, the capacitor's met3 plate
    y_out_p = source["d"].center().y
    y_out_n = driver["d"].center().y
    x_out = (well.right + x_n) / 2
    wire(c, "met2", source["d"].left, y_out_p, x_out, y_out_p, LINE_W)
    ports["out"] = ("met2", wire(c, "met2", x_out, y_out_n, x_out, y_out_p, LINE_W))
    x_via = x_cap - 0.9
    wire(c, "met2", x_out, y_out_n, x_via, y_out_n, LINE_W)
    stack(c, x_via, y_out_n, "met2", "met3")
    # the met3 plate is widened over its full height to take the via, since Magic counts a
    # narrow tab within 1.34 um of capm as unrelated met3
    bottom = cap["bottom"]
    rect(c, "met3", x_via - 0.3, bottom.bottom, bottom.left + 0.1, bottom.top)

    # p-tap strip under the driver, the resistor and the capacitor
    vss_strip = tap(c, "ptap", x_tap_l, 0.0, bottom.right, TAP_H)
    s = driver["s"]
    rect(c, "met1", s.left, vss_strip.center().y, s.right, s.top)

    ports["vdd"] = ("met1", vdd_strip)
    ports["vss"] = ("met1", vss_strip)
    return ports


def port_point(name, b):
    if name == "out":
        return b.center().x, b.top - 0.3
    return b.left + 0.3, b.center().y


def main(path="build/layout/coifa_stage2.gds"):
    ly, top = new_layout("coifa_stage2")
    ports = draw_stage2(top)
    label_ports(top, ports, port_point)
    write_gds(ly, top, path)


if __name__ == "__main__":
    main(*sys.argv[1:])

"""coifa_core: the first stage above both trim DACs, drawn flat with klayout.db.

python3 layout/coifa_core.py [out.gds] writes build/layout/coifa_core.gds by default.
The DAC array's strip faces the stage, so the fold, vbt and vbpc pins meet it across a
channel that also carries the trim bits out to the side edges.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import write_gds  # noqa: E402
from devices import Canvas, box, label, new_layout, rect, snap, stack, wire  # noqa: E402
import trimdac  # noqa: E402
from stage1 import (BUS_W, ENTRY_Y, LINE_W, RAIL_W, RISER_W, VDD_EDGE, VSS_EDGE,  # noqa: E402
                    draw_stage1, port_point)
from trimdac import BITS, draw_trimdac  # noqa: E402

MARGIN = 4.0          # core edge to the array, room for the supply verticals
TRACK_Y0 = 1.0        # array top to the lowest channel track
TRACK_P = 1.0
STAGE_GAP = 0.8       # highest track to the stage's bottom


def draw_core(cell):
    c = Canvas(cell)
    dac = draw_trimdac(cell, MARGIN, 0.0, labels=False)
    pins = dac["pins"]
    array = dac["box"]
    axis = snap(array.center().x)
    width = 2 * axis
    y_edge = array.top
    ports = {}

    # channel: the p side's tracks go left and the n side's right. vbt and vbpc share the
    # level next to the fold lines, so that each fold line has a bias track beside it.
    levels = {"vbpc": 0, "vbt": 0}
    for bit in range(BITS):
        levels[f"trimp{bit}"] = levels[f"trimn{bit}"] = 1 + bit
    y_track = {name: y_edge + TRACK_Y0 + level * TRACK_P for name, level in levels.items()}
    for name, yt in y_track.items():
        pin = pins[name][1]
        xp = pin.center().x
        rect(c, "met2", pin.left, pin.top - 0.2, pin.right, yt)
        stack(c, xp, yt, "met2", "met3")
        if name == "vbt" or name.startswith("trimp"):
            ports[name] = ("met3", wire(c, "met3", LINE_W / 2, yt, xp, yt, LINE_W))
        else:
            ports[name] = ("met3", wire(c, "met3", xp, yt, width - LINE_W / 2, yt, LINE_W))
    y_stage = max(y_track.values()) + STAGE_GAP + LINE_W / 2

    # fold risers: from the inner end of each fold line, between it and the nearest bit pin
    inner = {"foldp": pins["foldp"][1].right, "foldn": pins["foldn"][1].left}
    nearest = pins[f"trimp{BITS - 1}"][1].left
    x_riser = snap((inner["foldp"] + nearest) / 2)
    fold_x = snap(axis - x_riser)
    for name, s in (("foldp", -1), ("foldn", 1)):
        line = pins[name][1]
        xr = axis + s * fold_x
        yf = line.center().y
        rect(c, "met3", min(inner[name], xr - s * 0.3), line.bottom, max(inner[name], xr - s * 0.3), line.top)
        stack(c, xr, yf, "met2", "met3")
        wire(c, "met2", xr, yf, xr, y_stage + ENTRY_Y, LINE_W)

    stage = draw_stage1(cell, axis, y_stage, axis, fold_x=fold_x)
    for name in ("gp", "gn", "v1", "vbp", "vbn", "vbnc", "vdd", "vss"):
        ports[name] = stage["ports"][name]

    # vbpc from its pin to the stage's met4 riser on the axis
    x0, y0 = pins["vbpc"][1].center().x, y_track["vbpc"]
    stack(c, x0, y0, "met3", "met4")
    wire(c, "met4", x0, y0, axis, y0, RISER_W)
    wire(c, "met4", axis, y0, axis, y_stage + ENTRY_Y, RISER_W)

    # supplies: the array's vss bus and vdd rails to the stage's verticals on both sides
    vss_bus = pins["vss"][1]
    y_vdd = pins["vdd"][1].bottom - BUS_W
    rail = trimdac.WELL_EDGE + trimdac.RAIL_W / 2
    for s in (-1, 1):
        x_vss = axis + s * (axis - VSS_EDGE)
        x_vdd = axis + s * (axis - VDD_EDGE)
        x_bus = vss_bus.left + 0.3 if s < 0 else vss_bus.right - 0.3
        yb = vss_bus.center().y
        wire(c, "met1", x_vss, yb, x_bus, yb, vss_bus.height())
        stack(c, x_vss, yb, "met1", "met2", 2, 2)
        wire(c, "met2", x_vss, yb, x_vss, y_stage, RAIL_W)
        x_rail = array.left + rail if s < 0 else array.right - rail
        wire(c, "met1", x_vdd, y_vdd, x_rail, y_vdd, BUS_W)
        stack(c, x_vdd, y_vdd, "met1", "met2", 2, 2)
        wire(c, "met2", x_vdd, y_vdd, x_vdd, y_stage, RAIL_W)

    for name, (metal, b) in ports.items():
        label(c, metal, *port_point(name, b, axis), name)
    return {"box": box(0, array.bottom, width, y_stage + stage["height"]), "ports": ports,
            "stage_y": y_stage, "array": array}


def main(path="build/layout/coifa_core.gds"):
    ly, top = new_layout("coifa_core")
    info = draw_core(top)
    write_gds(ly, top, path)
    print(f"  array {info['array']}, stage 1 from y = {info['stage_y']:.2f}")
    for name, (metal, pb) in sorted(info["ports"].items()):
        print(f"  {name:8s} {metal} {pb}")


if __name__ == "__main__":
    main(*sys.argv[1:])

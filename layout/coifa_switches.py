"""coifa_switches, the input, calibration-shunt and hold gates, drawn with klayout.db.

python3 layout/coifa_switches.py [out.gds] writes build/layout/coifa_switches.gds by default.
The gp gates are drawn left of the axis and the gn gates mirrored to the right of it, the
hold gate outermost on the gn side. The drive gates are the kit's cells, placed from its GDS
in one row on the axis between the NMOS and PMOS rows.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import write_gds  # noqa: E402
from devices import Canvas, box, label_ports, mos, new_layout, rect, stack, tap, wire, SD, TAP_H  # noqa: E402

# the switch schematic's devices: type, total width, length, fingers (um)
SIZES = {
    "xsnp": ("nfet_01v8", 40.0, 0.15, 8),
    "xspp": ("pfet_01v8", 20.0, 0.15, 4),
    "xsnn": ("nfet_01v8", 40.0, 0.15, 8),
    "xspn": ("pfet_01v8", 20.0, 0.15, 4),
    "xhnp": ("nfet_01v8", 40.0, 0.15, 8),
    "xhpp": ("pfet_01v8", 20.0, 0.15, 4),
    "xhnn": ("nfet_01v8", 40.0, 0.15, 8),
    "xhpn": ("pfet_01v8", 20.0, 0.15, 4),
    "xfn": ("nfet_01v8", 40.0, 0.15, 8),
    "xfp": ("pfet_01v8", 20.0, 0.15, 4),
}

# each side's gates: (nmos, pmos, nmos gate net, pmos gate net, far terminal), axis outwards
SIDES = {
    "p": [("xhnp", "xhpp", "cald", "calb", "vcm"), ("xsnp", "xspp", "calb", "cald", "inp")],
    "n": [("xhnn", "xhpn", "shunt", "shuntb", "vcm"), ("xsnn", "xspn", "calb", "cald", "inn"),
          ("xfn", "xfp", "holdon", "holdb", "out")],
}

# drive gates from left to right, with each pin's net and the channels that it reaches;
# xcalb's output sits on the axis
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
DRIVES = [
    ("xholdon", "inv_2", {"A": ("holdb", "upper"), "Y": ("holdon", "lower")}),
    ("xholdb", "nand2_2", {"A": ("cald", "lower"), "B": ("hold", "lower"), "Y": ("holdb", "upper")}),
    ("xcalb", "inv_2", {"A": ("cal", "lower"), "Y": ("calb", "lower")}),
    ("xcald", "inv_2", {"A": ("calb", "both"), "Y": ("cald", "both")}),
    ("xshunt", "nor2_2", {"A": ("calb", "lower"), "B": ("hold", "lower"), "Y": ("shunt", "lower")}),
    ("xshuntb", "inv_2", {"A": ("shunt", "lower"), "Y": ("shuntb", "upper")}),
]
TAP_CELL = "tapvpwrvgnd_1"
CELL_H = 2.72
# pin access points on the cells' li (cell coordinates, from the kit's LEF)
PINS = {
    "inv_2": {"A": (0.27, 1.2), "Y": (0.73, 1.2)},
    "nand2_2": {"B": (0.4, 1.2), "A": (1.4, 1.2), "Y": (2.075, 1.2)},
    "nor2_2": {"A": (0.4, 1.175), "B": (1.4, 1.175), "Y": (2.03, 1.175)},
}

# channel tracks (met3), from the switch rows towards the drive row: under the row for the
# nmos gates, over it for the pmos gates. Tracks that gate stubs reach lie far from the row,
# so that few pin lines pass the stubs' vias. cald reaches its upper track through a jog
# to the axis, so that both series pmos gates are fed alike, as calb feeds the nmos ones.
LOWER = ["cald", "shunt", "calb", "holdon", "cal", "hold"]
UPPER = ["shuntb", "calb", "holdb", "cald", "cald_jog"]

AXIS_GAP = 0.6        # axis to the inner diffusions
DEVICE_GAP = 1.2      # diffusion to diffusion in a row, room for the gp / gn riser
NMOS_Y = 1.4          # nmos diffusion, above its source straps and the p-tap strip
TRACK_P = 0.7
TRACK_W = 0.33
CHANNEL_GAP = 0.6     # gate bar or rail to the nearest track
RISER_W = 0.4         # met4 risers between the rows
PIN_W = 0.2           # met2 pin lines of the drive cells
SUPPLY_GAP = 1.08     # gp side's outer diffusion to the supply verticals
STUB_CLEAR = 0.45     # stub via to a pin line of the drive cells


def finger(name):
    _, w, l, nf = SIZES[name]
    return round(w / nf, 3), l, nf


def device_length(name):
    _, l, nf = finger(name)
    return nf * l + (nf + 1) * SD


def kit_cell(ly, kit, name):
    full = "sky130_fd_sc_hd__" + name
    cell = ly.cell(full)
    if cell is None:
        cell = ly.create_cell(full)
        cell.copy_tree(kit.cell(full))
    return cell


def pin_access(c, x, y):
    """mcon on a cell's li pin, met1, and a via to met2, with narrow pads that fit between pins."""
    rect(c, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(c, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(c, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def track_via(c, x, y, bottom):
    """A via down from a met3 track at (x, y) to met2 or met1. The track itself encloses the
    via2, since the stack's min-area met3 pad would reach the next track."""
    if bottom == "met1":
        rect(c, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        rect(c, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(c, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(c, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def matched(a, b):
    if SIZES[a] != SIZES[b]:
        raise ValueError(f"{a} and {b} are drawn as mirror images and must have one size")


def straps(c, cols, y_drain, y_source):
    """Sources (even columns) joined by a met1 strap at y_source, drains (odd columns) on vias
    to met2 at y_drain. Returns the source strap (local)."""
    evens = cols[0::2]
    for b in evens:
        rect(c, "met1", b.left, min(b.bottom, y_source - 0.15), b.right, max(b.top, y_source + 0.15))
    for b in cols[1::2]:
        stack(c, b.center().x, y_drain, "met1", "met2")
    return c.to_local(rect(c, "met1", evens[0].left, y_source - 0.15, evens[-1].right, y_source + 0.15))


def free_x(candidates, lines, y_stub):
    """The first candidate x (outwards from the axis) whose stub via, on either side, clears
    every pin line that passes its track; both sides then get the same stub."""
    for x in candidates:
        if all(abs(s * x - xl) >= STUB_CLEAR for s in (1, -1) for xl, y1, y2 in lines if y1 <= y_stub <= y2):
            return x
    raise ValueError("no free place for a gate stub")


def draw_switches(cell):
    ly = cell.layout()
    c = Canvas(cell)
    ports = {}
    for (n_p, p_p, *_), (n_n, p_n, *_) in zip(SIDES["p"], SIDES["n"]):
        matched(n_p, n_n)
        matched(p_p, p_n)
    nmos_w = [finger(g[0])[0] for gates in SIDES.values() for g in gates]
    pmos_w = [finger(g[1])[0] for gates in SIDES.values() for g in gates]
    steps = []
    for i in range(max(len(gates) for gates in SIDES.values())):
        names = [d for gates in SIDES.values() if i < len(gates) for d in gates[i][:2]]
        steps.append(max(device_length(d) for d in names))
    edge = AXIS_GAP + sum(steps[:len(SIDES["p"])]) + (len(SIDES["p"]) - 1) * DEVICE_GAP + SUPPLY_GAP

    # rows from the bottom: p-tap, nmos, lower channel, drive row, upper channel, pmos, n-tap
    y_lower = NMOS_Y + max(nmos_w) + 0.65 + CHANNEL_GAP
    track = {("lower", net): y_lower + i * TRACK_P for i, net in enumerate(LOWER)}
    y_row = y_lower + (len(LOWER) - 1) * TRACK_P + CHANNEL_GAP + 0.24
    y_upper = y_row + CELL_H + 0.24 + CHANNEL_GAP
    track.update({("upper", net): y_upper + (len(UPPER) - 1 - i) * TRACK_P for i, net in enumerate(UPPER)})
    y_p = y_upper + (len(UPPER) - 1) * TRACK_P + CHANNEL_GAP + 0.65
    y_ntap = y_p + max(pmos_w) + 1.0

    # drive row: a tap cell before, between and after the gates
    kit = db.Layout()
    kit.read(KIT)
    tap_w = kit_cell(ly, kit, TAP_CELL).dbbox().width() - 0.38
    widths = {name: kit_cell(ly, kit, name).dbbox().width() - 0.38 for _, name, _ in DRIVES}
    x = 0.0
    origin = {}
    for inst, name, _ in DRIVES:
        x += tap_w
        origin[inst] = x
        x += widths[name]
    x_shift = -(origin["xcalb"] + PINS["inv_2"]["Y"][0])
    x_row_end = x_shift + x + tap_w
    xs = [x_shift] + [x_shift + origin[inst] + widths[name] for inst, name, _ in DRIVES]
    for xt in xs:
        cell.insert(db.DCellInstArray(kit_cell(ly, kit, TAP_CELL).cell_index(), db.DTrans(xt, y_row)))

    # each pin's line to its tracks: an input to one channel, an output to each that has its net
    lines = {"lower": [], "upper": []}
    feeds = {}
    for inst, name, nets in DRIVES:
        x0 = x_shift + origin[inst]
        cell.insert(db.DCellInstArray(kit_cell(ly, kit, name).cell_index(), db.DTrans(x0, y_row)))
        for pin, route in nets.items():
            xp, yp = x0 + PINS[name][pin][0], y_row + PINS[name][pin][1]
            pin_access(c, xp, yp)
            net, reach = route
            keys = [(ch, net + "_jog" if (ch, net + "_jog") in track else net)
                    for ch in ("lower", "upper") if reach in (ch, "both")]
            ends = [yp]
            for key in keys:
                yt = track[key]
                track_via(c, xp, yt, "met2")
                feeds.setdefault(key, []).append(xp)
                lines[key[0]].append((xp, min(yt, yp), max(yt, yp)))
                ends.append(yt)
            wire(c, "met2", xp, min(ends), xp, max(ends), PIN_W)

    # cald's jog on to the axis and up to its track
    y_jog, y_cald = track[("upper", "cald_jog")], track[("upper", "cald")]
    track_via(c, 0, y_jog, "met2")
    track_via(c, 0, y_cald, "met2")
    wire(c, "met2", 0, y_jog, 0, y_cald, PIN_W)
    feeds[("upper", "cald_jog")].append(0.0)
    feeds[("upper", "cald")] = [0.0]

    # supply rails along the row, out to the supply verticals
    rect(c, "met1", -edge - 0.2, y_row - 0.24, x_row_end, y_row + 0.24)
    rect(c, "met1", -edge - 0.2, y_row + CELL_H - 0.24, x_row_end, y_row + CELL_H + 0.24)

    # switch rows, each side drawn in its own frame with x outwards from the axis
    y_drain = {"lower": NMOS_Y + min(nmos_w) / 2, "upper": y_p + min(pmos_w) / 2}
    y_src_n = NMOS_Y - 0.5
    y_src_p = y_p + max(pmos_w) + 0.5
    risers = []
    for side, sign in (("p", -1), ("n", 1)):
        k = c.at(mirror=(sign < 0))
        x = AXIS_GAP
        drains = {"lower": [], "upper": []}
        for i, (xn, xp, gate_n, gate_p, far) in enumerate(SIDES[side]):
            wn, ln, nn = finger(xn)
            wp, lp, np_ = finger(xp)
            nmos = mos(k, x, NMOS_Y, "nmos", wn, ln, nn, gate="top")
            pmos = mos(k, x, y_p, "pmos", wp, lp, np_, gate="bottom")
            sources = []
            for dev, gate_net, ch, y_source in ((nmos, gate_n, "lower", y_src_n),
                                                (pmos, gate_p, "upper", y_p + wp + 0.5)):
                cols = [k.to_local(b) for b in dev["sd"]]
                sources.append(straps(k, cols, y_drain[ch], y_source))
                drains[ch] += [b.center().x for b in cols[1::2]]

                # gate stub to its track, at the same place on both sides
                yt = track[(ch, gate_net)]
                bar = k.to_local(dev["g"])
                candidates = [round(bar.right - 0.2 - 0.05 * j, 3) for j in range(int((bar.width() - 0.4) / 0.05) + 1)]
                xg = free_x(candidates, lines[ch], yt)
                wire(k, "met1", xg, bar.center().y, xg, yt, 0.3)
                track_via(k, xg, yt, "met1")
                feeds.setdefault((ch, gate_net), []).append(sign * xg)

            # far terminal: both source straps on a met4 riser; the shunts' bridged across the axis
            if far == "vcm":
                for s in sources:
                    rect(k, "met1", 0, s.bottom, s.left + 0.1, s.top)
            else:
                for s in sources:
                    stack(k, x + 1.0, s.center().y, "met1", "met4")
                risers.append((far, sign * (x + 1.0)))
            x += steps[i] + DEVICE_GAP

        # gp or gn: the drains of each row on met2, joined by a met4 riser
        x_node = AXIS_GAP + steps[0] + DEVICE_GAP / 2
        for ch, xs_d in drains.items():
            wire(k, "met2", min(xs_d), y_drain[ch], max(xs_d), y_drain[ch], 0.32)
            stack(k, x_node, y_drain[ch], "met2", "met4")
        risers.append(("g" + side, sign * x_node))

    # vcm on the axis, between the shunt sources' bridges
    shunt_p = finger(SIDES["p"][0][1])[0]
    for y in (y_src_n, y_p + shunt_p + 0.5):
        stack(c, 0, y, "met1", "met4")
    risers.append(("vcm", 0.0))
    for net, xr in risers:
        ports[net] = ("met4", wire(c, "met4", xr, y_src_n, xr, y_src_p, RISER_W))

    # channel tracks over the span of what each one feeds; cal and hold run out to the edges
    x_right = AXIS_GAP + sum(steps) + (len(steps) - 1) * DEVICE_GAP + 0.8
    for (ch, net), yt in track.items():
        xs_net = feeds.get((ch, net), [])
        if net == "cal":
            xs_net = xs_net + [-edge + 0.5]
        if net == "hold":
            xs_net = xs_net + [x_right - 0.3]
        if not xs_net:
            continue
        line = wire(c, "met3", min(xs_net), yt, max(xs_net), yt, TRACK_W)
        if net in ("cal", "hold"):
            ports[net] = ("met3", line)

    # p-tap strip under the nmos row and n-tap strip over the pmos row, tied to the rails
    vss = tap(c, "ptap", -edge - 0.4, 0.0, x_right, TAP_H)
    vdd = tap(c, "ntap", -edge - 0.4, y_ntap, x_right, y_ntap + TAP_H, well=False)
    c.rect("nwell", box(-edge - 0.6, y_p - 0.2, x_right + 0.2, y_ntap + TAP_H + 0.2))
    wire(c, "met1", -edge, vss.center().y, -edge, y_row, 0.4)
    wire(c, "met1", -edge, y_row + CELL_H, -edge, vdd.center().y, 0.4)
    ports["vss"] = ("met1", vss)
    ports["vdd"] = ("met1", vdd)
    return ports


def port_point(name, b):
    if name in ("vdd", "vss", "cal"):
        return b.left + 0.3, b.center().y
    if name == "hold":
        return b.right - 0.3, b.center().y
    return b.center().x, b.center().y


def main(path="build/layout/coifa_switches.gds"):
    ly, top = new_layout("coifa_switches")
    ports = draw_switches(top)
    label_ports(top, ports, port_point)
    write_gds(ly, top, path)


if __name__ == "__main__":
    main(*sys.argv[1:])

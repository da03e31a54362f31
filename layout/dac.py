import sys
import gdstk

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
          "m3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20),
          "rpm": (86, 20), "polyres": (66, 13)}
PINS = {"m1": (68, 5), "m2": (69, 5)}

cell = gdstk.Cell("dac")
flip = 1
R = 3.0
islands = []
RAILS = ["CK", "VDDT", "VSST", "OUTN", "OUTP", "DUMP", "CKB"]
RAIL_Y = {name: -2.4 + 0.8 * i for i, name in enumerate(RAILS)}


def box(layer, x0, y0, x1, y1):
    y0, y1 = sorted((flip * y0, flip * y1))
    x0, x1 = sorted((x0, x1))
    return cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer])).polygons[-1]


def label(text, layer, x, y):
    cell.add(gdstk.Label(text, (x, flip * y), layer=PINS[layer][0], texttype=PINS[layer][1]))


def cuts(layer, x0, x1, y, size, pitch):
    n = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    first = (x0 + x1) / 2 - (n - 1) * pitch / 2
    for i in range(n):
        box(layer, first + i * pitch - size / 2, y - size / 2, first + i * pitch + size / 2, y + size / 2)
    return first - size / 2, first + (n - 1) * pitch + size / 2


def diff_contact(x, y, w, metal=True):
    a, b = cuts("licon", x - w / 2 + 0.06, x + w / 2 - 0.06, y, 0.17, 0.34)
    box("li", min(a - 0.08, x - 0.2), y - 0.085, max(b + 0.08, x + 0.2), y + 0.085)
    if metal:
        a, b = cuts("mcon", a, b, y, 0.17, 0.36)
        box("m1", min(a - 0.06, x - 0.16), y - 0.145, max(b + 0.06, x + 0.16), y + 0.145)


def poly_contact(x, y, metal=True):
    box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    if metal:
        box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def via1(x, y):
    box("m1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box("m2", x - 0.16, y - 0.145, x + 0.16, y + 0.145)


def via2(x, y):
    box("m2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def wire(layer, x0, y0, x1, y1, w=0.26):
    if x0 == x1:
        box(layer, x0 - w / 2, y0, x1 + w / 2, y1)
    else:
        box(layer, x0, y0 - w / 2, x1, y1 + w / 2)


def tap(x0, y0, x1, y1, implant):
    # every diffusion lies within 15 um of a tap (latch-up rules LU.2, LU.3)
    box("tap", x0, y0, x1, y1)
    islands.append(box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
    if x1 - x0 > y1 - y0:
        a, b = cuts("licon", x0 + 0.12, x1 - 0.12, (y0 + y1) / 2, 0.17, 0.34)
        box("li", a - 0.08, (y0 + y1) / 2 - 0.085, b + 0.08, (y0 + y1) / 2 + 0.085)
    else:
        box("licon", (x0 + x1) / 2 - 0.085, (y0 + y1) / 2 - 0.085, (x0 + x1) / 2 + 0.085, (y0 + y1) / 2 + 0.085)


def switch(x):
    # drain toward the rails, source away from them; returns the gate pad centre
    box("diff", x - 0.25, R + 1.0, x + 0.25, R + 1.73)
    box("poly", x - 0.38, R + 1.29, x + 0.72, R + 1.44)
    diff_contact(x, R + 1.145, 0.5)
    diff_contact(x, R + 1.585, 0.5)
    via1(x, R + 1.585)
    poly_contact(x + 0.585, R + 1.365)
    return x + 0.585, R + 1.365


def rows(ngates, nd, nj):
    # regions from the drain end outward: (name, y0, y1); every gap is followed by a 20 um gate.
    # the 0.7 um gaps hold the tap squares, and the 1 um cascode source gap keeps lvtn off the stack
    y = R + 2.9 + 0.7 * nd + 0.3
    out = []

    def add(name, h):
        nonlocal y
        out.append((name, y, y + h))
        y += h
    add("D", 0.35)
    add("casc", 2.0)
    add("SC", 1.0)
    for i in range(ngates):
        add("gB", 20.0)
        if i < ngates - 1:
            add("gap", 0.7)
    add("JB", 0.35)
    channel = (y, y + 1.4 + 0.7 * nj)
    y = channel[1]
    add("JA", 0.35)
    for i in range(ngates):
        add("gA", 20.0)
        if i < ngates - 1:
            add("gap", 0.7)
    add("S", 0.35)
    return out, channel


def half(kind, pitch, w, wc, ngates, order, refs, taps):
    # order: leg of each row-a column; row b holds the same legs in reverse, so every leg has
    # its two halves point-symmetric about the array centre and linear gradients cancel
    n = len(order)
    xs = [(p - (n - 1) / 2) * pitch for p in range(n)]
    dummies = [xs[0] - pitch, xs[-1] + pitch]
    dnets = list(dict.fromkeys(refs.values()))
    legs = list(dict.fromkeys(order))
    regions, channel = rows(ngates, len(dnets), len(legs))
    gates = [r for r in regions if r[0] in ("gA", "gB")]
    casc = next(r for r in regions if r[0] == "casc")
    yc = (casc[1] + casc[2]) / 2
    xstrap = xs[0] - wc / 2 - 0.3
    track = {net: R + 2.9 + 0.7 * i for i, net in enumerate(dnets)}
    jtrack = {leg: channel[0] + 1.4 + 0.7 * i for i, leg in enumerate(legs)}
    top = regions[-1][2]

    # diffusion, contacts and cascode gates of every column, dummies at both ends
    for x in xs + dummies:
        for name, y0, y1 in regions:
            width = wc if name in ("D", "casc") else w
            box("diff", x - width / 2, y0, x + width / 2, y1)
            if name == "SC":
                box("diff", x - wc / 2, y0, x + wc / 2, y0 + 0.5)
    for p, x in enumerate(xs):
        a, b = order[p], order[n - 1 - p]
        for name, y0, y1 in regions:
            leg = a if name in ("JA", "gA", "S") or (name == "gap" and y0 > channel[0]) else b
            ymid = (y0 + y1) / 2
            if name in ("D", "JA", "JB", "S"):
                diff_contact(x, ymid, wc if name == "D" else w)
            if name in ("gap", "SC") and leg in refs:
                # tie the series nodes of the reference fingers so that they are parallel devices
                yline = (ymid + 0.15 if name == "SC" else ymid) + 1.0 + 0.8 * list(refs).index(leg)
                diff_contact(x, ymid + (0.15 if name == "SC" else 0), w, metal=False)
                box("li", x - 0.15, ymid, x + 0.15, yline + 0.17)
                box("mcon", x - 0.085, yline - 0.085, x + 0.085, yline + 0.085)
        # join of the two halves of each leg
        wire("m1", x - 0.35, regions[[r[0] for r in regions].index("JB")][1], x - 0.35, jtrack[b])
        via1(x - 0.35, jtrack[b])
        wire("m1", x + 0.35, jtrack[a], x + 0.35, channel[1] + 0.1)
        via1(x + 0.35, jtrack[a])
        # cascode gate, strapped on its own
        box("poly", x - wc / 2 - 0.13, casc[1], x + wc / 2 + 0.47, casc[2])
        poly_contact(x + wc / 2 + 0.335, yc)
        # drain: the unit's own line to its switches, or the reference's track
        if b in refs:
            wire("m1", x, track[refs[b]], x, regions[0][2])
            via1(x, track[refs[b]])
        else:
            wire("m1", x, R + 1.585, x, regions[0][2])
            via1(x, R + 1.585)
            switch_group(x, b, kind)
    # reference tie lines
    for k, ref in enumerate(refs):
        xr = [xs[p] for p in range(n) if ref in (order[p], order[n - 1 - p])]
        for name, y0, y1 in regions:
            if name in ("gap", "SC"):
                yline = (y0 + y1) / 2 + (0.15 if name == "SC" else 0) + 1.0 + 0.8 * k
                wire("m1", min(xr) - 0.2, yline, max(xr) + 0.2, yline, 0.3)
    for net in dnets:
        xd = [xs[p] for p in range(n) if refs.get(order[n - 1 - p]) == net]
        wire("m2", xstrap, track[net], max(xd) + 0.2, track[net], 0.3)
    for leg in legs:
        xj = [xs[p] - 0.35 for p in range(n) if order[n - 1 - p] == leg] + \
             [xs[p] + 0.35 for p in range(n) if order[p] == leg]
        wire("m2", min(xj) - 0.2, jtrack[leg], max(xj) + 0.2, jtrack[leg], 0.3)
    # dummy columns: gates on a poly comb, all nodes on one li strip to the supply
    for x, side in ((dummies[0], -1), (dummies[1], 1)):
        xs_spine = x + side * (wc / 2 + 0.5)
        box("poly", xs_spine - 0.2, regions[0][1], xs_spine + 0.2, top)
        for name, y0, y1 in regions:
            width = wc if name in ("D", "casc") else w
            if name in ("gA", "gB", "casc"):
                box("poly", x - side * (width / 2 + 0.13), y0, xs_spine, y1)
            elif name == "SC":
                diff_contact(x, (y0 + y1) / 2 + 0.15, w, metal=False)
            else:
                diff_contact(x, (y0 + y1) / 2, w if name != "D" else wc, metal=(name == "S"))
        poly_contact(xs_spine, (gates[0][1] + gates[0][2]) / 2, metal=False)
        box("li", min(xs_spine - 0.2, x - wc / 2), regions[0][1], max(xs_spine + 0.2, x + wc / 2), top)
    # 20 um gate bands and their strap
    for name, y0, y1 in gates:
        box("poly", xstrap - 0.27, y0, xs[-1] + w / 2 + 0.13, y1)
        for dy in (-6, 0, 6):
            poly_contact(xstrap, (y0 + y1) / 2 + dy)
    ystrap_top = max((y0 + y1) / 2 for _, y0, y1 in gates) + 6
    wire("m1", xstrap, min(track.values()) - 0.145, xstrap, ystrap_top + 0.145, 0.3)
    # low-threshold cascodes
    box("lvtn", dummies[0] - wc / 2 - 0.18, casc[1] - 0.18, dummies[1] + wc / 2 + 0.18, casc[2] + 0.18)
    # supply end: contacts, tap and rail
    ys = regions[-1][1] + 0.175
    ytap = top + 0.65
    implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    islands.clear()
    tap(dummies[0] - wc, ytap - 0.25, dummies[1] + wc, ytap + 0.25, tap_implant)
    cuts("mcon", dummies[0] - wc + 0.2, dummies[1] + wc - 0.2, ytap, 0.17, 0.36)
    # tap columns between the unit groups, tap rows across the channels
    tap(dummies[0] - wc / 2, R + 2.1, dummies[1] + wc / 2, R + 2.5, tap_implant)
    tap(dummies[0] - wc / 2, channel[0] + 0.4, dummies[1] + wc / 2, channel[0] + 0.8, tap_implant)
    for xt in taps:
        for name, y0, y1 in regions:
            if name in ("gap", "SC"):
                ym = (y0 + y1) / 2
                tap(xt - 0.205, ym - 0.205, xt + 0.205, ym + 0.205, tap_implant)
        box("li", xt - 0.15, R + 2.1, xt + 0.15, ytap)
    main_implant = box(implant, -61.5, R + 0.7, 62.2 if kind == "p" else 59.6, top + 0.125)
    cell.remove(main_implant)
    cell.add(*gdstk.boolean(main_implant, islands, "not", layer=LAYERS[implant][0], datatype=LAYERS[implant][1]))
    return dict(xs=xs, regions=regions, yc=yc, track=track, xstrap=xstrap, ys=ys, ytap=ytap, top=top,
                rail=(ys - 0.145, ytap + 0.145), dummies=dummies)


# steering switches of a unit: offset, rail of the drain, gate, tie of a dummy unit's gate; the nmos and
# pmos stubs interleave 0.665 um apart where they cross the rails
SWITCHES = {"n": [(-3.75, "OUTN", "P", "VSST"), (-1.25, "OUTP", "N", "VSST"), (1.25, "DUMP", "CK", "VDDT")],
            "p": [(-2.5, "OUTP", "PB", "VDDT"), (0.0, "OUTN", "NB", "VDDT"), (2.5, "DUMP", "CKB", "VSST")]}


def switch_group(x, leg, kind):
    for dx, out, gate, tie in SWITCHES[kind]:
        gx, gy = switch(x + dx)
        wire("m1", x + dx, flip * RAIL_Y[out], x + dx, R + 1.145)
        via1(x + dx, flip * RAIL_Y[out])
        if leg.startswith("DUMMY") or gate.startswith("CK"):
            rail = tie if leg.startswith("DUMMY") else gate
            wire("m1", gx, flip * RAIL_Y[rail], gx, gy)
            via1(gx, flip * RAIL_Y[rail])
        else:
            label(gate + leg[1:], "m1", gx, gy)
    wire("m2", x + SWITCHES[kind][0][0], R + 1.585, x + SWITCHES[kind][-1][0], R + 1.585, 0.3)


def device(x, y0, w, length, pad_side):
    # a lone transistor drawn outward from y0: contact, gate, contact; returns its gate pad's x
    box("diff", x - w / 2, y0, x + w / 2, y0 + length + 0.7)
    diff_contact(x, y0 + 0.175, w)
    diff_contact(x, y0 + length + 0.525, w)
    px = x + pad_side * (w / 2 + 0.335)
    box("poly", x - pad_side * (w / 2 + 0.13), y0 + 0.35, px + pad_side * 0.135, y0 + 0.35 + length)
    return px


def main(path):
    global flip
    # units sit three columns apart in the nmos array and two in the pmos array, which puts each
    # unit's source and sink drains at the same x above and below the rails; the two dummy
    # units take the outer unit places, so every live unit has a unit-like neighbour
    unit_names = ["DUMMY1"] + ["U%d" % k for k in range(7)] + ["DUMMY2"]
    sink_order, source_order = [], []
    for k, u in enumerate(unit_names):
        sink_order += ["REF" if k % 2 == 0 else "PCOPY", "PCOPY" if k % 2 == 0 else "REF", u]
        source_order += ["PREF", u]
    sink_order += ["REF", "PCOPY"]
    source_order += ["PREF"]
    flip = -1
    nm = half("n", 3.6, 1.5, 2.0, 4, sink_order, {"REF": "IBIAS", "PCOPY": "VBP"},
              [-52.3] + [(3 * k - 11.5) * 3.6 for k in range(9)])
    flip = 1
    pm = half("p", 5.4, 3.2, 4.0, 2, source_order, {"PREF": "VBP"},
              [-51.4] + [(2 * k - 7.5) * 5.4 + 0.1 for k in range(9)])

    # output, clock and tie rails between the two switch rows
    for name, y in RAIL_Y.items():
        x0, x1 = {"VDDT": (-60.3, 48.0), "VSST": (-48.0, 61.8)}.get(name, (-48.0, 48.0))
        wire("m2", x0, y, x1, y, 0.4)
        if name not in ("VDDT", "VSST"):
            label(name, "m2", 0.0, y)
    # supply rails, straps to the middle ties, wells
    flip = 1
    box("m1", -61, pm["rail"][0], 66, pm["rail"][1])
    label("VDD", "m1", 0.0, pm["ys"])
    wire("m2", -60, RAIL_Y["VDDT"] - 0.2, -60, pm["ys"] + 0.15, 0.6)
    via1(-60, pm["ys"])
    box("nwell", -61.5, R + 0.3, 63.3, pm["ytap"] + 0.6)
    flip = -1
    box("m1", -61, nm["rail"][0], 62, nm["rail"][1])
    label("VSS", "m1", 0.0, nm["ys"])
    wire("m2", 61.5, -RAIL_Y["VSST"] - 0.2, 61.5, nm["ys"] + 0.15, 0.6)
    via1(61.5, nm["ys"])
    label("IBIAS", "m1", nm["xstrap"], nm["yc"])
    # bias strap of the sink cascodes, which carries IBIAS out to the cascode-bias sink
    wire("m1", nm["xstrap"], nm["yc"], 58.5, nm["yc"], 0.3)
    # both VBP tracks meet in metal 3 left of the arrays
    for half_, f in ((nm, -1), (pm, 1)):
        flip = f
        wire("m2", -52.8, half_["track"]["VBP"], half_["xstrap"], half_["track"]["VBP"], 0.3)
        via2(-52.8, half_["track"]["VBP"])
        via1(half_["xstrap"], half_["track"]["IBIAS" if f == -1 else "VBP"])
    flip = 1
    wire("m3", -52.8, -nm["track"]["VBP"], -52.8, pm["track"]["VBP"], 0.5)
    # source cascode bias: XMG sinks from VCP, XMB is the diode replica, XRA drops the rest
    flip = -1
    yq = nm["yc"] - 1.35
    pad = device(59.0, yq, 0.75, 20.0, -1)
    poly_contact(pad, nm["yc"])
    wire("m1", 59.0, yq + 20.525, 61.5, yq + 20.525, 0.29)
    via1(61.5, yq + 20.525)
    # tap beside the bias sink, which lies beyond the reach of the array's taps
    tap(60.0, yq, 60.4, yq + 20.7, "psdm")
    box("li", 60.05, yq, 60.35, yq + 20.7)
    box("mcon", 60.115, yq + 20.44, 60.285, yq + 20.61)
    via1(59.0, yq + 0.175)
    via2(59.0, yq + 0.175)
    flip = 1
    ypb = pm["yc"] - 1.35
    pad = device(60.0, ypb, 4.0, 2.0, -1)
    poly_contact(pad, pm["yc"])
    wire("m1", pm["xs"][0] + 2.335, pm["yc"], pad, pm["yc"], 0.3)
    box("m1", pad - 0.16, ypb + 0.03, 58.3, pm["yc"])
    box("lvtn", 57.8, ypb + 0.17, 62.2, ypb + 2.53)
    # this tap only meets the latch-up distance: the well is tied to VDD along the top row
    tap(62.6, ypb + 1.145, 63.01, ypb + 1.555, "nsdm")
    box("li", 62.655, ypb + 1.15, 62.955, ypb + 1.55)
    via1(59.0, ypb + 0.175)
    via2(59.0, ypb + 0.175)
    wire("m3", 59.0, -(yq + 0.175), 59.0, ypb + 0.175, 0.5)
    ys_top = ypb + 2.525
    via1(61.0, ys_top)
    # bias resistor in four series segments joined by metal, as tall as the cell
    nseg, length = 4, 880.0 / 4
    xr = [66.5 + 2.0 * i for i in range(nseg)]
    ybot = -nm["ytap"] - 0.6 + 2.28
    ytop = ybot + length
    box("rpm", xr[0] - 0.635, ybot - 2.28, xr[-1] + 0.635, ytop + 2.28)
    for i, x in enumerate(xr):
        box("poly", x - 0.175, ybot - 2.08, x + 0.175, ytop + 2.08)
        box("polyres", x - 0.175, ybot, x + 0.175, ytop)
        box("psdm", x - 0.285, ybot - 2.19, x + 0.285, ytop + 2.19)
        box("npc", x - 0.27, ybot - 2.175, x + 0.27, ytop + 2.175)
        for y0, s in ((ytop, 1), (ybot, -1)):
            box("licon", x - 0.095, y0, x + 0.095, y0 + s * 2.0)
            box("li", x - 0.175, y0 - s * 0.08, x + 0.175, y0 + s * 2.08)
            for j in range(6):
                yy = y0 + s * (0.095 + 0.36 * j)
                box("mcon", x - 0.085, yy - 0.085, x + 0.085, yy + 0.085)
            box("m1", x - 0.125, y0 - s * 0.055, x + 0.125, y0 + s * 2.05)
        if i < nseg - 1:
            yj = ytop + 1.0 if i % 2 else ybot - 1.0
            wire("m1", x, yj, xr[i + 1], yj, 0.25)
    wire("m1", 64.5, ytop + 1.0, xr[0], ytop + 1.0, 0.3)
    wire("m1", 64.5, ytop + 1.0, 64.5, pm["rail"][0] + 0.1, 0.3)
    wire("m2", 61.0, ys_top, xr[-1] + 1.0, ys_top, 0.3)
    wire("m2", xr[-1] + 1.0, ys_top, xr[-1] + 1.0, ytop + 1.5, 0.3)
    wire("m2", xr[-1], ytop + 1.5, xr[-1] + 1.0, ytop + 1.5, 0.3)
    via1(xr[-1], ytop + 1.5)

    lib = gdstk.Library(unit=1e-6, precision=5e-9)
    lib.add(cell)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac.gds")

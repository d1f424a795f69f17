import argparse
import os
import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met3": (70, 5), "met4": (71, 5)}

PITCH_X = 3.7
PITCH_Y = 4.2
UNIT = 2.0
# bridge in three parts, 2.16 um in the main array and 1.8 and 1.5 um outboard, 2.57 units in
# all: the unit and the half unit on bp plus the bp wiring, which the extraction puts near 11 fF
BRIDGE = (2.16, 1.8, 1.5)
# the quarter-q step, half a unit on bp: 1.34 um with its wiring weighs 0.249 q on the extracted array
HALF = 1.34
# scaling capacitor Cvd: 17 units and one of 1.75 um, which hold r where 18 units had it once
# the larger bridge loads ap (extracted array)
SCALE = [UNIT] * 17 + [1.75]
RAIL_PITCH = 0.8
RESET_CLEARANCE = 3.0
DEVICE_PITCH = 1.3
SLOTS = (-0.84, -0.42, 0.42, 0.84)
CALIBRATION = [3] * 8 + [2] * 4 + [1] * 2 + [0]

BUSES = ["bp", "ap", "vssa", "shield"] + ["dp%d" % i for i in range(6)] + ["dpq"]
RAILS = ["vssa", "vcm", "vrefp", "vrefn", "trk"] + ["%s%d" % (k, i) for k in "mhl" for i in range(6)] + ["mq", "hq", "lq"]
TOP_RAILS = ["inp", "trk", "trkb", "vdda", "vrefn"] + ["cal%d" % i for i in range(4)]

cell = gdstk.Cell("cdac2")


class Side:
    # the negative side is the positive one mirrored about x = 0
    def __init__(self, sign, name):
        self.sign = sign
        self.name = name

    def net(self, net):
        if net in ("tp", "inp", "ap", "bp") or net[:2] == "dp":
            return net.replace("p", self.name, 1)
        return net

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        cell.add(gdstk.rectangle((x1, min(y1, y2)), (x2, max(y1, y2)), *LAYERS[layer]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, net, x, y):
        cell.add(gdstk.Label(self.net(net), (self.sign * x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via_stack(side, x, y, low, high):
    order = ["met1", "met2", "met3", "met4"]
    cut = {"met1": ("via1", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
    pad = {"met1": 0.45, "met2": 0.45, "met3": 0.6, "met4": 0.6}
    for metal in order[order.index(low):order.index(high) + 1]:
        side.square(metal, x, y, pad[metal])
        if metal != high:
            side.square(cut[metal][0], x, y, cut[metal][1])


def transistor(side, x, y, width, kind, up=True):
    # vertical diffusion strip, drain toward +y when up, gate and source contacts on met2 toward -y
    f = 1 if up else -1
    side.rect("diff", x - width / 2, y - 0.365, x + width / 2, y + 0.365)
    side.rect("nsdm" if kind == "n" else "psdm", x - width / 2 - 0.125, y - 0.49, x + width / 2 + 0.125, y + 0.49)
    gate_x = x + width / 2 + 0.35
    side.rect("poly", x - width / 2 - 0.13, y - 0.075, gate_x + 0.135, y + 0.075)
    side.rect("poly", gate_x - 0.135, y - 0.165, gate_x + 0.135, y + 0.165)
    side.square("licon", gate_x, y, 0.17)
    side.square("npc", gate_x, y, 0.37)
    side.rect("li", gate_x - 0.165, y - 0.085, gate_x + 0.165, y + 0.085)
    side.square("mcon", gate_x, y, 0.17)
    side.rect("met1", gate_x - 0.145, y + f * 0.115, gate_x + 0.145, y - f * 0.9)
    count = max(1, int((width - 0.06) / 0.36))
    contacts = [x + 0.36 * (i - (count - 1) / 2) for i in range(count)]
    for end in (1, -1):
        cy = y + f * end * 0.215
        for cx in contacts:
            side.square("licon", cx, cy, 0.17)
            side.square("mcon", cx, cy, 0.17)
        side.rect("li", contacts[0] - 0.165, cy - 0.085, contacts[-1] + 0.165, cy + 0.085)
        half = max(0.2, width / 2)
        side.rect("met1", x - half, cy - f * end * 0.115, x + half, cy + f * end * 0.685)
    drain, gate, source = (x, y + f * 0.65), (gate_x, y - f * 0.65), (x, y - f * 0.65)
    for point in (gate, source):
        side.square("via1", *point, 0.15)
        side.rect("met2", point[0] - 0.15, point[1] - 0.225, point[0] + 0.15, point[1] + 0.225)
    return drain, gate, source


def tap(side, x, y, kind, metal=True):
    side.square("tap", x, y, 0.5)
    side.square("psdm" if kind == "p" else "nsdm", x, y, 0.75)
    side.square("licon", x, y, 0.17)
    side.square("li", x, y, 0.33)
    if metal:
        side.square("mcon", x, y, 0.17)
        side.rect("met1", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
        side.square("via1", x, y, 0.15)
        side.square("met2", x, y, 0.45)
    return x, y


def stub(side, layer, x, y1, y2, width=0.28):
    side.rect(layer, x - width / 2, y1, x + width / 2, y2)


def via4(side, x, y):
    side.square("via4", x, y, 0.8)
    side.square("met4", x, y, 1.2)


def capacitor(side, x, y, size, bottom_extension):
    # capm under a via3 field and a met4 pad; the plate itself is drawn by the caller
    half = size / 2
    side.rect("capm", x - half, y - half, x + half, y + half)
    side.rect("met4", x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
    count = int((size - 0.48) / 0.4) + 1
    start = -(count - 1) * 0.2
    for i in range(count):
        for j in range(count):
            side.square("via3", x + start + 0.4 * i, y + start + 0.4 * j, 0.2)
    side.rect("met3", x - half - 0.14, y - half - bottom_extension, x + half + 0.14, y + half + 0.14)


class Array:
    # units on a grid with a ring of dummies; an entry is (top, bottom, size), None is a dummy
    def __init__(self, side, x0, grid):
        self.side = side
        self.x0 = x0
        self.rows = len(grid) + 2
        self.cols = len(grid[0]) + 2
        self.grid = [[None] * self.cols] + [[None] + row + [None] for row in grid] + [[None] * self.cols]

    def center(self, row, col):
        return self.x0 + (col + 0.5) * PITCH_X, (row + 0.5) * PITCH_Y

    def slot(self, col, net):
        if net == "vssa":
            return 0.0
        nets = sorted({u[1] for row in self.grid if (u := row[col]) is not None})
        return SLOTS[nets.index(net)]

    def draw(self, bus_y, buses):
        side = self.side
        tracks = {}
        for row in range(self.rows):
            for col in range(self.cols):
                x, y = self.center(row, col)
                unit = self.grid[row][col]
                size = UNIT if unit is None else unit[2]
                capacitor(side, x, y, size, 0.5)
                bottom = "vssa" if unit is None else unit[1]
                via_y = y - size / 2 - 0.3
                side.square("via2", x + self.slot(col, bottom), via_y, 0.2)
                # met3 around the via, which a unit narrower than the slots does not reach
                side.rect("met3", x + self.slot(col, bottom) - 0.2, via_y - 0.2, x + self.slot(col, bottom) + 0.2, y)
                tracks[(col, bottom)] = max(tracks.get((col, bottom), via_y), via_y)
                if unit is None:
                    # dummy: top plate tied to its own plate
                    side.rect("met4", x - 1.14, y - 1.5, x + 1.14, y - 1.0)
                    side.square("via3", x + 0.42, y - 1.3, 0.2)
                    continue

                # met4 mesh between units that share a top plate
                right = self.grid[row][col + 1]
                if right is not None and right[0] == unit[0]:
                    side.rect("met4", x + 0.8, y - 0.5, x + PITCH_X - 0.8, y + 0.5)
                above = self.grid[row + 1][col]
                if above is not None and above[0] == unit[0]:
                    side.rect("met4", x - 0.25, y + 0.8, x + 0.25, y + PITCH_Y - 0.8)

        for (col, net), top in tracks.items():
            x = self.center(0, col)[0] + self.slot(col, net)
            stub(side, "met2", x, bus_y[net] - 0.2, top + 0.2)
            side.square("via2", x, bus_y[net], 0.2)
            buses.setdefault(net, []).append(x)

    def exit(self, row, col, y_to):
        # via4 sits beside the unit, since Magic reads the via3 field over capm as one capm contact
        x, y = self.center(row, col)
        reach = 0.8 if y_to > y else -0.8
        y += 2.175 * reach
        via4(self.side, x, y)
        self.side.rect("met5", x - 0.8, y - reach, x + 0.8, y_to + reach)
        via4(self.side, x, y_to)
        return x


def calibration_row(side, tracking, y):
    # each unit on its own met3 plate, the plates of a group joined by a strip along their lower
    # edge, clear of the met4 that joins the top plates: no group's plate lies under tp between
    # units, so a unit's wiring to tp is the same in every group
    groups = {}
    for col, group in enumerate(CALIBRATION):
        x = tracking.center(0, col)[0]
        capacitor(side, x, y, UNIT, 0.14)
        groups.setdefault(group, []).append(x)
        if col + 1 < len(CALIBRATION):
            side.rect("met4", x + 1.0, y - 0.5, x + PITCH_X - 1.0, y + 0.5)
    for group, xs in groups.items():
        side.rect("met3", xs[0] - 1.14, y - 1.14, xs[-1] + 1.14, y - 0.84)
        side.rect("met3", xs[-1] - 0.3, y + 1.0, xs[-1] + 0.3, y + 1.55)
        side.square("via2", xs[-1], y + 1.3, 0.2)
    return groups


def arrays(side):
    # scaling capacitor on its own block, filled from the tracking-switch end
    order = [(r, c) for c in range(13) for r in (1, 0)]
    scale = [[None] * 13 for _ in range(2)]
    for (r, c), size in zip(order, SCALE):
        scale[r][c] = ("tp", "vssa", size)
    tracking = Array(side, 7.0, scale)

    # main array, common centroid about its middle, with the bridge opposite the one-unit bit
    main = [[None] * 6 for _ in range(4)]
    main[0][5] = ("ap", "bp", BRIDGE[0])
    main[3][0] = ("ap", "dp1", UNIT)
    pairs = sorted(((r, c) for r in range(4) for c in range(6) if main[r][c] is None and (r, c) < (3 - r, 5 - c)),
                   key=lambda p: ((p[0] - 1.5) ** 2 + (p[1] - 2.5) ** 2, p))
    for (r, c), net in zip(pairs, ["dp2"] + ["dp3"] * 2 + ["dp4", "dp5"] * 4):
        main[r][c] = main[3 - r][5 - c] = ("ap", net, UNIT)

    # attenuation capacitor beside it, behind a column of dummies that shields the main array from tp
    # the rest of the bridge and the bp units (0.5 q and 0.25 q) outboard, a dummy apart so that
    # dp0 and dpq see no ap plate
    grid = []
    for r in range(4):
        attenuation = [None if (r, c) in ((0, 0), (3, 3)) else ("tp", "ap", UNIT) for c in range(4)]
        outboard = [None] * 3
        if r == 0:
            outboard = [("ap", "bp", BRIDGE[1]), None, ("bp", "dp0", UNIT)]
        if r == 1:
            outboard = [("ap", "bp", BRIDGE[2]), None, ("bp", "dpq", HALF)]
        grid.append(attenuation + [None] + main[r] + outboard)
    x0 = tracking.x0 + tracking.cols * PITCH_X + 3.0
    return tracking, Array(side, x0, grid)


def draw_side(sign, name, extent):
    side = Side(sign, name)
    tracking, attenuated = arrays(side)

    # bottom-plate buses below the arrays, then the switch row, then the control rails
    bus_y = {net: -1.9 - RAIL_PITCH * i for i, net in enumerate(BUSES)}
    device_y = bus_y[BUSES[-1]] - 2.0
    rail_y = {net: device_y - 2.0 - RAIL_PITCH * i for i, net in enumerate(RAILS)}
    buses = {}
    tracking.draw(bus_y, buses)
    attenuated.draw(bus_y, buses)

    # calibration row above the scaling block, its switches above it
    cal_y = (tracking.rows + 0.5) * PITCH_Y
    groups = calibration_row(side, tracking, cal_y)
    switch_y = cal_y + 3.0
    trunk_y = attenuated.center(attenuated.rows - 1, 0)[1] + 2.2
    top_y = {net: trunk_y + 1.2 + RAIL_PITCH * i for i, net in enumerate(TOP_RAILS)}

    # top plates leave on met5 over the dummy ring
    tracking.exit(tracking.rows - 2, 1, cal_y - 1.74)
    att_x = attenuated.exit(attenuated.rows - 2, 1, trunk_y)
    bp_x = attenuated.exit(1, attenuated.cols - 2, bus_y["bp"])
    side.rect("met4", bp_x - 1.1, bus_y["bp"] - 0.2, bp_x + 1.1, bus_y["bp"] + 0.2)
    for dx in (-0.85, 0.85):
        side.square("via3", bp_x + dx, bus_y["bp"], 0.2)
        buses.setdefault("bp", []).append(bp_x + dx)

    # ap jogs over the dummy ring and drops in the gap before the main array, so that its bus
    # stops short of every bottom-plate stub
    x, y = attenuated.center(1, 6)
    ap_x = x - PITCH_X / 2
    jog_y = attenuated.center(0, 6)[1]
    via4(side, x, y - 1.74)
    side.rect("met5", x - 0.8, y - 0.94, x + 0.8, jog_y - 0.8)
    side.rect("met5", ap_x - 0.8, jog_y - 0.8, x + 0.8, jog_y + 0.8)
    side.rect("met5", ap_x - 0.8, jog_y + 0.8, ap_x + 0.8, bus_y["ap"] - 0.8)
    via4(side, ap_x, bus_y["ap"])
    side.rect("met4", ap_x - 1.5, bus_y["ap"] - 0.2, ap_x, bus_y["ap"] + 0.2)
    for dx in (-1.25, -0.85):
        side.square("via3", ap_x + dx, bus_y["ap"], 0.2)
        buses.setdefault("ap", []).append(ap_x + dx)

    # bottom-plate switches: drain up to its bus on met4, gate and source down to the rails on met2
    # the ap reset switch stands apart at the left end, where no bottom-plate bus passes its drain
    devices = [("ap", "trk", "vcm")]
    high, low = ("vrefp", "vrefn") if name == "p" else ("vrefn", "vrefp")
    for i in range(5, -1, -1):
        devices += [("dp%d" % i, "m%d" % i, "vcm"), ("dp%d" % i, "h%d" % i, high), ("dp%d" % i, "l%d" % i, low)]
    devices += [("dpq", "mq", "vcm"), ("dpq", "hq", high), ("dpq", "lq", low)]
    places = [attenuated.x0 + 0.8]
    x = places[0] + RESET_CLEARANCE
    while len(places) < len(devices):
        if len(places) % 6 == 1:
            tap(side, x, device_y, "p", metal=False)
            x += DEVICE_PITCH
        places.append(x)
        x += DEVICE_PITCH

    # bp reset switch under its exit, past the end of the bottom-plate buses
    devices.append(("bp", "trk", "vcm"))
    places.append(bp_x)
    for x, (drain, gate, source) in zip(places, devices):
        d, g, s = transistor(side, x, device_y, 0.42, "n")
        via_stack(side, *d, "met1", "met4")
        side.rect("met4", d[0] - 0.2, d[1], d[0] + 0.2, bus_y[drain] + 0.3)
        side.square("via3", d[0], bus_y[drain], 0.2)
        buses[drain].append(d[0])
        for point, net in ((g, gate), (s, source)):
            stub(side, "met2", point[0], point[1], rail_y[net] - 0.2)
            side.square("via2", point[0], rail_y[net], 0.2)

    # substrate tie, and the vssa bus down to its rail
    x_end = max(places) + 2.0
    tap(side, x_end, device_y, "p")
    stub(side, "met2", x_end, device_y, rail_y["vssa"] - 0.2)
    side.square("via2", x_end, rail_y["vssa"], 0.2)
    for y in (bus_y["vssa"], rail_y["vssa"]):
        via_stack(side, x_end + 1.0, y, "met3", "met4")
    side.rect("met4", x_end + 0.8, bus_y["vssa"], x_end + 1.2, rail_y["vssa"])
    buses["vssa"].append(x_end + 1.0)

    # vssa shield between the ap bus and the bottom-plate buses
    side.square("via3", x_end + 1.0, bus_y["shield"], 0.2)
    buses["shield"] = [min(min(xs) for xs in buses.values()), x_end + 1.0]
    for net, xs in buses.items():
        side.rect("met3", min(xs) - 0.4, bus_y[net] - 0.2, max(xs) + 0.4, bus_y[net] + 0.2)

    # calibration switches, one minimum switch over each unit, so that the junction a removed
    # group leaves on tp grows with its units; a group's drains share a met2 strap down to its plate
    top_devices = []
    strap_y = cal_y + 1.8
    for group, xs in groups.items():
        for x in xs:
            d, g, s = transistor(side, x, switch_y, 0.42, "n", up=False)
            via_stack(side, *d, "met1", "met2")
            stub(side, "met2", x, strap_y - 0.14, d[1])
            if x != xs[0] or group != CALIBRATION[0]:
                tap(side, x - 1.3, switch_y, "p", metal=False)
            top_devices += [(g, "cal%d" % group), (s, "vrefn")]
        side.rect("met2", xs[0] - 0.14, strap_y - 0.14, xs[-1] + 0.14, strap_y + 0.14)
        stub(side, "met2", xs[-1], cal_y + 1.115, strap_y)

    # tracking switches, drains joined on met4 to the calibration row and the tp trunk
    pfet_x, nfet_x = 2.8, 5.2
    pfet = transistor(side, pfet_x, switch_y, 1.0, "p", up=False)
    nfet = transistor(side, nfet_x, switch_y, 1.0, "n", up=False)
    side.rect("nwell", pfet_x - 1.9, switch_y - 0.9, pfet_x + 1.0, switch_y + 0.9)
    ntap = tap(side, pfet_x - 1.3, switch_y, "n")
    tap(side, nfet_x + 1.8, switch_y, "p", metal=False)
    for d in (pfet[0], nfet[0]):
        via_stack(side, *d, "met1", "met4")
    side.rect("met4", pfet_x - 0.3, pfet[0][1] - 0.3, nfet_x + 0.3, pfet[0][1] + 0.3)
    side.rect("met4", nfet_x - 0.3, cal_y - 0.3, nfet_x + 0.3, trunk_y)
    side.rect("met4", nfet_x - 0.3, cal_y - 0.3, tracking.center(0, 0)[0], cal_y + 0.3)
    side.rect("met4", nfet_x - 0.3, trunk_y - 0.3, att_x, trunk_y + 0.3)
    side.label("met4", "tp", nfet_x, trunk_y)
    top_devices += [(pfet[1], "trkb"), (pfet[2], "inp"), (nfet[1], "trk"), (nfet[2], "inp"), (ntap, "vdda")]
    for point, net in top_devices:
        stub(side, "met2", point[0], point[1], top_y[net] + 0.2)
        side.square("via2", point[0], top_y[net], 0.2)
    side.rect("met3", 0.6, top_y["inp"] - 0.2, nfet_x + 1.0, top_y["inp"] + 0.2)
    side.label("met3", "inp", 0.8, top_y["inp"])

    right = max(x_end + 3.0, attenuated.x0 + attenuated.cols * PITCH_X + 2.0)
    extent.update(rails=rail_y, top=top_y, width=right)


def main():
    parser = argparse.ArgumentParser(description="draw cdac2 into a GDS file")
    parser.error = lambda message: sys.exit("cdac2.py: " + message)
    parser.add_argument("--out", default="build/layout/cdac2.gds")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    args = parser.parse_args()
    if not os.path.isdir(os.path.join(args.pdk, "sky130A")):
        sys.exit("cdac2.py: no sky130A kit under %s" % args.pdk)

    extent = {}
    draw_side(1, "p", extent)
    draw_side(-1, "n", extent)
    side = Side(1, "p")
    width = extent["width"]

    # rails shared by both sides; trk joined down the axis, vrefn down both edges
    rails = list(extent["rails"].items()) + [(n, y) for n, y in extent["top"].items() if n != "inp"]
    for net, y in rails:
        side.rect("met3", -width, y - 0.2, width, y + 0.2)
        side.label("met3", net, -width + 0.3, y)
    for x, net in ((0.0, "trk"), (width - 0.5, "vrefn"), (0.5 - width, "vrefn")):
        stub(side, "met2", x, extent["rails"][net] - 0.2, extent["top"][net] + 0.2)
        side.square("via2", x, extent["rails"][net], 0.2)
        side.square("via2", x, extent["top"][net], 0.2)

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()

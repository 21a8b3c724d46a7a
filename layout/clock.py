import re
import sys
from itertools import combinations
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5)}

# each slot holds one pmos over one nmos, each on three columns (drain, gate, source), so no two
# terminals share a column and every terminal drops straight to its net's met2 track
COLUMN = 0.34
SLOT = 6 * COLUMN
TRACK = 0.5
# the slots on either side of the mirror line would put two diffusions side by side without it
GAP = 2 * COLUMN
CUT = 0.17
VIA = 0.15

# the slots of "left" are mirrored onto their twins about a vertical line, so each net there has a
# twin of exactly the same shape. "outer" slots sit to the left of the mirrored part. rows run
# from the nmos side up; a row of one rail net is a shield. nets in no listed row are packed into
# rows above, each beside its twin.
CELLS = {
    "div2": {
        "outer": [],
        "left": [("xtgm1_p", "xtgm1_n"), ("xbma_p", "xbma_n"), ("xtgs1_p", "xtgs1_n"), ("xbsa_p", "xbsa_n"),
                 ("xoutqb_p", "xoutqb_n"), ("xkmb_p", "xkmb_n"), ("xksb_p", "xksb_n")],
        "twins": {"xtgm1": "xtgm2", "xbma": "xbmb", "xtgs1": "xtgs2", "xbsa": "xbsb", "xoutqb": "xoutq",
                  "xkmb": "xkma", "xksb": "xksa"},
        # the latch pairs nest about a middle row that is its own mirror image
        "rows": [["vss"], ["ckb"], ["ck"], ["vss"], ["so"], ["m"], ["s"], ["mo", "qb", "q", "mob"],
                 ["sb"], ["mb"], ["sob"], ["vss"]],
        "pairs": [("ck", "ckb"), ("m", "mb"), ("s", "sb"), ("q", "qb"), ("mo", "mob"), ("so", "sob")],
    },
    "skip_sel": {
        "outer": [("xskpn_p", "xskpn_n")] + [
            (f"xsync{k}_{stage}_p", f"xsync{k}_{stage}_n")
            for k in (1, 2) for stage in ("tgm", "tfm", "im", "fm", "tgs", "tfs", "is", "fs")] + [
            ("xc2sp_p", "xc2sp_n"), ("xc2sn_p", "xc2sn_n")],
        "left": [(f"xena_{stage}_p", f"xena_{stage}_n")
                 for stage in ("tgm", "tfm", "im", "fm", "tgs", "tfs", "is", "fs")] + [
            ("xc2p_p", "xc2p_n"), ("xc2n_p", "xc2n_n"), ("xpa1_p", "xpa3_n"), ("xpa2_p", "xpa4_n"),
            ("xena_d1_p", "xena_d3_n"), ("xena_d2_p", "xena_d4_n"), ("xout1_p", "xout3_n"), (None, "xout4_n")],
        "twins": {"xena_d1": "xenb_d1", "xena_d2": "xenb_d2", "xena_d3": "xenb_d3", "xena_d4": "xenb_d4",
                  **{f"xena_{stage}": f"xenb_{stage}" for stage in ("tgm", "tfm", "im", "fm", "tgs", "tfs", "is", "fs")},
                  "xc2p": "xc2bp", "xc2n": "xc2bn", "xpa1": "xpb1", "xpa2": "xpb2", "xpa3": "xpb3",
                  "xpa4": "xpb4", "xout1": "xout2", "xout3": "xout5", "xout4": "xout6"},
        "rows": [["vss"], ["ck2", "ck2b"], ["vss"], ["c2n", "c2bn"], ["c2p", "c2bp"], ["vss"],
                 ["c2sn", "pass_a"], ["c2sp", "pass_b"], ["vss"]],
        "pairs": [("ck2", "ck2b"), ("c2n", "c2p"), ("c2bn", "c2bp"), ("c2sn", "c2sp"), ("pass_a", "pass_b")],
    },
}
RAILS = ("vdd", "vss")


def parse_devices(path):
    devices = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x") or "fet_01v8" not in line:
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[fields[0]] = {
            "kind": "p" if "pfet" in fields[5] else "n",
            "d": fields[1], "g": fields[2], "s": fields[3], "b": fields[4],
            "w": float(values["w"]), "l": float(values["l"]),
        }
    return devices


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def contact_stack(self, x, y):
        # licon to li, mcon to met1, with the li and met1 ends along y
        self.square("licon", x, y, CUT / 2)
        self.square("li", x, y, CUT / 2, CUT / 2 + 0.08)
        self.square("mcon", x, y, CUT / 2)
        self.square("met1", x, y, CUT / 2 + 0.03, CUT / 2 + 0.06)

    def wire(self, x, y0, y1):
        self.box("met1", x - 0.07, y0, x + 0.07, y1)

    def via(self, x, y):
        self.square("via", x, y, VIA / 2)
        self.square("met1", x, y, VIA / 2 + 0.055, VIA / 2 + 0.085)


def apart(a, b):
    """Two track spans that can share a row."""
    return a[0] > b[1] + 2 * COLUMN - 0.01 or a[1] < b[0] - 2 * COLUMN + 0.01


def twin(spec, device):
    if device is None:
        return None
    stem, kind = device.rsplit("_", 1)
    return spec["twins"][stem] + "_" + kind


def place(name, spec, devices):
    """Slot order left to right, each slot (pmos, nmos, mirrored)."""
    left = [(p, n, False) for p, n in spec["left"]]
    slots = [(p, n, False) for p, n in spec["outer"]] + left
    slots += [(twin(spec, p), twin(spec, n), True) for p, n, _ in reversed(left)]
    placed = [device for p, n, _ in slots for device in (p, n) if device]
    if sorted(placed) != sorted(devices):
        sys.exit(f"layout: {name}: placed {sorted(set(placed) ^ set(devices))} differ from the schematic")
    for p, n, _ in slots:
        if (p and devices[p]["kind"] != "p") or (n and devices[n]["kind"] != "n"):
            sys.exit(f"layout: {name}: slot {p} {n} is not a pmos over an nmos")
        # the rows' wells and taps are the only bodies drawn
        if (p and devices[p]["b"] != "vdd") or (n and devices[n]["b"] != "vss"):
            sys.exit(f"layout: {name}: slot {p} {n} has a body off its rail")
    return slots


def net_map(spec, devices):
    """The net that each net's mirror twin carries."""
    mapping = {}
    for stem, other in spec["twins"].items():
        for kind in ("p", "n"):
            if f"{stem}_{kind}" not in devices:
                continue
            for terminal in ("d", "g", "s"):
                a, b = devices[f"{stem}_{kind}"][terminal], devices[f"{other}_{kind}"][terminal]
                for x, y in ((a, b), (b, a)):
                    if mapping.setdefault(x, y) != y:
                        sys.exit(f"layout: twins map {x} to both {mapping[x]} and {y}")
    return mapping


def build(name, spec):
    devices = parse_devices(ROOT / "spice" / f"{name}.sp")
    slots = place(name, spec, devices)
    mirror = net_map(spec, devices)
    width = len(slots) * SLOT + GAP
    drawing = Drawing(name)

    # pins: every device terminal with its column
    pins = []
    for index, (p_name, n_name, mirrored) in enumerate(slots):
        for device, first in ((p_name, 0), (n_name, 3)):
            if device is None:
                continue
            for offset, terminal in enumerate(("d", "g", "s")):
                column = (first + offset + 0.5) * COLUMN
                x = (index + 1) * SLOT + GAP - column if mirrored else index * SLOT + column
                pins.append((device, terminal, snap(x)))
    channel = {}
    for device, terminal, x in pins:
        net = devices[device][terminal]
        if net not in RAILS:
            channel.setdefault(net, []).append((device, terminal, x))
    span = {net: [min(x for _, _, x in found), max(x for _, _, x in found)] for net, found in channel.items()}

    # listed rows first, then the other nets packed left to right, each beside its twin
    rows = [list(row) for row in spec["rows"]]
    listed = {net for row in rows for net in row}
    for net in sorted((n for n in channel if n not in listed), key=lambda n: span[n][0]):
        if net in listed:
            continue
        group = [net] + ([mirror[net]] if mirror.get(net, net) != net and mirror[net] not in listed else [])
        for row in rows[len(spec["rows"]):] + [None]:
            if row is None:
                row = []
                rows.append(row)
            if all(apart(span[a], span[b]) for a, b in combinations(row + group, 2)):
                row.extend(group)
                listed.update(group)
                break
            if len(group) == 2 and not apart(span[group[0]], span[group[1]]):
                group = group[:1]
    row_of = {}
    for row, nets in enumerate(rows):
        for net in nets:
            if net in RAILS:
                continue
            if net in row_of or net not in channel:
                sys.exit(f"layout: {name}: net {net} is listed twice or has no pin")
            row_of[net] = row

    # levels, from the vss rail up
    width_n = max(d["w"] for d in devices.values() if d["kind"] == "n")
    width_p = max(d["w"] for d in devices.values() if d["kind"] == "p")
    diff_n = 0.8
    gate_n = snap(diff_n + width_n + 0.335)
    first_track = snap(gate_n + 0.515)
    track_y = [first_track + k * TRACK for k in range(len(rows))]
    gate_p = snap(track_y[-1] + 0.515)
    diff_p = snap(gate_p + 0.335)
    tap_p = snap(diff_p + width_p + 0.56)
    height = tap_p + 0.24

    def pin_y(device, terminal):
        info = devices[device]
        if terminal == "g":
            return gate_p if info["kind"] == "p" else gate_n
        cuts = contact_rows(info["w"])
        if info["kind"] == "p":
            return diff_p + cuts[0]
        return diff_n + cuts[-1]

    def length(net):
        track = span[net][1] - span[net][0]
        return track + sum(abs(track_y[row_of[net]] - pin_y(d, t)) for d, t, _ in channel[net])

    # matched pairs: the shorter net's track grows toward the mirror line until the lengths agree,
    # so that twins stay mirror images, or away from it where a neighbour in its row is in the way
    axis = (len(spec["outer"]) * SLOT + width) / 2
    for a, b in spec["pairs"]:
        short, long = sorted((a, b), key=length)
        grow = length(long) - length(short)
        middle = sum(span[short]) / 2
        toward = (0, grow) if middle < axis - SLOT else (grow, 0) if middle > axis + SLOT else (grow / 2, grow / 2)
        others = [n for n in rows[row_of[short]] if n not in RAILS and n != short]
        for left, right in (toward, toward[::-1]):
            grown = [span[short][0] - left, span[short][1] + right]
            if all(apart(grown, span[n]) for n in others):
                break
        span[short] = grown
        if abs(length(a) - length(b)) > 0.01:
            sys.exit(f"layout: {name}: {a} and {b} differ by {length(a) - length(b):.3f} um")
    for row in rows:
        nets = [n for n in row if n not in RAILS]
        if not all(apart(span[a], span[b]) for a, b in combinations(nets, 2)):
            sys.exit(f"layout: {name}: tracks of {nets} overlap")

    # shield rows span their neighbours and tap their rail at every pin inside that span
    def extent(row):
        nets = [n for n in rows[row] if n not in RAILS]
        return [min(span[n][0] for n in nets), max(span[n][1] for n in nets)] if nets else None

    shields = []
    for row, nets in enumerate(rows):
        if nets and nets[0] in RAILS:
            near = [extent(r) for r in (row - 1, row + 1) if 0 <= r < len(rows) and extent(r)]
            shields.append((row, nets[0], [min(e[0] for e in near), max(e[1] for e in near)]))
    shield_span = {row: s for row, _, s in shields}

    # neighbours: each pair sees the same nets, once its own two are swapped
    def neighbours(net):
        row, (x0, x1) = row_of[net], span[net]
        found = set()
        for r in (row - 1, row + 1):
            if not 0 <= r < len(rows):
                found.add("edge")
                continue
            for other in rows[r]:
                reach = shield_span[r] if other in RAILS else span[other]
                if reach[0] <= x1 and reach[1] >= x0:
                    found.add(other)
        return found

    for a, b in spec["pairs"]:
        swap = dict(mirror, **{a: b, b: a})
        if {swap.get(n, n) for n in neighbours(a)} != neighbours(b):
            sys.exit(f"layout: {name}: {a} sees {sorted(neighbours(a))} but {b} sees {sorted(neighbours(b))}")

    # a matched track grown past the last slot widens the cell's rails with it
    left_edge = min([0] + [x0 - 0.3 for x0, _ in span.values()])
    right_edge = max([width] + [x1 + 0.3 for _, x1 in span.values()])
    draw_devices(drawing, devices, pins, diff_n, diff_p, gate_n, gate_p)
    draw_rails(drawing, left_edge, right_edge, tap_p, diff_p, gate_p)

    # verticals and tracks
    for device, terminal, x in pins:
        info = devices[device]
        net = info[terminal]
        y = pin_y(device, terminal)
        if net in RAILS:
            if (net == "vss") != (info["kind"] == "n"):
                sys.exit(f"layout: {name}: {device} {terminal} reaches across to {net}")
            taps = [track_y[row] for row, shield, (x0, x1) in shields if shield == net and x0 <= x <= x1]
            ends = [0.24 if net == "vss" else tap_p] + taps
            drawing.wire(x, min(ends + [y]), max(ends + [y]))
            for tap in taps:
                drawing.via(x, tap)
            continue
        target = track_y[row_of[net]]
        drawing.wire(x, min(y, target), max(y, target))
        drawing.via(x, target)

    for net, (x0, x1) in span.items():
        y = track_y[row_of[net]]
        drawing.box("met2", x0 - 0.16, y - 0.13, x1 + 0.16, y + 0.13)
        drawing.label("met2", net, (x0 + x1) / 2, y)
        bridge_vias(drawing, sorted(x for _, _, x in channel[net]), y)
    for row, net, (x0, x1) in shields:
        y = track_y[row]
        drawing.box("met2", x0 - 0.16, y - 0.13, x1 + 0.16, y + 0.13)
        taps = sorted(x for d, t, x in pins if devices[d][t] == net and x0 <= x <= x1)
        if not taps:
            sys.exit(f"layout: {name}: shield row {row} reaches no {net} pin")
        bridge_vias(drawing, taps, y)

    report = {net: length(net) for net in channel}
    return drawing.cell, right_edge - left_edge, height, report


def bridge_vias(drawing, xs, y):
    # neighbouring vias on one track would leave a met1 slot narrower than the spacing rule
    for a, b in zip(xs, xs[1:]):
        if b - a < 2 * COLUMN - 0.01:
            drawing.box("met1", a, y - 0.16, b, y + 0.16)


def contact_rows(width):
    """Centres of the diffusion contacts across a device, from its channel-side edge."""
    count = max(1, int((width - 0.08 - CUT) / (2 * CUT) + 1e-9) + 1)
    start = (width - (2 * count - 1) * CUT) / 2 + CUT / 2
    return [start + 2 * CUT * k for k in range(count)]


def draw_devices(drawing, devices, pins, diff_n, diff_p, gate_n, gate_p):
    by_device = {}
    for device, terminal, x in pins:
        by_device.setdefault(device, {})[terminal] = x
    for device, columns in by_device.items():
        info = devices[device]
        w, gate_length = info["w"], info["l"]
        xg = columns["g"]
        x0, x1 = sorted((columns["d"], columns["s"]))
        if info["kind"] == "p":
            y0, y1, gate_y = diff_p, diff_p + w, gate_p
        else:
            y0, y1, gate_y = diff_n, diff_n + w, gate_n
        drawing.box("diff", x0 - 0.145, y0, x1 + 0.145, y1)
        implant = "psdm" if info["kind"] == "p" else "nsdm"
        drawing.box(implant, x0 - 0.27, y0 - 0.125, x1 + 0.27, y1 + 0.125)

        # gate, with its contact on the channel side
        far = y1 + 0.13 if info["kind"] == "p" else y0 - 0.13
        drawing.box("poly", xg - gate_length / 2, far, xg + gate_length / 2, gate_y)
        drawing.square("poly", xg, gate_y, CUT / 2 + 0.05, CUT / 2 + 0.08)
        drawing.square("npc", xg, gate_y, CUT / 2 + 0.1)
        drawing.contact_stack(xg, gate_y)

        # diffusion contacts, with an mcon on every other one from the channel side
        for x in (columns["d"], columns["s"]):
            centres = [y0 + c for c in contact_rows(w)]
            for y in centres:
                drawing.square("licon", x, y, CUT / 2)
            drawing.box("li", x - CUT / 2, centres[0] - CUT / 2 - 0.08, x + CUT / 2, centres[-1] + CUT / 2 + 0.08)
            for y in (centres if info["kind"] == "p" else centres[::-1])[::2]:
                drawing.square("mcon", x, y, CUT / 2)
                drawing.square("met1", x, y, CUT / 2 + 0.03, CUT / 2 + 0.06)
            if len(centres) > 1:
                drawing.box("met1", x - 0.07, centres[0], x + 0.07, centres[-1])


def draw_rails(drawing, left, right, tap_p, diff_p, gate_p):
    # vss rail over the substrate tap, vdd rail over the nwell tap
    for y, kind in ((0.24, "p"), (tap_p, "n")):
        drawing.box("tap", left + 0.1, y - 0.17, right - 0.1, y + 0.17)
        drawing.box("psdm" if kind == "p" else "nsdm", left - 0.025, y - 0.295, right + 0.025, y + 0.295)
        drawing.box("li", left + 0.1, y - 0.165, right - 0.1, y + 0.165)
        x = left + 0.34
        while x < right - 0.3:
            drawing.square("licon", x, y, CUT / 2)
            drawing.square("mcon", x, y, CUT / 2)
            x += 2 * COLUMN
        drawing.box("met1", left, y - 0.24, right, y + 0.24)
    drawing.box("nwell", left - 0.2, gate_p - 0.1, right + 0.2, tap_p + 0.5)
    drawing.label("met1", "vss", (left + right) / 2, 0.24)
    drawing.label("met1", "vdd", (left + right) / 2, tap_p)


def main():
    out = ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    for name, spec in CELLS.items():
        cell, width, height, report = build(name, spec)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{name}.gds")
        print(f"{name}: {width:.2f} x {height:.2f} um, " +
              ", ".join(f"{net} {report[net]:.1f}" for net in sorted(report)) + " um")


if __name__ == "__main__":
    main()

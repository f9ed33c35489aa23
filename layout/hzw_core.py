"""hzw_core, the detector core of hazewake, drawn by hand for sky130A."""

import argparse
import textwrap
from pathlib import Path

import gdstk

# layers (sky130A GDS numbers)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABEL_TYPE = 5
GRID = 0.005

# drawn sizes in um
SD = 0.29          # source or drain between two gates, and at each end
GAP = 0.6          # diffusion to diffusion between devices of a row
TRACK = 0.3        # met2 track width
PITCH = 0.6        # met2 track pitch
STUB = 0.26        # met1 stub width, wide enough to enclose via1
RISER = 0.4        # met3 riser width
CAP_MARGIN = 0.3   # capm to the first top-plate via3
IMPLANT = 0.125    # nsdm and psdm around diffusion
WELL = 0.18        # nwell around p diffusion and n taps
LVT = 0.18         # lvtn around gates

# single cuts of a via stack: size, and the pads that enclose them (below, above)
# A met3 or met4 pad is 0.49 square for the 0.24 um2 minimum area, not for enclosure.
CUTS = {
    "mcon": (0.17, ("li", 0.17, 0.35), ("met1", 0.29, 0.29)),
    "via1": (0.15, ("met1", 0.32, 0.32), ("met2", 0.32, 0.32)),
    "via2": (0.2, ("met2", 0.37, 0.37), ("met3", 0.49, 0.49)),
    "via3": (0.2, ("met3", 0.49, 0.49), ("met4", 0.49, 0.49)),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def floor(value):
    return round((value + 1e-9) // GRID * GRID, 4)


class Pins:
    """Terminals of a row, each a met1 end (net, x, y) that a stub takes to a channel above or below."""

    def __init__(self):
        self.up, self.down = [], []

    def add(self, net, x, y, upward):
        (self.up if upward else self.down).append((net, snap(x), snap(y)))

    def extend(self, other):
        self.up += other.up
        self.down += other.down


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))
        return x0, y0, x1, y1

    def hwire(self, layer, y, x0, x1, width):
        return self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        return self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside the box; returns the cut boxes."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        pitch = size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1 + 1e-6))
        rows = max(1, int((y1 - y0 - size) / pitch + 1 + 1e-6))
        left = x0 + floor((x1 - x0 - columns * pitch + space) / 2)
        bottom = y0 + floor((y1 - y0 - rows * pitch + space) / 2)
        found = []
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                found.append(self.box(layer, x, y, x + size, y + size))
        return found

    def via(self, x, y, lower, upper):
        """A stack of single cuts from one conductor up to another, with its landing pads."""
        for layer in STACK[STACK.index(lower):STACK.index(upper)]:
            cut = CUT_ABOVE[layer]
            size, below, above = CUTS[cut]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for pad, width, height in (below, above):
                self.box(pad, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, net, layer, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LAYERS[layer][0], texttype=LABEL_TYPE))


# devices

def contact_column(draw, x, y0, y1):
    """licon, li, mcon and met1 over a source, drain or tap column; returns the met1 strip's ends."""
    draw.cuts("licon", x - 0.085, y0 + 0.06, x + 0.085, y1 - 0.06, 0.17, 0.17)
    draw.box("li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    found = draw.cuts("mcon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.19)
    low, high = min(box[1] for box in found) - 0.06, max(box[3] for box in found) + 0.06
    draw.box("met1", x - STUB / 2, low, x + STUB / 2, high)
    return low, high


def mos(draw, x, y, kind, width, length, sd_nets, gate_nets, flip=False):
    """One diffusion strip with a gate for each entry of gate_nets, sources and drains between.

    Gate contacts lie on the far side from y and the met1 of each source and drain ends near y:
    a plain strip sits on y with its gates above, a flipped one hangs from y with its gates below.
    A diffusion whose net is None joins only its two neighbours and gets no pin. length is one
    for every gate, or a list with one for each gate, for a stack of devices of different lengths.
    Returns the pins, the diffusion's box and the box of its gates."""
    count = len(gate_nets)
    lengths = list(length) if isinstance(length, (list, tuple)) else [length] * count
    assert len(sd_nets) == count + 1 and len(lengths) == count
    starts = [x + SD + sum(lengths[:i]) + i * SD for i in range(count)]
    span = sum(lengths) + (count + 1) * SD
    sign = -1 if flip else 1

    def at(v):
        return y + sign * v

    diffusion = draw.box("diff", x, at(0), x + span, at(width))
    pins = Pins()
    for i, net in enumerate(sd_nets):
        centre = x + SD / 2 + sum(lengths[:i]) + i * SD
        low, high = contact_column(draw, centre, diffusion[1], diffusion[3])
        if net:
            pins.add(net, centre, high if flip else low, flip)

    head = width + 0.30
    for i, net in enumerate(gate_nets):
        centre = starts[i] + lengths[i] / 2
        draw.box("poly", starts[i], at(-0.13), starts[i] + lengths[i], at(width + 0.55))
        draw.box("licon", centre - 0.085, at(head), centre + 0.085, at(head + 0.17))
        draw.box("li", centre - 0.085, at(head - 0.09), centre + 0.085, at(head + 0.26))
        draw.box("mcon", centre - 0.085, at(head), centre + 0.085, at(head + 0.17))
        draw.box("met1", centre - 0.145, at(head - 0.06), centre + 0.145, at(head + 0.23))
        pins.add(net, centre, at(head + 0.23), not flip)
    first, last = starts[0] + lengths[0] / 2, starts[-1] + lengths[-1] / 2
    draw.box("npc", first - 0.185, at(head - 0.1), last + 0.185, at(head + 0.27))
    gates = (x + SD, diffusion[1], x + span - SD, diffusion[3])
    return pins, diffusion, gates


def tap(draw, x, y, height, net, flip=False):
    """A substrate or well tap column, 0.41 wide."""
    sign = -1 if flip else 1
    box = draw.box("tap", x, y, x + 0.41, y + sign * height)
    centre = x + 0.205
    draw.cuts("licon", centre - 0.085, box[1] + 0.12, centre + 0.085, box[3] - 0.12, 0.17, 0.17)
    draw.box("li", centre - 0.085, box[1] + 0.04, centre + 0.085, box[3] - 0.04)
    found = draw.cuts("mcon", centre - 0.085, box[1] + 0.04, centre + 0.085, box[3] - 0.04, 0.17, 0.19)
    low, high = min(b[1] for b in found) - 0.06, max(b[3] for b in found) + 0.06
    draw.box("met1", centre - STUB / 2, low, centre + STUB / 2, high)
    pins = Pins()
    pins.add(net, centre, high if flip else low, flip)
    return pins, box


IMPLANTS = {"n": "nsdm", "nlvt": "nsdm", "p": "psdm", "plvt": "psdm", "ptap": "psdm", "ntap": "nsdm"}


def row(draw, x, y, items, flip=False, gap=GAP, strip=False):
    """Devices and taps side by side from x, with their implants, lvtn and nwell.

    Each item is (kind, width, length, sd_nets, gate_nets) for a device, (kind, net) for a tap,
    or a number for extra space. A strip is a tap along the whole row on the y side, joined to the
    end taps, for rows too long for taps at their ends alone (latch-up wants a tap within 15 um).
    Returns the pins and the row's right end."""
    sign = -1 if flip else 1
    pins, placed, height = Pins(), [], 0.0
    for item in items:
        if not isinstance(item, (int, float)) and item[0] not in ("ptap", "ntap"):
            height = max(height, item[1])
    reach = 0.81 if strip else 0.0
    for item in items:
        if isinstance(item, (int, float)):
            x += item
            continue
        if item[0] in ("ptap", "ntap"):
            found, box = tap(draw, x, y - sign * reach, height + reach, item[1], flip)
            gates = None
        else:
            found, box, gates = mos(draw, x, y, *item, flip=flip)
        pins.extend(found)
        placed.append((item[0], box, gates))
        x = box[2] + gap
    start, end = placed[0][1][0], placed[-1][1][2]
    if strip:
        box = draw.box("tap", start, y - sign * 0.4, end, y - sign * 0.81)
        first = placed[0][1][2] + 0.2 if placed[0][0] in ("ptap", "ntap") else start + 0.12
        last = placed[-1][1][0] - 0.2 if placed[-1][0] in ("ptap", "ntap") else end - 0.12
        draw.cuts("licon", first, box[1] + 0.12, last, box[3] - 0.12, 0.17, 0.17)
        draw.box("li", start + 0.04, box[1] + 0.04, end - 0.04, box[3] - 0.04)

    # implants, split halfway where they change
    groups = []
    for kind, box, _ in placed:
        if groups and IMPLANTS[groups[-1][0]] == IMPLANTS[kind]:
            groups[-1][1].append(box)
        else:
            groups.append((kind, [box]))
    far = y + sign * (height + IMPLANT)
    near = y - sign * (0.2 if strip else IMPLANT)
    outer = y - sign * (reach + IMPLANT)
    for n, (kind, boxes) in enumerate(groups):
        left = boxes[0][0] - IMPLANT if n == 0 else (groups[n - 1][1][-1][2] + boxes[0][0]) / 2
        right = boxes[-1][2] + IMPLANT if n == len(groups) - 1 else (boxes[-1][2] + groups[n + 1][1][0][0]) / 2
        draw.box(IMPLANTS[kind], snap(left), outer if kind in ("ptap", "ntap") else near, snap(right), far)
    if strip:
        kind = placed[0][0]
        draw.box(IMPLANTS[kind], start - IMPLANT, outer, end + IMPLANT, y - sign * 0.2)

    # threshold implant over each run of lvt gates
    run = []
    for kind, _, gates in placed + [("end", None, None)]:
        if kind in ("nlvt", "plvt"):
            run.append(gates)
        elif run:
            draw.box("lvtn", run[0][0] - LVT, min(g[1] for g in run) - LVT, run[-1][2] + LVT, max(g[3] for g in run) + LVT)
            run = []

    if any(kind in ("p", "plvt") for kind, _, _ in placed):
        draw.box("nwell", start - WELL, y - sign * (reach + WELL), end + WELL, y + sign * (height + WELL))
    return pins, x - gap


def gather(*places):
    """{net: [x, ...]} from dicts that give each net an x or a list of them."""
    found = {}
    for group in places:
        for net, where in group.items():
            found.setdefault(net, []).extend(where if isinstance(where, list) else [where])
    return found


def channel(draw, y, nets, pins, reach=None):
    """Horizontal met2 tracks from y upward, one a net, and the met1 stubs that bring pins to them.

    Pins below the channel come in pins.up, those above in pins.down. reach adds x positions
    that a track must cover (risers, ports). Returns {net: track centre}."""
    centres = {net: snap(y + TRACK / 2 + PITCH * n) for n, net in enumerate(nets)}
    xs = {net: list((reach or {}).get(net, [])) for net in nets}
    stubs, vias = [], {}
    for upward, group in ((True, pins.up), (False, pins.down)):
        for net, x, pin_y in group:
            if net not in centres:
                raise ValueError(f"no track for {net} in the channel at y = {y}")
            track = centres[net]
            y0, y1 = (pin_y, track + 0.16) if upward else (track - 0.16, pin_y)
            draw.box("met1", x - STUB / 2, y0, x + STUB / 2, y1)
            vias.setdefault(net, []).append(x)
            xs[net].append(x)
            stubs.append((net, x, y0, y1))

    # stubs of one net closer than a via pitch share one via and a met1 bridge
    for net, places in vias.items():
        track, kept = centres[net], None
        for x in sorted(set(places)):
            if kept is not None and x - kept < 0.32:
                draw.hwire("met1", track, kept, x, STUB)
                continue
            draw.box("via1", x - 0.075, track - 0.075, x + 0.075, track + 0.075)
            kept = x

    # stubs of one net too close for met1 spacing are filled between where both run
    for a in range(len(stubs)):
        for b in range(a):
            (net, x, y0, y1), (other, u, v0, v1) = stubs[a], stubs[b]
            if abs(x - u) >= STUB + 0.14:
                continue
            if net == other and x != u:
                draw.box("met1", min(x, u), max(y0, v0), max(x, u), min(y1, v1))
            elif net != other and y0 < v1 + 0.14 and v0 < y1 + 0.14:
                raise ValueError(f"stubs of {net} and {other} meet at x = {x:.3f}, y = {y0:.3f}")
    for net, places in xs.items():
        if places:
            draw.hwire("met2", centres[net], min(places) - 0.2, max(places) + 0.2, TRACK)
    return centres


def riser(draw, x, tracks):
    """A met3 riser at x joining met2 tracks at the given heights."""
    low, high = min(tracks), max(tracks)
    draw.vwire("met3", x, low - 0.2, high + 0.2, RISER)
    for y in tracks:
        draw.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mim(draw, x, y, width, length):
    """A MIM capacitor with its lower left capm corner at (x, y): met3 plate below, met4 over a via3 array.

    Returns the capm box."""
    capm = draw.box("capm", x, y, x + width, y + length)
    draw.box("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    draw.cuts("via3", x + CAP_MARGIN, y + CAP_MARGIN, x + width - CAP_MARGIN, y + length - CAP_MARGIN, 0.2, 0.2)
    draw.box("met4", x + CAP_MARGIN - 0.1, y + CAP_MARGIN - 0.1, x + width - CAP_MARGIN + 0.1, y + length - CAP_MARGIN + 0.1)
    return capm


def poly_resistor(draw, x, y, width, length):
    """A res_high_po body of width by length from (x, y) along x, with a 2.08 um contact head at
    each end as the kit draws it; returns the x of the two heads' centres."""
    draw.box("poly", x - 2.08, y, x + length + 2.08, y + width)
    draw.box("polyres", x, y, x + length, y + width)
    side = max(0.29, (1.27 - width) / 2)
    draw.box("rpm", x - 2.28, y - side, x + length + 2.28, y + width + side)
    draw.box("psdm", x - 2.19, y - 0.11, x + length + 2.19, y + width + 0.11)
    draw.box("npc", x - 2.175, y - 0.095, x + length + 2.175, y + width + 0.095)

    # 0.19 by 2 um contact slots, as many across as the kit's model counts
    slots = max(1, int(0.5 + (width - 0.33) / 0.36))
    first = y + floor((width - (slots * 0.36 - 0.17)) / 2)
    for inner, outer in ((x, x - 2.0), (x + length, x + length + 2.0)):
        for n in range(slots):
            draw.box("licon", inner, first + n * 0.36, outer, first + n * 0.36 + 0.19)
        step = 0.08 if outer < inner else -0.08
        draw.box("li", inner + step, y, outer - step, y + width)
        draw.cuts("mcon", inner - 3 * step / 4, y, outer + 3 * step / 4, y + width, 0.17, 0.19)
        draw.box("met1", inner + step / 2, y + 0.02, outer - step / 2, y + width - 0.02)
    return (x - 1.04, x + length + 1.04)


def joined(below, above):
    """The pins that a channel between two rows takes: the lower row's upward, the upper row's downward."""
    pins = Pins()
    pins.up, pins.down = list(below.up), list(above.down)
    return pins


# blocks

def refhold(draw, x, y):
    """hzw_refhold: the inverters, the sleep pull-down, the lvt switch with its dummy beside the
    hold capacitor. Returns {port: (x, y)} of a point on each port's track."""
    sizes = {                                   # W, L
        "IZ1N": (0.42, 0.5), "IZ1P": (0.84, 0.5),
        "IZ2N": (1.68, 0.5), "IZ2P": (0.84, 0.5),
        "IEN": (0.42, 0.5), "IEP": (0.42, 0.5),
        "MPD": (0.42, 2.0),
        "MS": (8.0, 1.0), "MDM": (4.0, 1.0),    # MS in two fingers of MDM's width
        "CH": (31.6, 31.6),
    }
    finger, switch_length = sizes["MDM"]
    assert sizes["MS"] == (2 * finger, switch_length)

    below = ["VSS", "REF", "ENB", "DET", "ZB", "ZG"]
    middle = ["ZG", "ENB", "ZERO", "ZB", "BIAS_EN"]
    above = ["VDDA", "ZB", "ZG", "ENB"]
    n_items = [("ptap", "VSS"),
               ("n", *sizes["IZ1N"], ["VSS", "ZB"], ["ZERO"]),
               ("n", *sizes["IZ2N"], ["VSS", "ZG"], ["ZB"]),
               ("n", *sizes["IEN"], ["VSS", "ENB"], ["BIAS_EN"]),
               ("n", *sizes["MPD"], ["VSS", "REF"], ["ENB"]),
               ("ptap", "VSS"),
               ("nlvt", finger, switch_length, ["REF", "REF", "DET", "REF"], ["ZB", "ZG", "ZG"]),
               ("ptap", "VSS")]
    p_items = [("ntap", "VDDA"),
               ("p", *sizes["IZ1P"], ["VDDA", "ZB"], ["ZERO"]),
               ("p", *sizes["IZ2P"], ["VDDA", "ZG"], ["ZB"]),
               ("p", *sizes["IEP"], ["VDDA", "ENB"], ["BIAS_EN"]),
               ("ntap", "VDDA")]
    n_height = max(item[1] for item in n_items if item[0] in ("n", "nlvt"))
    p_height = max(item[1] for item in p_items if item[0] == "p")

    # Each port rises to the bus at its own x on the left. DET's riser runs between VSS and VDDA,
    # because ZERO's falling edge would kick DET just before the switch opens and REF would keep it.
    ports = {net: snap(x + 0.4 + 0.7 * n) for n, net in enumerate(["REF", "VSS", "DET", "VDDA", "BIAS_EN", "ZERO"])}

    # rows and channels, bottom up
    left = x + 1.0
    n_base = y + len(below) * PITCH + 0.3
    n_pins, n_end = row(draw, left, n_base, n_items)
    middle_base = n_base + n_height + 0.83
    p_base = middle_base + len(middle) * PITCH + 0.3 + p_height + 0.53
    p_pins, p_end = row(draw, left, p_base, p_items, flip=True)
    above_base = p_base + 0.35

    # ZB, ZG and ENB rise through all three channels right of the p row
    risers = {net: snap(p_end + 1.0 + 0.7 * n) for n, net in enumerate(["ZB", "ZG", "ENB"])}

    # hold capacitor right of the switch; its plate runs down over the VSS track
    cap_x, cap_y = n_end + 3.2, y + 1.2
    capm = mim(draw, cap_x, cap_y, *sizes["CH"])
    draw.box("met3", capm[0] - 0.2, y - 0.1, capm[2] + 0.2, capm[1])
    ground = snap(y + TRACK / 2 + PITCH * below.index("VSS"))
    assert ground + 0.1 < capm[1] - 0.1, "the plate's vias must stay 0.1 um off capm"
    plate_vias = [snap(capm[0] + 0.4 + 0.8 * n) for n in range(int((capm[2] - capm[0] - 0.6) / 0.8))]
    for via_x in plate_vias:
        draw.box("via2", via_x - 0.1, ground - 0.1, via_x + 0.1, ground + 0.1)

    # Other met3 keeps 1.2 um from a bottom plate (1.34 um from capm in Magic's rules), so the
    # top plate's landing stands 1.4 um off the plate.
    landing = capm[0] - 0.2 - 1.4 - 0.25

    reach = gather(ports, risers, {"VSS": [plate_vias[-1]], "REF": [landing]})
    low = channel(draw, y, below, joined(Pins(), n_pins), reach)
    mid = channel(draw, middle_base, middle, joined(n_pins, p_pins), reach)
    high = channel(draw, above_base, above, joined(p_pins, Pins()), reach)
    for net, riser_x in risers.items():
        riser(draw, riser_x, [low[net], mid[net], high[net]])

    # top plate: met4 strap to a met3 landing left of the plate, then down to the REF track
    strap = capm[1] + 1.0
    draw.vwire("met4", landing, low["REF"] - 0.245, strap + 0.3, 0.6)
    draw.hwire("met4", strap, landing - 0.3, capm[0] + 1.0, 0.6)
    draw.via(landing, low["REF"], "met2", "met4")

    tracks = {**high, **mid, **low}
    return {net: (port_x, tracks[net]) for net, port_x in ports.items()}


def drop(draw, x, top, track):
    """A met4 drop from a top plate at x down to a met2 track."""
    draw.vwire("met4", x, track - 0.245, top, 0.6)
    draw.via(x, track, "met2", "met4")


def plate_riser(draw, x, plate, track):
    """A met3 tongue of a bottom plate down to a met2 track at x; plate is the capm box."""
    draw.vwire("met3", x, track - 0.2, plate[1], 0.6)
    draw.box("via2", x - 0.1, track - 0.1, x + 0.1, track + 0.1)


def envdet(draw, x, y):
    """hzw_envdet: the detector and its footer in one strip, the header, RL and RV along the bottom,
    RG and CL right of the rows, and the other four capacitors above them. Returns {port: (x, y)}
    of a point on each port's track."""
    sizes = {                                   # W, L (resistors and MIM: W, L as in the netlist)
        "MD": (5.0, 1.0),                       # each of XMD1 to XMD12, one finger each
        "MF": (60.0, 0.5), "MH": (60.0, 0.5),   # in fingers of MD's width
        "RG": (0.69, 3.2), "RL": (1.0, 66.0), "RV": (1.0, 4.0),
        "CC": (19.7, 19.7), "CB": (22.0, 22.0), "CS": (39.4, 39.4), "CV": (26.3, 26.3), "CL": (9.9, 9.9),
        "IEN": (0.42, 0.5), "IEP": (0.84, 0.5), "MPD": (0.42, 0.5),
    }
    count = 12
    finger, length = sizes["MD"]
    short = sizes["MF"][1]
    assert count % 2 == 0 and sizes["MF"] == (count * finger, short) and sizes["MH"] == sizes["MF"]

    # footer and detector share one strip: VSS |BIAS_EN| S |G| DET |G| S |BIAS_EN| VSS, six times
    half = count // 2
    strip_sd = ["VSS", "S", "DET", "S"] * half + ["VSS"]
    strip_gates = ["BIAS_EN", "G", "G", "BIAS_EN"] * half
    strip_lengths = [short, length, length, short] * half
    # the enable inverter and DET's sleep pull-down share a VSS source beside the strip
    assert sizes["IEN"] == sizes["MPD"]
    n_items = [("ptap", "VSS"), ("n", finger, strip_lengths, strip_sd, strip_gates),
               ("n", *sizes["IEN"], ["ENB", "VSS", "DET"], ["BIAS_EN", "ENB"]), ("ptap", "VSS")]
    p_items = [("ntap", "VDDA"), ("p", finger, short, ["VDDA", "H"] * half + ["VDDA"], ["ENB"] * count),
               ("p", *sizes["IEP"], ["VDDA", "ENB"], ["BIAS_EN"]), ("ntap", "VDDA")]

    # TANK stays off DET's neighbours in the channel below the strip
    below = ["TANK", "VSS", "H", "S", "DET", "DV", "ENB"]
    # ENB and BIAS_EN run highest in the middle channel, so that the header's ENB gates and the
    # p row's enable inverter, above the detector strip, reach them without crossing its G stubs
    middle = ["G", "NB_DET", "VSS", "BIAS_EN", "ENB"]
    above = ["VDDA", "H", "ENB"]
    ports = {net: snap(x + 0.4 + 0.7 * n) for n, net in enumerate(["VSS", "DET", "TANK", "BIAS_EN", "NB_DET", "VDDA"])}

    # RL along the bottom, in one straight body: a folded one gets a contact head for each fold,
    # about 380 ohm apiece, and DET sits at VDDA less I*RL. RV follows in line past RL's DET end.
    rl_width, rl_length = sizes["RL"]
    rv_width, rv_length = sizes["RV"]
    rl_heads = poly_resistor(draw, x + 3.0, y, rl_width, rl_length)
    rv_heads = poly_resistor(draw, rl_heads[1] + 5.0, y, rv_width, rv_length)
    resistor_pins = Pins()
    for net, head, width in (("H", rl_heads[0], rl_width), ("DET", rl_heads[1], rl_width),
                             ("DET", rv_heads[0], rv_width), ("DV", rv_heads[1], rv_width)):
        resistor_pins.add(net, head, y + width - 0.02, True)

    # rows and channels, starting right of RL's H end
    left = rl_heads[0] + 1.0
    below_base = y + rl_width + 0.9
    n_base = below_base + len(below) * PITCH + 0.3
    n_pins, n_end = row(draw, left, n_base, n_items)
    rg_width, rg_length = sizes["RG"]
    rg_heads = poly_resistor(draw, n_end + 4.5, n_base + 2.0, rg_width, rg_length)
    n_pins.add("G", rg_heads[0], n_base + 2.0 + rg_width - 0.02, True)
    n_pins.add("NB_DET", rg_heads[1], n_base + 2.0 + rg_width - 0.02, True)
    middle_base = n_base + finger + 0.83
    p_base = middle_base + len(middle) * PITCH + 0.3 + finger + 0.53
    p_pins, p_end = row(draw, left, p_base, p_items, flip=True)
    above_base = p_base + 0.35
    risers = {"H": snap(p_end + 1.5), "VSS": snap(p_end + 2.2), "ENB": snap(p_end + 2.9)}

    # CC (G) and above it CB, then CS and CV. CB stands 1.5 um right of CC, so that its drop
    # passes beside CC's top plate, and its plate is joined to CS's (VSS).
    cap_y = above_base + len(above) * PITCH + 1.5
    caps = {"CC": mim(draw, x + 1.0, cap_y, *sizes["CC"])}
    cb_right = caps["CC"][0] + 1.5 + sizes["CB"][0]
    caps["CS"] = mim(draw, max(caps["CC"][2], cb_right) + 3.0, cap_y, *sizes["CS"])
    caps["CV"] = mim(draw, caps["CS"][2] + 3.0, cap_y, *sizes["CV"])
    caps["CB"] = mim(draw, caps["CC"][0] + 1.5, caps["CC"][3] + 2.0, *sizes["CB"])
    draw.box("met3", caps["CB"][2], caps["CB"][1] - 0.2, caps["CS"][0], caps["CB"][3] + 0.2)

    # CL right of RG, over the DET track; its capm clears the DET drop's landing by 1.34 um
    caps["CL"] = mim(draw, rl_heads[1] - 14.0, n_base + 0.7, *sizes["CL"])
    assert caps["CL"][3] + 0.2 + 1.34 < cap_y

    # G's tongue comes down the middle of CC, clear of the risers right of the rows
    tongues = {"G": caps["CC"][0] + 9.0, "VSS": caps["CS"][0] + 4.0, "VDDA": caps["CV"][0] + 2.0}
    assert tongues["G"] + 0.3 + 0.3 < min(risers.values())
    drops = {"TANK": (caps["CC"][0] + 5.0, caps["CC"]), "NB_DET": (caps["CC"][2] + 0.9, caps["CB"]),
             "S": (caps["CS"][0] + 1.0, caps["CS"]), "DV": (rv_heads[1] + 1.5, caps["CV"]),
             "DET": (caps["CL"][0] + 1.0, caps["CL"])}
    ground = caps["CL"][2] - 2.0

    reach = gather(ports, risers, tongues, {"VSS": ground}, {net: place for net, (place, _) in drops.items()})
    low = channel(draw, below_base, below, joined(resistor_pins, n_pins), reach)
    mid = channel(draw, middle_base, middle, joined(n_pins, p_pins), reach)
    high = channel(draw, above_base, above, joined(p_pins, Pins()), reach)
    riser(draw, risers["H"], [low["H"], high["H"]])
    riser(draw, risers["VSS"], [low["VSS"], mid["VSS"]])
    riser(draw, risers["ENB"], [low["ENB"], mid["ENB"], high["ENB"]])
    plate_riser(draw, tongues["G"], caps["CC"], mid["G"])
    plate_riser(draw, tongues["VSS"], caps["CS"], mid["VSS"])
    plate_riser(draw, tongues["VDDA"], caps["CV"], high["VDDA"])
    plate_riser(draw, ground, caps["CL"], low["VSS"])
    tracks = {**high, **mid, **low}
    for net, (place, cap) in drops.items():
        drop(draw, place, cap[1] + 1.0, tracks[net])
    return {net: (port_x, tracks[net]) for net, port_x in ports.items()}


def gain(draw, x, y):
    """hzw_gain: the input and load fingers in one strip with the bias stack and the n half of the
    logic, the PMOS mirror and the p half above, the reset switch in its own well over the input
    strip, and the three capacitors on the right. Returns {port: (x, y)} of a point on each port's
    track."""
    sizes = {                                       # W, L of one instance (MIM: W, L)
        "MIN": (1.0, 0.5), "ML": (1.0, 0.5),        # XMINA to XMINN, XMLA and XMLB
        "MB": (4.0, 2.0), "MBF": (4.0, 0.5),
        "MPD": (4.0, 1.0), "MP": (4.0, 1.0),        # MP: XMPA, XMPB, XMPC and XMPE
        "IAN": (0.42, 0.5), "IAP": (0.84, 0.5), "IBN": (0.42, 0.5), "IBP": (0.84, 0.5),
        "IEN": (0.42, 0.5), "IEP": (0.42, 0.5), "MPU": (0.42, 0.5), "MPL": (0.42, 0.5),
        "MRS": (2.0, 0.35), "MRD": (1.0, 0.35),     # MRS in two fingers of MRD's width
        "CIN": (15.6, 15.6), "CFF": (2.95, 2.95), "CL": (15.6, 15.6), "CX": (9.9, 9.9),
        "RF": (0.69, 8.0),
    }
    counts = {"MIN": 14, "ML": 2, "MP": 4}

    # input strip: a load finger at each end inside the VSS dummies, so that both sets share one
    # centroid and G has the fewest AOUT gates beside it
    assert sizes["ML"] == sizes["MIN"]
    input_order = ["ML"] * (counts["ML"] // 2) + ["MIN"] * counts["MIN"] + ["ML"] * (counts["ML"] // 2)
    assert input_order == input_order[::-1]
    for name in ("MIN", "ML"):
        assert input_order.count(name) == counts[name], f"{name} needs {counts[name]} fingers"
    input_sd, input_gates = fingers(input_order, {"MIN": "AOUT", "ML": "AOUT"}, {"MIN": "G", "ML": "AOUT"}, "VSS")

    # mirror: the diode between two pairs of outputs, each pair with a dummy at its outer end
    assert sizes["MPD"] == sizes["MP"] and counts["MP"] == 4
    mirror_width, mirror_length = sizes["MP"]
    mirror = [("p", mirror_width, mirror_length, ["VDDA", "VDDA", "AOUT", "VDDA"], ["VDDA", "PB", "PB"]),
              ("p", mirror_width, mirror_length, ["VDDA", "PB"], ["PB"]),
              ("p", mirror_width, mirror_length, ["VDDA", "AOUT", "VDDA", "VDDA"], ["PB", "PB", "VDDA"])]

    # bias stack: MB on its footer, with no contact to FB between them
    assert sizes["MB"][0] == sizes["MBF"][0]
    stack = ("n", sizes["MB"][0], [sizes["MB"][1], sizes["MBF"][1]], ["PB", None, "VSS"], ["NB_CMP", "BIAS_EN"])

    # inverters and sleep devices in pairs that share a source
    assert sizes["IAN"] == sizes["IBN"] and sizes["IAP"] == sizes["IBP"]
    assert sizes["IEN"] == sizes["MPL"] and sizes["IEP"] == sizes["MPU"]
    n_items = [("ptap", "VSS"),
               ("n", *sizes["IAN"], ["AZB", "VSS", "AZT"], ["AUTOZERO", "AZB"]),
               ("n", *sizes["IEN"], ["ENB", "VSS", "AOUT"], ["BIAS_EN", "ENB"]),
               stack,
               ("ptap", "VSS"),
               ("n", *sizes["MIN"], input_sd, input_gates),
               ("ptap", "VSS")]
    p_items = [("ntap", "VDDA"),
               ("p", *sizes["IAP"], ["AZB", "VDDA", "AZT"], ["AUTOZERO", "AZB"]),
               ("p", *sizes["IEP"], ["ENB", "VDDA", "PB"], ["BIAS_EN", "BIAS_EN"]),
               *mirror,
               ("ntap", "VDDA")]

    # reset switch: the dummy, then the switch's two fingers around their AOUT source
    finger, switch_length = sizes["MRD"]
    assert sizes["MRS"] == (2 * finger, switch_length)
    switch_items = [("plvt", finger, switch_length, ["G", "G", "AOUT", "G"], ["AZT", "AZB", "AZB"]), ("ntap", "AOUT")]

    # Channels, bottom up. G runs lowest in b, right over its gates. The clocked tracks stay left of
    # the input strip in a and b, and reach the switch only in c, above the switch row. In b the
    # p row's sources and drains come down between the n row's gates, so their tracks lie higher.
    a = ["DET", "VSS", "AOUT", "PB", "VDDA", "ENB", "AZT", "AZB"]
    b = ["G", "VSS", "BIAS_EN", "NB_CMP", "AOUT", "ENB", "AUTOZERO", "AZB", "AZT", "VDDA", "PB"]
    c = ["PB", "VDDA", "BIAS_EN", "AUTOZERO", "AZT", "AZB"]
    ports = {net: snap(x + 0.4 + 0.7 * n) for n, net in enumerate(["AUTOZERO", "BIAS_EN", "NB_CMP", "VDDA"])}
    joins = {"VDDA": "a b c", "PB": "a b c", "BIAS_EN": "b c", "ENB": "a b", "AUTOZERO": "b c",
             "AZT": "a b c", "AZB": "a b c"}
    risers = {net: snap(x + 3.5 + 0.7 * n) for n, net in enumerate(joins)}
    left = max(risers.values()) + 0.9

    def height(items):
        return max(item[1] for item in items if item[0] not in ("ptap", "ntap"))

    n_base = y + len(a) * PITCH + 0.3
    b_base = n_base + height(n_items) + 0.83
    p_base = b_base + len(b) * PITCH + 0.3
    p_pins, p_end = row(draw, left, p_base, p_items)
    c_base = p_base + height(p_items) + 0.83

    # The switch's well is tied to AOUT, 1.6 um from the VDDA well (nwell spacing 1.27 um). The
    # switch and the input strip share a centre, so that the switch's G contacts come down between
    # input gates and clear the load fingers' AOUT gates.
    switch_x = p_end + 2 * WELL + 1.6
    scratch = Drawing(gdstk.Cell("scratch"))
    trials = [row(scratch, left, n_base, n_items)[0].up, row(scratch, switch_x, p_base, switch_items)[0].down]
    centres = [sum(x for net, x, _ in pins if net == "G") / sum(net == "G" for net, _, _ in pins) for pins in trials]
    if centres[1] > centres[0]:
        n_items.insert(n_items.index(("n", *sizes["MIN"], input_sd, input_gates)) - 1, snap(centres[1] - centres[0]))
    else:
        switch_x = snap(switch_x + centres[0] - centres[1])
    n_pins, n_end = row(draw, left, n_base, n_items)
    switch_pins, switch_end = row(draw, switch_x, p_base, switch_items)
    p_pins.extend(switch_pins)

    # AOUT and VSS join a to b right of the rows, where their ports are
    field = max(n_end, switch_end) + 1.0
    ports.update({"AOUT": snap(field), "VSS": snap(field + 0.7)})

    # CIN and CFF on one G plate right of the field, CL above them. Other met3 keeps 1.34 um from
    # capm, and another bottom plate 1.2 um from this one, so the plate stands off the VSS riser
    # and CL's tongue, and G reaches its track by a tab. KLayout takes each capm grown by 0.14 um
    # as a bottom plate even where two share one, so CFF stands 1.6 um off CIN.
    cap_x = ports["VSS"] + 0.2 + 1.5
    cap_y = y + len(a) * PITCH + 1.0
    cin = mim(draw, cap_x, cap_y, *sizes["CIN"])
    cff = mim(draw, cin[2] + 1.6, cap_y, *sizes["CFF"])
    draw.box("met3", cin[2], cff[1] - 0.2, cff[0], cff[3] + 0.2)
    cl = mim(draw, cap_x + 8.0, cin[3] + 2.0, *sizes["CL"])

    # CX left of CL on CL's VSS plate, its top plate (X) strapped down onto CIN's, and RF left of
    # CX, from a DET riser to X. RF's head keeps 2 um off CX's plate, as other met3 must.
    cx = mim(draw, cl[0] - 3.0 - sizes["CX"][0], cl[1] + 1.0, *sizes["CX"])
    draw.box("met3", cx[2], cl[1] + 2.0, cl[0], cl[1] + 8.0)
    assert cx[0] + 0.3 < cin[0] + 2.0 < cx[2] - 0.6
    draw.vwire("met4", cin[0] + 2.0, cin[3] - 1.0, cx[1] + 1.0, 0.6)
    rf_width, rf_length = sizes["RF"]
    rf_y = snap(cx[1] + 3.0)
    rf_heads = poly_resistor(draw, snap(cx[0] - 0.2 - 2.0 - 1.04 - rf_length), rf_y, rf_width, rf_length)
    head_y = rf_y + rf_width / 2
    draw.via(rf_heads[1], head_y, "met1", "met4")
    draw.hwire("met4", head_y, rf_heads[1] - 0.3, cx[0] + 1.0, 0.6)
    draw.via(rf_heads[0], head_y, "met1", "met3")

    # top plates: VDDA drops to a, and AOUT comes down past CFF, beyond CL's VSS tongue
    drops = {"VDDA": ((cff[0] + cff[2]) / 2, cff), "AOUT": (cl[2] - 0.7, cl)}
    ground = snap(cff[2] + 0.2 + 1.4 + 0.3)
    assert ground + 0.3 + 0.3 < drops["AOUT"][0] - 0.245 and ground - 0.3 > cl[0]
    ports["DET"] = snap(rf_heads[0])

    # each channel's tracks reach only their own ports and risers, so that AOUT and VSS stay out
    # from under the G plate
    homes = {"AUTOZERO": "b", "BIAS_EN": "b", "NB_CMP": "b", "VDDA": "a", "AOUT": "a", "VSS": "a", "DET": "a"}
    reach = {name: gather({net: ports[net] for net in homes if homes[net] == name},
                          {net: risers[net] for net in joins if name in joins[net].split()})
             for name in ("a", "b", "c")}
    reach["a"] = gather(reach["a"], {net: place for net, (place, _) in drops.items()}, {"VSS": ground})
    reach["b"] = gather(reach["b"], {"AOUT": ports["AOUT"], "VSS": ports["VSS"], "G": cap_x - 0.75})
    tracks = {
        "a": channel(draw, y, a, joined(Pins(), n_pins), reach["a"]),
        "b": channel(draw, b_base, b, joined(n_pins, p_pins), reach["b"]),
        "c": channel(draw, c_base, c, joined(p_pins, Pins()), reach["c"]),
    }
    for net, places in joins.items():
        riser(draw, risers[net], [tracks[name][net] for name in places.split()])
    riser(draw, ports["AOUT"], [tracks["a"]["AOUT"], tracks["b"]["AOUT"]])
    riser(draw, ports["VSS"], [tracks["a"]["VSS"], tracks["b"]["VSS"]])

    # G: a tab off the plate's left edge onto its track
    g_track = tracks["b"]["G"]
    assert cin[1] - 0.2 < g_track - 0.3 < g_track + 0.3 < cin[3]
    draw.box("met3", cap_x - 1.0, g_track - 0.3, cin[0], g_track + 0.3)
    draw.box("via2", cap_x - 0.85, g_track - 0.1, cap_x - 0.65, g_track + 0.1)
    plate_riser(draw, ground, cl, tracks["a"]["VSS"])
    assert tracks["c"]["AZB"] + 1.0 < rf_y
    riser(draw, ports["DET"], [tracks["a"]["DET"], head_y])
    for net, (place, cap) in drops.items():
        drop(draw, place, cap[1] + 1.0, tracks["a"][net])
    return {net: (port_x, tracks[homes[net]][net]) for net, port_x in ports.items()}


def fingers(order, drains, gates, source, dummies=True):
    """Source, drain and gate nets of a strip whose fingers belong to the devices in order.

    Neighbours pair up on a shared drain, so each pair has one drain net. A finger that finds no
    partner may stand alone at either end, its drain outermost. A dummy at each end, if asked for,
    has its gate and both sides on the outer diffusion's net."""
    sd, gate_nets, n = [source], [], 0
    if len(order) > 1 and drains[order[0]] != drains[order[1]]:
        sd, gate_nets, n = [drains[order[0]], source], [gates[order[0]]], 1
    while n < len(order):
        device = order[n]
        if n + 1 < len(order) and drains[order[n + 1]] == drains[device]:
            sd += [drains[device], source]
            gate_nets += [gates[device], gates[order[n + 1]]]
            n += 2
        elif n == len(order) - 1:
            sd.append(drains[device])
            gate_nets.append(gates[device])
            n += 1
        else:
            raise ValueError(f"{order[n]} at finger {n + 1} shares no drain with a neighbour")
    if not dummies:
        return sd, gate_nets
    return [sd[0]] + sd + [sd[-1]], [sd[0]] + gate_nets + [sd[-1]]


def comparator(draw, x, y):
    """hzw_comp: the tail, the lvt input pair in common centroid between its kickback fingers, the
    first-stage and second-stage loads as one array of a unit cell, the hysteresis trims and
    switches, and the output logic. Returns {port: (x, y)} of a point on each port's track."""
    sizes = {                                       # W, L of one instance
        "MT": (4.0, 2.0), "MTF": (4.0, 0.5),        # XMTA to XMTF, XMTFA to XMTFF
        "M1": (8.0, 1.25), "M2": (8.0, 1.25),       # XM1A to XM1H, XM2A to XM2H
        "MX1": (8.0, 1.25), "MX2": (8.0, 1.25),     # XMX1A to XMX1E, XMX2A to XMX2E
        "load": (12.0, 2.0),                        # every instance of M3 to M8
        "trim": (3.4, 2.0),                         # XMH0, XMH1A and XMH1B
        "trim base": (6.0, 2.0),                    # XMHB, always on
        "M4T": (3.0, 4.0),                          # XM4T, beside M4
        "MS0": (1.0, 0.5), "MS1": (1.0, 0.5), "MR": (1.0, 0.5),
        "M9": (2.0, 1.0), "M10": (2.0, 1.0),
        "MCL": (0.42, 0.5),
        "inverter n": (0.42, 0.5), "inverter p": (0.42, 0.5),   # IH0, IH1, IEN, IR
        "NA": (0.42, 0.5), "NP": (0.84, 0.5), "IO1": (0.42, 0.84, 0.5), "IO2": (0.84, 1.68, 0.5),
    }
    counts = {"MT": 6, "MTF": 6, "M1": 8, "M2": 8, "MX1": 5, "MX2": 5, "M3": 7, "M4": 4, "M5": 8, "M6": 4,
              "M7": 1, "M8": 1}

    # tail and footer, a strip each
    assert counts["MT"] == counts["MTF"]
    footer_sd = (["VSS", "FT"] * counts["MTF"])[:counts["MTF"] + 1]
    tail_sd = (["FT", "TAIL"] * counts["MT"])[:counts["MT"] + 1]

    # input pair: drain pairs in the order A B B A, dummies on TAIL at both ends
    assert sizes["M2"] == sizes["M1"] and counts["M1"] == counts["M2"] and counts["M1"] % 4 == 0
    pair_order = ["M1", "M1", "M2", "M2", "M2", "M2", "M1", "M1"] * (counts["M1"] // 4)
    pair_sd, pair_gates = fingers(pair_order, {"M1": "A", "M2": "B"}, {"M1": "INP", "M2": "INN"}, "TAIL")

    # kickback fingers in their own strips at the pair's two ends, the A side's on the left
    assert sizes["MX1"] == sizes["MX2"] == sizes["M1"] and counts["MX1"] == counts["MX2"]
    kick_a = ("nlvt", *sizes["MX2"], ["A"] * (counts["MX2"] + 1), ["INN"] * counts["MX2"])
    kick_b = ("nlvt", *sizes["MX1"], ["B"] * (counts["MX1"] + 1), ["INP"] * counts["MX1"])

    # Loads: one unit cell a finger. M7 and M8 stand alone at the two ends, drain outermost, and
    # take the place of dummies for the matched units between them. The row is mirrored about the
    # M3 at its centre, so M3, M4, M5 and M6 all have their centroid there. With an odd number of
    # matched units the drains can't all pair up in one strip, so the row breaks right of the
    # centre, and the first unit past the break stands alone with its drain on the break.
    half = ["M5", "M3", "M4", "M6", "M3", "M5", "M6", "M4", "M5", "M3", "M5"]
    load_order = ["M7"] + half + ["M3"] + half[::-1] + ["M8"]
    for name in ("M3", "M4", "M5", "M6", "M7", "M8"):
        assert load_order.count(name) == counts[name], f"{name} needs {counts[name]} unit cells"
    load_drains = {"M3": "A", "M5": "A", "M6": "B", "M4": "B", "M7": "D", "M8": "C"}
    load_gate_nets = {"M3": "A", "M5": "B", "M6": "B", "M4": "A", "M7": "A", "M8": "B"}
    centre = len(load_order) // 2
    left_sd, left_gates = fingers(load_order[:centre + 1], load_drains, load_gate_nets, "VDDA", dummies=False)
    right_sd, right_gates = fingers(load_order[centre + 1:][::-1], load_drains, load_gate_nets, "VDDA",
                                    dummies=False)
    unit_width, unit_length = sizes["load"]
    loads = [("p", unit_width, unit_length, left_sd, left_gates),
             ("p", unit_width, unit_length, right_sd[::-1], right_gates[::-1])]

    assert sizes["MS1"] == sizes["MS0"] == sizes["MR"]
    assert sizes["M10"] == sizes["M9"]
    n1_items = [("ptap", "VSS"),
                ("n", *sizes["MTF"], footer_sd, ["BIAS_EN"] * counts["MTF"]),
                ("n", *sizes["MT"], tail_sd, ["NB_CMP"] * counts["MT"]),
                kick_a,
                ("nlvt", *sizes["M1"], pair_sd, pair_gates),
                kick_b,
                ("n", *sizes["M9"], ["D", "VSS", "C"], ["D", "D"]),
                ("n", *sizes["MCL"], ["VSS", "C"], ["ENB"]),
                ("ptap", "VSS")]
    # trims in the order MH0, MH1A, MH1B, then MHB in a strip of its own width
    p1_items = [("ntap", "VDDA"),
                *loads,
                ("p", *sizes["trim"], ["H0", "A", "H1", "A"], ["B"] * 3),
                ("p", *sizes["trim base"], ["A", "VDDA"], ["B"]),
                ("p", *sizes["M4T"], ["VDDA", "B"], ["A"]),
                ("p", *sizes["MS0"], ["H0", "VDDA", "H1"], ["HYS0B", "HYS1B"]),
                ("p", *sizes["MR"], ["A", "VDDA"], ["RELEASE"]),
                ("ntap", "VDDA")]
    inverter_n, inverter_p = sizes["inverter n"], sizes["inverter p"]
    logic = [("HYS0B", "HYS0"), ("HYS1B", "HYS1"), ("ENB", "BIAS_EN"), ("RELB", "RELEASE")]
    p2_items = [("ntap", "VDDA")] + [("p", *inverter_p, ["VDDA", out], [gate]) for out, gate in logic]
    p2_items += [("p", *sizes["NP"], ["VDDA", None, "OB"], ["C", "RELB"]),
                 ("p", sizes["IO1"][1], sizes["IO1"][2], ["VDDA", "OBB"], ["OB"]),
                 ("p", sizes["IO2"][1], sizes["IO2"][2], ["VDDA", "OUT"], ["OBB"]), ("ntap", "VDDA")]
    n2_items = [("ptap", "VSS")] + [("n", *inverter_n, ["VSS", out], [gate]) for out, gate in logic]
    n2_items += [("n", *sizes["NA"], ["VSS", "OB", "VSS"], ["C", "RELB"]),
                 ("n", sizes["IO1"][0], sizes["IO1"][2], ["VSS", "OBB"], ["OB"]),
                 ("n", sizes["IO2"][0], sizes["IO2"][2], ["VSS", "OUT"], ["OBB"]), ("ptap", "VSS")]

    # channels, bottom up
    a1 = ["VSS", "FT", "TAIL", "A", "B", "D", "C"]
    # a ground track between the inputs, against AOUT to REF coupling
    b1 = ["INP", "VSS", "INN", "NB_CMP", "BIAS_EN", "TAIL", "D", "ENB", "HYS0B", "HYS1B", "RELEASE", "A", "B", "VDDA"]
    c1 = ["A", "B", "H0", "H1", "D", "C", "VDDA", "HYS0B", "HYS1B", "ENB", "RELB", "OB", "OBB", "OUT"]
    b2 = ["HYS0", "HYS1", "BIAS_EN", "RELEASE", "C", "RELB", "OB", "OBB"]
    c2 = ["VSS", "HYS0B", "HYS1B", "ENB", "RELB", "OB", "OBB", "OUT"]
    port_names = ["INP", "VSS", "INN", "VDDA", "NB_CMP", "BIAS_EN", "RELEASE", "HYS0", "HYS1", "OUT"]
    ports = {net: snap(x + 0.4 + 0.7 * n) for n, net in enumerate(port_names)}
    left = x + 0.4 + 0.7 * len(port_names) + 0.6

    def height(items):
        return max(item[1] for item in items if item[0] in ("n", "nlvt", "p"))

    n1_base = y + len(a1) * PITCH + 1.1
    n1_pins, n1_end = row(draw, left, n1_base, n1_items, strip=True)
    b1_base = n1_base + height(n1_items) + 0.83
    p1_base = b1_base + len(b1) * PITCH + 0.3 + height(p1_items) + 0.53
    p1_pins, p1_end = row(draw, left, p1_base, p1_items, flip=True, strip=True)
    c1_base = p1_base + 1.15
    p2_base = c1_base + len(c1) * PITCH + 0.3
    p2_pins, p2_end = row(draw, left, p2_base, p2_items)
    b2_base = p2_base + height(p2_items) + 0.83
    n2_base = b2_base + len(b2) * PITCH + 0.3 + height(n2_items) + 0.53
    n2_pins, _ = row(draw, left, n2_base, n2_items, flip=True)
    c2_base = n2_base + 0.35

    # risers right of the rows
    field = max(n1_end, p1_end, p2_end) + 1.0
    joins = {"A": "a1 b1 c1", "B": "a1 b1 c1", "D": "a1 b1 c1", "C": "a1 c1 b2", "TAIL": "a1 b1",
             "ENB": "b1 c1 c2", "HYS0B": "b1 c1 c2", "HYS1B": "b1 c1 c2", "RELB": "c1 b2 c2",
             "OB": "c1 b2 c2", "OBB": "c1 b2 c2", "OUT": "c1 c2", "VSS": "a1 b1 c2", "BIAS_EN": "b1 b2",
             "VDDA": "b1 c1", "RELEASE": "b1 b2"}
    risers = {net: snap(field + 0.7 * n) for n, net in enumerate(joins)}
    reach = gather(ports, risers)
    tracks = {
        "a1": channel(draw, y, a1, joined(Pins(), n1_pins), reach),
        "b1": channel(draw, b1_base, b1, joined(n1_pins, p1_pins), reach),
        "c1": channel(draw, c1_base, c1, joined(p1_pins, p2_pins), reach),
        "b2": channel(draw, b2_base, b2, joined(p2_pins, n2_pins), reach),
        "c2": channel(draw, c2_base, c2, joined(n2_pins, Pins()), reach),
    }
    for net, places in joins.items():
        riser(draw, risers[net], [tracks[name][net] for name in places.split()])

    found = {}
    for name in ("c2", "b2", "c1", "b1", "a1"):
        found.update(tracks[name])

    # The ground port climbs to b1, so its riser keeps the two input risers apart all the way.
    found["VSS"] = tracks["b1"]["VSS"]
    return {net: (port_x, found[net]) for net, port_x in ports.items()}


# picture

COLOURS = [("nwell", "#d8d0a0"), ("diff", "#3cb043"), ("tap", "#1f7a33"), ("poly", "#d03030"),
           ("polyres", "#ff9900"), ("li", "#8a5cc2"), ("met1", "#3070d0"), ("met2", "#d060c0"),
           ("met3", "#40b0b0"), ("capm", "#606060"), ("met4", "#e0c040")]


def picture(cell, path, names=()):
    """A PNG of the drawn layers, cuts left out, with the given (text, x, y) and the order of the
    port labels, which lie too close together to print."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(8, 8 * (y1 - y0) / (x1 - x0) + 0.6), dpi=110)
    for name, colour in COLOURS:
        layer, datatype = LAYERS[name]
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    for text, x, y in names:
        axes.text(x, y, text, fontsize=8, ha="center", va="center", color="black",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.7})
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    ports = sorted(cell.labels, key=lambda label: label.origin[1])
    caption = (f"um; ports at the left end of the bus from y = {ports[0].origin[1]:.1f} um up: "
               + " ".join(label.text for label in ports))
    axes.set_xlabel("\n".join(textwrap.wrap(caption, 100)), fontsize=7)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    axes.set_title(f"{cell.name}, {x1 - x0:.1f} by {y1 - y0:.1f} um", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# the core

CORE_PORTS = ["VDDA", "VSS", "TANK", "NB_DET", "NB_CMP", "BIAS_EN", "ZERO", "AUTOZERO", "RELEASE", "HYS0", "HYS1",
              "OUT", "DET", "AOUT", "REF"]

# REF and AOUT, the comparator's inputs, have VSS between them, and AOUT and DET have VDDA. The
# clocked lines run at the far end from all three.
BUS = ["REF", "VSS", "AOUT", "VDDA", "DET", "NB_DET", "NB_CMP", "BIAS_EN", "HYS0", "HYS1", "TANK", "RELEASE",
       "OUT", "ZERO", "AUTOZERO"]


def core(library):
    """hzw_core: refhold and envdet side by side, turned over so that their ports face up, a bus
    of every port above them, and the comparator and the gain stage above the bus. Ports are
    labelled at the bus's left end."""
    assert sorted(BUS) == sorted(CORE_PORTS)
    blocks = {}
    for name, draw_block, names in (("hzw_envdet", envdet, {}), ("hzw_refhold", refhold, {"DET": "AOUT"}),
                                    ("hzw_comp", comparator, {"INP": "AOUT", "INN": "REF"}), ("hzw_gain", gain, {})):
        cell = library.new_cell(name)
        ports = draw_block(Drawing(cell), 0, 0)
        for net, (x, y) in ports.items():
            Drawing(cell).label(net, "met2", x, y)
        blocks[name] = (cell, {names.get(net, net): place for net, place in ports.items()})

    def width(name):
        return blocks[name][0].bounding_box()[1][0]

    top = library.new_cell("hzw_core")
    draw = Drawing(top)
    lower = max(blocks[name][0].bounding_box()[1][1] for name in ("hzw_envdet", "hzw_refhold"))
    places = {"hzw_refhold": (0.0, lower, True), "hzw_envdet": (snap(width("hzw_refhold") + 2.0), lower, True)}
    bus_base = snap(lower + 1.5)

    # the comparator's port risers come down beside refhold's, which rise from below
    upper = snap(bus_base + len(BUS) * PITCH + 1.2)
    places["hzw_comp"] = (5.0, upper, False)
    places["hzw_gain"] = (snap(5.0 + width("hzw_comp") + 2.0), upper, False)

    risers, names = {}, []
    for name, (x, y, turned) in places.items():
        cell, ports = blocks[name]
        top.add(gdstk.Reference(cell, (x, y), x_reflection=turned))
        (left, bottom), (right, high) = cell.bounding_box()
        names.append((name, x + (left + right) / 2, y - (bottom + high) / 2 if turned else y + (bottom + high) / 2))
        for net, (px, py) in ports.items():
            risers.setdefault(net, []).append((snap(x + px), snap(y - py if turned else y + py)))
    tracks = channel(draw, bus_base, BUS, Pins(), gather({net: [0.2] for net in BUS},
                                                          {net: [x for x, _ in found] for net, found in risers.items()}))

    # risers from below and from above share the bus's height, so no two may meet there
    spans = [(net, x, min(y, tracks[net]), max(y, tracks[net])) for net, found in risers.items() for x, y in found]
    for n, (net, x, low, high) in enumerate(spans):
        for other, u, bottom, ceiling in spans[:n]:
            if net != other and abs(x - u) < RISER + 0.3 - 1e-6 and low < ceiling + 0.5 and bottom < high + 0.5:
                raise ValueError(f"the risers of {net} and {other} meet at x = {x:.2f}")
    for net, found in risers.items():
        for x, y in found:
            riser(draw, x, [y, tracks[net]])
    for net in CORE_PORTS:
        draw.label(net, "met2", 0.3, tracks[net])
    return top, names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/hzw_core.gds")
    parser.add_argument("--png", default="doc/hzw_core_layout.png")
    args = parser.parse_args()

    library = gdstk.Library("hzw_core", unit=1e-6, precision=1e-9)
    top, names = core(library)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    picture(top, args.png, names)


if __name__ == "__main__":
    main()

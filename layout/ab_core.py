import sys

import gdstk

# DEVICE SIZES
# As in circuits/ab_core.spice: kind, total W and L in um, fingers nf.
DEVICES = {
    "xq1": ("p", 4, 2, 1),
    "xqn": ("n", 4, 2, 1),
    "xq3": ("n", 4, 2, 1),
    "xb1": ("p", 0.5, 2, 1),
    "xq2": ("p", 4, 2, 1),
    "xb2": ("n", 0.5, 4, 1),
    "xm1": ("n", 40.02, 1, 6),
    "xm2": ("n", 40.02, 1, 6),
    "xm3": ("p", 32, 2, 8),
    "xm4": ("p", 48, 2, 12),
    "xm5": ("p", 196, 0.5, 10),
    "xm7": ("p", 2, 1, 1),
    "xm6": ("n", 65, 0.5, 4),
    "xm8": ("n", 2, 2, 1),
    "xmp": ("p", 1200, 0.5, 60),
    "xmn": ("n", 420, 0.5, 30),
}

# CONNECTIONS
# drain, gate, source; bodies are vss for NMOS, vddo for Mp and vdd for other PMOS
NETS = {
    "xq1": ("nb_n", "ibias", "vdd"),
    "xqn": ("nb_n", "nb_n", "vss"),
    "xq3": ("vb1", "nb_n", "vss"),
    "xb1": ("vb1", "vb1", "vdd"),
    "xq2": ("vb2", "ibias", "vdd"),
    "xb2": ("vb2", "vb2", "vss"),
    "xm1": ("a", "in", "vss"),
    "xm2": ("b", "in", "vss"),
    "xm3": ("a", "ibias", "vdd"),
    "xm4": ("b", "ibias", "vdd"),
    "xm5": ("ya", "a", "vdd"),
    "xm7": ("a", "vb1", "ya"),
    "xm6": ("zb", "b", "vss"),
    "xm8": ("b", "vb2", "zb"),
    "xmp": ("out", "a", "vddo"),
    "xmn": ("out", "b", "vsso"),
}

# DAMPING PASSIVES
# As in circuits/ab_core.spice: W and L in um, first end and second end. A MIM's first end
# is its top plate (capm under met4), its second the met3 bottom plate.
RESISTORS = {
    "xrla": (2.85, 3.1, "a", "la"),
    "xrlb": (2.85, 3.1, "b", "lb"),
}
CAPACITORS = {
    "xcla": (100, 150, "la", "ya"),
    "xclb": (100, 100, "lb", "zb"),
}

# METAL FOR THE OUTPUT CURRENT
# The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) allows an average of 2.8 mA/um on
# met1 and met2 and 6.8 mA/um on met3 at Tj = 90 C, which covers 85 C. We size out, vddo
# and vsso for the 31 mA peak as if it were steady: 31 / 6.8 = 4.6 um of met3, so every
# output band is at least 5 um of met3 with met2 under it.
POWER_BAND = 5.0
PEAK_MA = 31.0
MET3_MA_PER_UM = 6.8
assert POWER_BAND * MET3_MA_PER_UM >= PEAK_MA

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "hvi": (75, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvntm": (125, 20), "met3_label": (70, 5), "boundary": (235, 4),
    "poly_res": (66, 13), "rpm": (86, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}

# RULES USED (um)
SD = 0.29  # source or drain between gates, thick-oxide diffusion width
CUT = 0.17  # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH = 0.36
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2
VIA2_PITCH = 0.4
STRIP = 0.45  # met1 over a source or drain
TAP = 0.29
DIFF_TO_TAP = 0.4
WELL_OVER = 0.4  # nwell over p diffusion and n tap
WELL_GAP = 2.05  # between thick-oxide nwells
ISLAND_GAP = 0.6
BAND = 0.5
BAND_PITCH = 0.8
TRUNK = 0.8
TRUNK_PITCH = 1.6
ROW_GAP = 2.1
GRID = 0.005
# poly beyond the resistor marker, one 2.0 um contact slot long
HEAD = 2.08
SLOT = 0.19
SLOT_SPACE = 0.52
RPM_OVER = 0.2
PSDM_OVER = 0.11
NPC_OVER = 0.095
RES_CLEAR = 1.0  # resistor poly to the rows and the channel
PAD_CLEAR = 0.15  # met2 pads over the heads to the bands
VIA3 = 0.2
VIA3_PITCH = 0.4
CAPM_OVER_VIA3 = 0.14
PLATE_OVER = 0.6  # met3 bottom plate beyond capm
PLATE_GAP = 1.2  # bottom plate to any other met3


def snap(value):
    return round(value / GRID) * GRID


class Shapes:
    def __init__(self):
        self.polygons = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.polygons.append(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Square cuts centred in a box, as many as fit at the pitch."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        across = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        along = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((across - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((along - 1) * pitch + size) / 2
        for i in range(across):
            for j in range(along):
                cx, cy = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def gaps(self, layer, x0, x1):
        """Free intervals in y of a layer across the x range, bottom first."""
        number, kind = LAYERS[layer]
        spans = sorted((b[0][1], b[1][1]) for b in (p.bounding_box() for p in self.polygons
                                                      if (p.layer, p.datatype) == (number, kind))
                       if b[0][0] < x1 and b[1][0] > x0)
        free, top = [], -1e9
        for y0, y1 in spans:
            if y0 > top:
                free.append((top, y0))
            top = max(top, y1)
        return free + [(top, 1e9)]

    def box(self, *layers):
        chosen = [p for p in self.polygons if not layers or (p.layer, p.datatype) in [LAYERS[n] for n in layers]]
        boxes = [p.bounding_box() for p in chosen]
        return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
                max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def fingers(name):
    kind, width, length, count = DEVICES[name]
    return kind, width / count, length, count


def single(name):
    """Nodes and gates of one device drawn alone, source first."""
    drain, gate, source = NETS[name]
    count = fingers(name)[3]
    nodes = [source if i % 2 == 0 else drain for i in range(count + 1)]
    return nodes, [gate] * count, [name] * count


def paired(names):
    """Units of two fingers around a drain, sharing the sources between units."""
    source = NETS[names[0]][2]
    nodes, gates, owners = [source], [], []
    for name in names:
        nodes += [NETS[name][0], source]
        gates += [NETS[name][1]] * 2
        owners += [name] * 2
    return nodes, gates, owners


def interleave(first, second):
    """Two devices' units in an order symmetric about its middle, spread evenly."""
    units = {name: fingers(name)[3] for name in (first, second)}
    for name, count in units.items():
        assert count % 2 == 0, f"{name} needs an even finger count for units of two"
    a, b = units[first] // 2, units[second] // 2
    half_a, half_b = a // 2, b // 2
    half, placed_a = [], 0
    for i in range(half_a + half_b):
        if placed_a < half_a and (placed_a + 0.5) * (half_a + half_b) / half_a <= i + 1:
            half.append(first)
            placed_a += 1
        else:
            half.append(second)
    middle = [first] * (a % 2) + [second] * (b % 2)
    return half + middle + half[::-1]


def with_dummies(nodes, gates, owners):
    source = nodes[0]
    return [source] + nodes + [source], [None] + gates + [None], [None] + owners + [None]


class Row:
    """Islands of fingers on one gate line; s = +1 puts gates above the diffusion, -1 below."""

    def __init__(self, kind, s):
        self.kind, self.s = kind, s
        self.shapes = Shapes()
        self.islands = []
        self.strips = []  # (net, x centre, far d)
        self.pads = []  # gate pads: (net, x0, x1)
        self.bands = []  # (net, d0, d1, style)
        self.rings = []
        self.x = 0.0

    def y(self, d):
        return self.s * d

    def rect(self, layer, x0, d0, x1, d1):
        self.shapes.rect(layer, x0, self.y(d0), x1, self.y(d1))

    def island(self, nodes, gates, owners, gap=ISLAND_GAP):
        widths = {fingers(o)[1] for o in owners if o}
        lengths = {fingers(o)[2] for o in owners if o}
        assert len(widths) == 1 and len(lengths) == 1, f"fingers differ in {set(owners)}"
        width, length = widths.pop(), lengths.pop()
        x0 = self.x
        centres = [x0 + SD / 2 + i * (SD + length) for i in range(len(nodes))]
        x1 = centres[-1] + SD / 2
        self.rect("diff", x0, -width, x1, 0)
        for net, xc in zip(nodes, centres):
            self.shapes.cuts("licon", xc - CUT / 2, self.y(-width + 0.12), xc + CUT / 2, self.y(-0.12), CUT, LICON_PITCH)
            self.rect("li1", xc - CUT / 2, -width + 0.03, xc + CUT / 2, -0.03)
            self.shapes.cuts("mcon", xc - CUT / 2, self.y(-width + 0.12), xc + CUT / 2, self.y(-0.12), CUT, MCON_PITCH)
            self.strips.append([net, xc, -width])
        active = [i for i, g in enumerate(gates) if g is not None]
        for i, gate in enumerate(gates):
            left = centres[i] + SD / 2
            if gate is None:
                self.rect("poly", left, -width - 0.55, left + length, 0.2)
                self.shapes.cuts("licon", left, self.y(-width - 0.3), left + length, self.y(-width - 0.47), CUT, LICON_PITCH)
                self.rect("npc", left - 0.04, -width - 0.2, left + length + 0.04, -width - 0.57)
                # tie the dummy to the sources on both sides
                self.rect("li1", centres[i] - CUT / 2, -width - 0.47, centres[i + 1] + CUT / 2, -width - 0.3)
                self.rect("li1", centres[i] - CUT / 2, -width - 0.47, centres[i] + CUT / 2, -width + 0.03)
                self.rect("li1", centres[i + 1] - CUT / 2, -width - 0.47, centres[i + 1] + CUT / 2, -width + 0.03)
            else:
                self.rect("poly", left, -width - 0.2, left + length, 0.22)
        gate_nets = {gates[i] for i in active}
        assert len(gate_nets) == 1, f"one gate net an island: {gate_nets}"
        bar0 = centres[active[0]] + SD / 2
        bar1 = centres[active[-1]] + SD / 2 + length
        self.rect("poly", bar0, 0.22, bar1, 0.55)
        self.rect("npc", bar0 - 0.1, 0.2, bar1 + 0.1, 0.57)
        self.shapes.cuts("licon", bar0 + 0.05, self.y(0.3), bar1 - 0.05, self.y(0.47), CUT, LICON_PITCH)
        self.rect("li1", bar0 - 0.05, 0.3, bar1 + 0.05, 0.47)
        self.shapes.cuts("mcon", bar0 + 0.1, self.y(0.3), bar1 - 0.1, self.y(0.47), CUT, MCON_PITCH)
        self.pads.append([gate_nets.pop(), bar0, bar1])
        self.islands.append((x0, x1, width))
        self.x = x1 + gap
        return x0, x1

    def tap_strip(self, net, x0, d0, d1):
        """A vertical well tap inside an island's own well, wired as a strip."""
        xc = x0 + TAP / 2
        self.rect("tap", x0, d0, x0 + TAP, d1)
        self.rect("nsdm", x0 - 0.125, d0 - 0.125, x0 + TAP + 0.125, d1 + 0.125)
        self.shapes.cuts("licon", xc - CUT / 2, self.y(d0 + 0.12), xc + CUT / 2, self.y(d1 - 0.12), CUT, LICON_PITCH)
        self.rect("li1", xc - CUT / 2, d0 + 0.03, xc + CUT / 2, d1 - 0.03)
        self.shapes.cuts("mcon", xc - CUT / 2, self.y(d0 + 0.12), xc + CUT / 2, self.y(d1 - 0.12), CUT, MCON_PITCH)
        self.strips.append([net, xc, d0])
        return x0, x0 + TAP

    def ring(self, net, kind, x0, d0, x1, d1):
        """A tap ring whose inner edge is the given box."""
        xa, xb = x0 - TAP, x1 + TAP
        sides = [(xa, d0 - TAP, xb, d0), (xa, d1, xb, d1 + TAP), (xa, d0, x0, d1), (x1, d0, xb, d1)]
        for u0, v0, u1, v1 in sides:
            self.rect("tap", u0, v0, u1, v1)
        for u0, v0, u1, v1 in sides[:2]:
            self.shapes.cuts("licon", u0 + 0.12, self.y(v0 + 0.06), u1 - 0.12, self.y(v1 - 0.06), CUT, LICON_PITCH)
            self.rect("li1", u0, v0 + 0.06, u1, v1 - 0.06)
        for u0, v0, u1, v1 in sides[2:]:
            self.shapes.cuts("licon", u0 + 0.06, self.y(v0 + 0.12), u1 - 0.06, self.y(v1 - 0.12), CUT, LICON_PITCH)
            self.rect("li1", u0 + 0.06, v0 - TAP + 0.06, u1 - 0.06, v1 + TAP - 0.06)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, xa - 0.125, d0 - TAP - 0.125, xb + 0.125, d0 + 0.125)
        self.rect(implant, xa - 0.125, d1 - 0.125, xb + 0.125, d1 + TAP + 0.125)
        self.rect(implant, xa - 0.125, d0, x0 + 0.125, d1)
        self.rect(implant, x1 - 0.125, d0, xb + 0.125, d1)
        self.rings.append((net, xb - TAP / 2, min(d0, d1), max(d0, d1)))
        return xa, d0 - TAP, xb, d1 + TAP

    def band(self, net, d0, d1, style="sd"):
        self.bands.append((net, d0, d1, style))

    def implants(self):
        """Source and drain implant over every island, merged where islands are close."""
        implant = "nsdm" if self.kind == "n" else "psdm"
        number, kind = LAYERS[implant]
        pieces = []
        for x0, x1, width in self.islands:
            d = sorted((self.y(-width), self.y(0)))
            pieces.append(gdstk.rectangle((x0 - 0.125, d[0] - 0.125), (x1 + 0.125, d[1] + 0.125)))
        closed = gdstk.offset(gdstk.offset(pieces, 0.25, join="miter"), -0.25, join="miter", layer=number, datatype=kind)
        self.shapes.polygons += closed
        if self.kind == "n":
            number, kind = LAYERS["hvntm"]
            pieces = [gdstk.rectangle((x0 - 0.185, min(self.y(-w), 0) - 0.185), (x1 + 0.185, max(self.y(-w), 0) + 0.185))
                      for x0, x1, w in self.islands]
            self.shapes.polygons += gdstk.offset(gdstk.offset(pieces, 0.4, join="miter"), -0.4, join="miter",
                                                 layer=number, datatype=kind)

    def wire(self):
        """Strips down to the farthest band, gate pads up to the last gate band, and their vias."""
        sd = [b for b in self.bands if b[3] != "gate"]
        gate = [b for b in self.bands if b[3] == "gate"]
        far = min([min(b[1], b[2]) for b in sd] + [0])
        for strip in self.strips:
            net, xc, end = strip
            bottom = min(end, far)
            self.rect("met1", xc - STRIP / 2, bottom, xc + STRIP / 2, 0)
            strip[2] = bottom
        top = max([max(b[1], b[2]) for b in gate] + [0.525])
        for net, x0, x1 in self.pads:
            self.rect("met1", x0, 0.245, x1, top)
        for net, d0, d1, style in self.bands:
            low, high = sorted((d0, d1))
            if style == "gate":
                for pad_net, x0, x1 in self.pads:
                    if pad_net == net:
                        self.shapes.cuts("via", x0 + 0.1, self.y(low + 0.1), x1 - 0.1, self.y(high - 0.1), VIA, VIA_PITCH)
            else:
                for strip_net, xc, bottom in self.strips:
                    if strip_net == net:
                        self.shapes.cuts("via", xc - VIA / 2, self.y(low + 0.1), xc + VIA / 2, self.y(high - 0.1), VIA, VIA_PITCH)
            for ring_net, xc, r0, r1 in self.rings:
                if ring_net == net and r0 < low and high < r1:
                    self.shapes.cuts("mcon", xc - CUT / 2, self.y(low + 0.1), xc + CUT / 2, self.y(high - 0.1), CUT, MCON_PITCH)
                    self.rect("met1", xc - 0.2, low + 0.02, xc + 0.2, high - 0.02)
                    self.shapes.cuts("via", xc - VIA / 2, self.y(low + 0.1), xc + VIA / 2, self.y(high - 0.1), VIA, VIA_PITCH)

    def reach(self, net, d0, d1, style):
        """x range of what a band must join inside the row."""
        low, high = sorted((d0, d1))
        xs = [xc for n, xc, b in self.strips if n == net and style != "gate"]
        xs += [x for n, x0, x1 in self.pads if n == net and style == "gate" for x in (x0, x1)]
        xs += [xc for n, xc, r0, r1 in self.rings if n == net and r0 < low and high < r1]
        return min(xs) - 0.3, max(xs) + 0.3


# DAMPING PASSIVES
def resistor(shapes, x0, yc, width, length):
    """A res_high_po along x with contacted heads; returns the two heads' met1 boxes.

    Magic extracts l as the length of the marker, so the marker is drawn at exactly the
    schematic's L and each head's contact region reaches 0.08 um into it, as Magic reads it.
    """
    y0, y1 = yc - width / 2, yc + width / 2
    x1 = x0 + 2 * HEAD + length
    shapes.rect("poly", x0, y0, x1, y1)
    shapes.rect("poly_res", x0 + HEAD, y0, x1 - HEAD, y1)
    shapes.rect("rpm", x0 - RPM_OVER, y0 - RPM_OVER, x1 + RPM_OVER, y1 + RPM_OVER)
    shapes.rect("psdm", x0 - PSDM_OVER, y0 - PSDM_OVER, x1 + PSDM_OVER, y1 + PSDM_OVER)
    shapes.rect("npc", x0 - NPC_OVER, y0 - NPC_OVER, x1 + NPC_OVER, y1 + NPC_OVER)
    count = int((width - 0.16 + SLOT_SPACE) / (SLOT + SLOT_SPACE))
    bottom = yc - (count * SLOT + (count - 1) * SLOT_SPACE) / 2
    ends = [((x0, x0 + HEAD + 0.08), (x0 + 0.08, x0 + HEAD)),
            ((x1 - HEAD - 0.08, x1), (x1 - HEAD, x1 - 0.08))]
    heads = []
    for (h0, h1), (s0, s1) in ends:
        for i in range(count):
            c0 = bottom + i * (SLOT + SLOT_SPACE)
            shapes.rect("licon", s0, c0, s1, c0 + SLOT)
        shapes.rect("li1", h0, y0, h1, y1)
        shapes.cuts("mcon", h0 + 0.1, y0 + 0.1, h1 - 0.1, y1 - 0.1, CUT, MCON_PITCH)
        shapes.rect("met1", h0, y0, h1, y1)
        heads.append((h0, y0, h1, y1))
    return heads


def stack(shapes, x0, y0, x1, y1):
    """Pads from met1 up to met4 over one box, with a full array of each via."""
    for layer in ("met1", "met2", "met3", "met4"):
        shapes.rect(layer, x0, y0, x1, y1)
    shapes.cuts("via", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, VIA, VIA_PITCH)
    shapes.cuts("via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, VIA2, VIA2_PITCH)
    shapes.cuts("via3", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, VIA3, VIA3_PITCH)


def mim(shapes, x0, y0, width, length):
    """A cap_mim_m3_1's capm and its via3 array; the met3 and met4 plates are drawn per side."""
    shapes.rect("capm", x0, y0, x0 + width, y0 + length)
    inset = CAPM_OVER_VIA3
    shapes.cuts("via3", x0 + inset, y0 + inset, x0 + width - inset, y0 + length - inset, VIA3, VIA3_PITCH)
    return x0, y0, x0 + width, y0 + length


# OUTPUT DEVICES
def split(count):
    """Units of an output device in three runs, a quarter, a half and a quarter."""
    side = max(1, round(count / 4))
    return [side, count - 2 * side, side]


def output_row(big, small, kind):
    """The output device in three runs with its mirror device in two runs between them."""
    s = -1 if kind == "p" else 1
    row = Row(kind, s)
    big_units = fingers(big)[3] // 2
    small_units = fingers(small)[3] // 2
    runs = split(big_units)
    small_runs = [small_units // 2, small_units - small_units // 2]
    _, big_width, _, _ = fingers(big)
    _, small_width, _, _ = fingers(small)
    holes = []
    for i, units in enumerate(runs):
        row.island(*with_dummies(*paired([big] * units)))
        if i == 2:
            break
        if kind == "p":
            # the mirror sits in its own vdd well, two well gaps from Mp's vddo well
            row.x += WELL_OVER - ISLAND_GAP + WELL_GAP + WELL_OVER
            well0 = row.x - WELL_OVER
            row.tap_strip("vdd", row.x, -small_width, 0)
            row.x += TAP + DIFF_TO_TAP
            row.island(*with_dummies(*paired([small] * small_runs[i])), gap=DIFF_TO_TAP)
            row.tap_strip("vdd", row.x, -small_width, 0)
            row.x += TAP
            well1 = row.x + WELL_OVER
            holes.append((well0, well1))
            row.x += WELL_OVER + WELL_GAP + WELL_OVER
        else:
            row.island(*with_dummies(*paired([small] * small_runs[i])))
    row.implants()
    left, right = row.islands[0][0], row.islands[-1][1]
    # gate band on the gate side, the drain band next to it, the source band at the far side
    row.band(NETS[big][1], 0.35, 1.15, "gate")
    # Mp's taller fingers leave room for a wider out band
    drain_band = POWER_BAND + (2.0 if kind == "p" else 0)
    row.band("out", -0.3, -0.3 - drain_band, "power")
    mid = -0.3 - drain_band - 0.5
    nets = [NETS[small][0], NETS[small][2]] + (["vss"] if kind == "p" else [])
    for k, net in enumerate(nets):
        row.band(net, mid - k * BAND_PITCH, mid - k * BAND_PITCH - BAND)
    source_top = mid - len(nets) * BAND_PITCH
    assert source_top - (-big_width + 0.3) >= POWER_BAND, f"{big}'s fingers are too short for its bands"
    source = NETS[big][2]
    if kind == "p":
        near, far = WELL_OVER, max(big_width, small_width) + 0.6  # island well edges from the gate-side diffusion edge
        inner0 = near + WELL_GAP + WELL_OVER
        inner1 = -(far + WELL_GAP + WELL_OVER)
        ring_box = row.ring("vddo", "n", left - DIFF_TO_TAP, inner1, right + DIFF_TO_TAP, inner0)
        xa, da, xb, db = ring_box
        well = gdstk.rectangle((xa - WELL_OVER, s * (da - WELL_OVER)), (xb + WELL_OVER, s * (db + WELL_OVER)))
        cut = [gdstk.rectangle((w0 - WELL_GAP, s * (near + WELL_GAP)), (w1 + WELL_GAP, s * (-far - WELL_GAP)))
               for w0, w1 in holes]
        number, datatype = LAYERS["nwell"]
        row.shapes.polygons += gdstk.boolean(well, cut, "not", layer=number, datatype=datatype)
        for w0, w1 in holes:
            row.shapes.rect("nwell", w0, s * near, w1, -s * far)
        # the vddo band reaches over the ring's far side, which it taps
        row.band(source, source_top, -big_width + 0.3, "power")
        ring_far = inner1 - TAP
        row.shapes.cuts("mcon", xa + 0.3, s * (ring_far + 0.06), xb - 0.3, s * (inner1 - 0.06), CUT, MCON_PITCH)
        row.rect("met1", xa + 0.2, ring_far + 0.01, xb - 0.2, inner1 - 0.01)
        row.shapes.cuts("via", xa + 0.3, s * (ring_far + 0.07), xb - 0.3, s * (inner1 - 0.07), VIA, VIA_PITCH)
        for layer in ("met2", "met3"):
            row.rect(layer, xa + 0.2, -big_width + 0.3, xb - 0.2, ring_far - 0.2)
        row.shapes.cuts("via2", left, s * (-big_width + 0.2), right, s * (ring_far - 0.1), VIA2, VIA2_PITCH)
        # substrate ring outside the well
        gap = WELL_OVER + 0.45
        row.ring("vss", "p", xa - gap, da - gap, xb + gap, db + gap)
    else:
        row.band(source, source_top, -big_width + 0.3, "power")
        box = row.shapes.box("diff", "poly", "li1")
        d = sorted((box[1] * s, box[3] * s))
        row.ring("vss", "p", box[0] - DIFF_TO_TAP, d[0] - 0.3, box[2] + DIFF_TO_TAP, d[1] + 0.3)
    return row


# GAIN STAGE AND BIAS
def small_row(kind, matched, singles, gate_nets, sd_nets):
    row = Row(kind, 1)
    first, second = matched
    order = interleave(first, second)
    row.island(*with_dummies(*paired(order)))
    for name in singles:
        row.island(*single(name))
    row.implants()
    for k, net in enumerate(gate_nets):
        row.band(net, 0.35 + k * BAND_PITCH, 0.35 + k * BAND_PITCH + BAND, "gate")
    for k, net in enumerate(sd_nets):
        row.band(net, -0.3 - k * BAND_PITCH, -0.3 - k * BAND_PITCH - BAND)
    box = row.shapes.box("diff", "poly", "li1")
    net = "vdd" if kind == "p" else "vss"
    ring_kind = "n" if kind == "p" else "p"
    xa, da, xb, db = row.ring(net, ring_kind, box[0] - DIFF_TO_TAP, box[1] - 0.3, box[2] + DIFF_TO_TAP, box[3] + 0.3)
    if kind == "p":
        row.shapes.rect("nwell", xa - WELL_OVER, da - WELL_OVER, xb + WELL_OVER, db + WELL_OVER)
    return row


def band_span(placed, index, net):
    """y range of a row's band of a net, in the core's coordinates."""
    row, offset = placed[index]
    for name, d0, d1, style in row.bands:
        if name == net:
            return tuple(sorted((row.s * d0 + offset, row.s * d1 + offset)))
    raise KeyError(f"row {index} has no {net} band")


def drop(shapes, head, band):
    """met1 from a resistor head to a met2 band above or below it, with vias in the band."""
    x0, y0, x1, y1 = head
    low, high = band
    shapes.rect("met1", x0, min(y0, low), x1, max(y1, high))
    shapes.cuts("via", x0 + 0.1, low + 0.1, x1 - 0.1, high - 0.1, VIA, VIA_PITCH)


def passives(shapes, placed, trunk_x, spans, channel, core):
    """The series R-C across each limiter: R beside it, the MIMs beside and above the rows."""
    # RESISTORS
    # Both sit in the strip between the PMOS row's bands and the NMOS row's, xrlb right of M8
    # at the end of the NMOS row and xrla right of M7 at the end of the PMOS row. Each taps
    # its node's band with met1 and climbs to met4 at its other head.
    pmos, nmos = placed[2][0].shapes.box(), placed[3][0].shapes.box()
    heads, end = {}, nmos[2]
    for name, start, row in (("xrlb", nmos[2], 3), ("xrla", pmos[2], 2)):
        width, length, node, tail = RESISTORS[name]
        x0 = max(start, end) + RES_CLEAR
        x1 = x0 + 2 * HEAD + length
        assert x1 <= channel - RES_CLEAR, f"{name} does not fit left of the channel"
        gap = [(max(g[0], pmos[3]), g[1]) for g in shapes.gaps("met2", x0, x1) if g[1] > pmos[3]][0]
        assert gap[1] - gap[0] >= width + 2 * PAD_CLEAR, f"{name} is too wide for its gap"
        near, far = resistor(shapes, x0, (gap[0] + gap[1]) / 2, width, length)
        drop(shapes, near, band_span(placed, row, node))
        stack(shapes, *far)
        heads[tail], end = far, x1
    tail_a, tail_b = RESISTORS["xrla"][3], RESISTORS["xrlb"][3]
    # CAPACITORS
    # The units of one side share their plates. The a side stands in a column right of the
    # channel from the core's bottom; the b side is a row above the rows, ending left of it.
    side_a = [c for c in CAPACITORS.values() if c[2] == tail_a]
    side_b = [c for c in CAPACITORS.values() if c[2] == tail_b]
    column = max(trunk_x.values()) + TRUNK + PLATE_GAP + PLATE_OVER
    units = {tail_a: [], tail_b: []}
    y = core[1] + PLATE_OVER
    for w, l, top, bottom in side_a:
        units[tail_a].append(mim(shapes, column, y, w, l))
        y += l + 2 * PLATE_OVER + PLATE_GAP
    x = column - 2 * PLATE_OVER - PLATE_GAP
    y = core[3] + PLATE_GAP + PLATE_OVER
    for w, l, top, bottom in side_b:
        units[tail_b].append(mim(shapes, x - w, y, w, l))
        x -= w + 2 * PLATE_OVER + PLATE_GAP
    plates = {}
    for tail, boxes in units.items():
        x0, y0 = min(b[0] for b in boxes), min(b[1] for b in boxes)
        x1, y1 = max(b[2] for b in boxes), max(b[3] for b in boxes)
        shapes.rect("met4", x0, y0, x1, y1)
        plates[tail] = (x0, y0, x1, y1)
    # BOTTOM PLATES
    # M7's ya band runs on under the trunks to a via2 column in the a side's plate margin.
    ya = side_a[0][3]
    band = band_span(placed, 2, ya)
    x0, y0, x1, y1 = plates[tail_a]
    shapes.rect("met3", x0 - PLATE_OVER, y0 - PLATE_OVER, x1 + PLATE_OVER, y1 + PLATE_OVER)
    shapes.rect("met2", trunk_x[ya], band[0], x0, band[1])
    low, high = max(y0, band[0] - 4.0), min(y1, band[1] + 4.0)
    shapes.rect("met2", x0 - PLATE_OVER, low, x0, high)
    shapes.cuts("via2", x0 - PLATE_OVER + 0.15, low + 0.1, x0 - 0.15, high - 0.1, VIA2, VIA2_PITCH)
    # the b side's plate reaches over the zb trunk, which rises into it
    zb = side_b[0][3]
    x0, y0, x1, y1 = plates[tail_b]
    left = min(x0 - PLATE_OVER, trunk_x[zb] - PLATE_OVER)
    right = max(x1 + PLATE_OVER, trunk_x[zb] + TRUNK + PLATE_OVER)
    shapes.rect("met3", left, y0 - PLATE_OVER, right, y1 + PLATE_OVER)
    shapes.rect("met3", trunk_x[zb], max(spans[zb]), trunk_x[zb] + TRUNK, y0 - PLATE_OVER / 2)
    # TOP PLATES
    # la runs right over the channel and lb up, each on met4 and turning onto its plate
    x0, y0, x1, y1 = heads[tail_a]
    plate = plates[tail_a]
    shapes.rect("met4", x0, y0, plate[0] + 1.0, y1)
    shapes.rect("met4", plate[0], min(y0, plate[1]), plate[0] + 1.0, max(y1, plate[1] + 1.0))
    x0, y0, x1, y1 = heads[tail_b]
    plate = plates[tail_b]
    shapes.rect("met4", x0, y0, x1, plate[1] + 1.0)
    shapes.rect("met4", min(x0, plate[0]), plate[1], max(x1, plate[0] + 1.0), plate[1] + 1.0)


def build():
    rows = [
        output_row("xmn", "xm6", "n"),
        output_row("xmp", "xm5", "p"),
        small_row("p", ("xm3", "xm4"), ["xq1", "xq2", "xb1", "xm7"], ["ibias", "vb1"],
                  ["vdd", "a", "b", "nb_n", "vb2", "vb1", "ya"]),
        small_row("n", ("xm1", "xm2"), ["xqn", "xq3", "xb2", "xm8"], ["in", "nb_n", "vb2"],
                  ["vss", "a", "b", "nb_n", "vb1", "vb2", "zb"]),
    ]
    for row in rows:
        row.wire()
    top = gdstk.Cell("ab_core")
    shapes = Shapes()
    placed = []
    y = 0.0
    for row in rows:
        x0, y0, x1, y1 = row.shapes.box()
        offset = y - y0
        for polygon in row.shapes.polygons:
            polygon.translate(0, offset)
            shapes.polygons.append(polygon)
        placed.append((row, offset))
        y = y1 + offset + ROW_GAP
    core = shapes.box()
    # TRUNKS
    trunk_nets = []
    for row, offset in placed:
        for net, d0, d1, style in row.bands:
            if style != "power" and net not in trunk_nets:
                trunk_nets.append(net)
    channel = core[2] + 1.0
    trunk_x = {net: channel + i * TRUNK_PITCH for i, net in enumerate(trunk_nets)}
    spans = {net: [] for net in trunk_nets}
    for row, offset in placed:
        s = row.s
        for net, d0, d1, style in row.bands:
            low, high = sorted((s * d0 + offset, s * d1 + offset))
            x0, x1 = row.reach(net, d0, d1, style)
            if style == "power":
                shapes.rect("met2", x0, low, x1, high)
                shapes.rect("met3", x0, low, x1, high)
                shapes.cuts("via2", x0 + 0.1, low + 0.1, x1 - 0.1, high - 0.1, VIA2, VIA2_PITCH)
                continue
            xt = trunk_x[net]
            shapes.rect("met2", x0, low, xt + TRUNK, high)
            shapes.cuts("via2", xt, low + 0.05, xt + TRUNK, high - 0.05, VIA2, VIA2_PITCH)
            spans[net] += [low, high]
    for net, ys in spans.items():
        xt = trunk_x[net]
        shapes.rect("met3", xt, min(ys), xt + TRUNK, max(ys))
    # OUTPUT BETWEEN THE OUTPUT DEVICES
    (mn_row, mn_off), (mp_row, mp_off) = placed[0], placed[1]
    out_n = [b for b in mn_row.bands if b[0] == "out"][0]
    out_p = [b for b in mp_row.bands if b[0] == "out"][0]
    xn = mn_row.reach(*out_n[:2], out_n[2], "power")
    xp = mp_row.reach(*out_p[:2], out_p[2], "power")
    plane_x0, plane_x1 = max(xn[0], xp[0]), min(xn[1], xp[1])
    plane_y0 = mn_off + min(out_n[1], out_n[2])
    plane_y1 = mp_off - min(out_p[1], out_p[2])
    shapes.rect("met3", plane_x0, plane_y0, plane_x1, plane_y1)
    # MARKERS
    core = shapes.box()
    shapes.rect("hvi", core[0] - 0.6, core[1] - 0.6, core[2] + 0.6, core[3] + 0.6)
    core = shapes.box()
    passives(shapes, placed, trunk_x, spans, channel, core)
    # PORTS
    labels = []
    for net in ("vdd", "vss", "in", "ibias"):
        ys = spans[net]
        labels.append((net, trunk_x[net] + TRUNK / 2, (min(ys) + max(ys)) / 2))
    labels.append(("out", (plane_x0 + plane_x1) / 2, (plane_y0 + plane_y1) / 2))
    vsso = [b for b in mn_row.bands if b[0] == "vsso"][0]
    vddo = [b for b in mp_row.bands if b[0] == "vddo"][0]
    labels.append(("vsso", (plane_x0 + plane_x1) / 2, mn_off + (vsso[1] + vsso[2]) / 2))
    labels.append(("vddo", (plane_x0 + plane_x1) / 2, mp_off - (vddo[1] + vddo[2]) / 2))
    top.add(*shapes.polygons)
    number, kind = LAYERS["met3_label"]
    for text, x, y in labels:
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))
    return top


def main(path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])

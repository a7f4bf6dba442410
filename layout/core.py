# TIA core layout
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "npc": (95, 20), "rpm": (86, 20), "hvi": (75, 20), "hvntm": (125, 20), "lvid": (81, 60),
}
PIN_LAYERS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut, size, spacing and the enclosure used on both sides
CUTS = {
    "met1": ("via1", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.2, 0.2, 0.085),
    "met3": ("via3", 0.2, 0.2, 0.09),
}
METALS = ["met1", "met2", "met3", "met4"]

WIRE = 0.4
PAD = 0.7


def snap(value):
    return round(value * 200) / 200


def grid(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * round(value * 200)


def on_grid(*values):
    """Stop on a device origin off the 5 nm grid: Drawing.box rounds each edge by itself, so
    from such an origin an implant edge and the diffusion edge that it encloses can round
    apart and leave the enclosure 5 nm short."""
    for value in values:
        if abs(snap(value) - value) > 1e-9:
            raise ValueError(f"core: device origin {value:.4f} um is off the 5 nm grid")


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((grid(x1), grid(x2)))
        y1, y2 = sorted((grid(y1), grid(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        pitch = size + space
        columns = max(int((x2 - x1 - size) / pitch + 1e-6) + 1, 1)
        rows = max(int((y2 - y1 - size) / pitch + 1e-6) + 1, 1)
        x0 = snap((x1 + x2) / 2 - (columns * pitch - space) / 2)
        y0 = snap((y1 + y2) / 2 - (rows * pitch - space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def via(self, x1, y1, x2, y2, lower, upper):
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            cut, size, space, margin = CUTS[METALS[level]]
            self.cuts(cut, min(x1, x2) + margin, min(y1, y2) + margin,
                      max(x1, x2) - margin, max(y1, y2) - margin, size, space)

    def pad(self, x, y, lower, upper, width=PAD, height=PAD):
        self.via(x - width / 2, y - height / 2, x + width / 2, y + height / 2, lower, upper)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def horizontal(self, layer, y, x1, x2, width=WIRE):
        self.box(layer, x1, y - width / 2, x2, y + width / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        pin_index = self.layout.layer(*PIN_LAYERS[layer])
        text_index = self.layout.layer(*TEXT_LAYERS[layer])
        self.cell.shapes(pin_index).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))
        centre = db.Trans(db.Point(grid((x1 + x2) / 2), grid((y1 + y2) / 2)))
        self.cell.shapes(pin_index).insert(db.Text(name, centre))
        self.cell.shapes(text_index).insert(db.Text(name, centre))


def alternate(fingers, dummies=0, first="b"):
    other = "t" if first == "b" else "b"
    core = [first if index % 2 == 0 else other for index in range(fingers + 1)]
    return [core[0]] * dummies + core + [core[-1]] * dummies


def mos(d, x0, y0, kind, width, length, fingers, columns=None, dummies=0):
    """Multi-finger MOS, gates vertical, buses on met1 below (b), above (t) and over the gate bar."""
    on_grid(x0, y0)
    if columns is None:
        columns = alternate(fingers, dummies)
    total = fingers + 2 * dummies
    assert len(columns) == total + 1
    w = snap(width / fingers)
    pitch = length + 0.33
    diff_right = x0 + 0.29 + total * pitch

    # diffusion and implants
    d.box("diff", x0, y0, diff_right, y0 + w)
    implant = "nsdm" if kind.startswith("nfet") else "psdm"
    d.box(implant, x0 - 0.125, y0 - 0.125, diff_right + 0.125, y0 + w + 0.125)
    if kind.endswith("lvt") or kind.endswith("nvt"):
        d.box("lvtn", x0 - 0.18, y0 - 0.18, diff_right + 0.18, y0 + w + 0.18)

    # Magic takes a gate as nfet_03v3_nvt where HVI, LVTN and the LVID marker (81/60) all cover
    # it. HVI is drawn by the caller over the whole group, tap ring included.
    if kind.endswith("nvt"):
        d.box("lvid", x0 - 0.1, y0 - 0.1, diff_right + 0.1, y0 + w + 0.1)
        d.box("hvntm", x0 - 0.185, y0 - 0.185, diff_right + 0.185, y0 + w + 0.185)

    column_x = [x0 + 0.145 + index * pitch for index in range(total + 1)]
    gate_x = [x0 + 0.31 + index * pitch for index in range(total)]

    # source and drain columns
    rows = max(int((w - 0.12 + 0.17) / 0.34 + 1e-6), 1)
    contact_y0 = snap(y0 + w / 2 - (rows * 0.34 - 0.17) / 2)
    contact_y1 = contact_y0 + rows * 0.34 - 0.17
    mcon_rows = max(int((contact_y1 - contact_y0 + 0.16 - 0.17) / 0.36 + 1e-6) + 1, 1)
    mcon_span = mcon_rows * 0.36 - 0.19
    mcon_low = snap((contact_y0 + contact_y1) / 2 - mcon_span / 2)
    bottom_bus = (y0 - 1.2, y0 - 0.8)
    top_bus = (y0 + w + 0.35, y0 + w + 0.75)
    for index, x in enumerate(column_x):
        for row in range(rows):
            y = contact_y0 + row * 0.34
            d.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
        li_bottom = contact_y0 - 0.08
        if dummies and index in (0, total):
            li_bottom = y0 - 0.54
        d.box("li", x - 0.085, li_bottom, x + 0.085, contact_y1 + 0.08)
        for row in range(mcon_rows):
            y = mcon_low + row * 0.36
            d.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
        if columns[index] == "b":
            d.box("met1", x - 0.115, bottom_bus[0], x + 0.115, mcon_low + mcon_span + 0.06)
        else:
            d.box("met1", x - 0.115, mcon_low - 0.06, x + 0.115, top_bus[1])

    # gates, dummies tied to their outer column
    for index, x in enumerate(gate_x):
        if index < dummies or index >= total - dummies:
            d.box("poly", x, y0 - 0.62, x + length, y0 + w + 0.13)
            centre = x + length / 2
            d.box("poly", centre - 0.165, y0 - 0.62, centre + 0.165, y0 - 0.29)
            d.box("licon", centre - 0.085, y0 - 0.54, centre + 0.085, y0 - 0.37)
            d.box("npc", centre - 0.185, y0 - 0.64, centre + 0.185, y0 - 0.27)
            outer = column_x[0] if index < dummies else column_x[-1]
            d.box("li", min(centre - 0.165, outer - 0.085), y0 - 0.54,
                  max(centre + 0.165, outer + 0.085), y0 - 0.37)
        else:
            d.box("poly", x, y0 - 0.13, x + length, y0 + w + 0.95)
    active = gate_x[dummies:total - dummies]
    bar_left = min(active[0] + length / 2 - 0.165, active[0])
    bar_right = max(active[-1] + length / 2 + 0.165, active[-1] + length)
    d.box("poly", bar_left, y0 + w + 0.95, bar_right, y0 + w + 1.28)
    d.box("npc", bar_left - 0.02, y0 + w + 0.93, bar_right + 0.02, y0 + w + 1.30)
    d.cuts("licon", bar_left + 0.08, y0 + w + 1.03, bar_right - 0.08, y0 + w + 1.20, 0.17, 0.17)
    d.box("li", bar_left, y0 + w + 1.03, bar_right, y0 + w + 1.20)
    d.cuts("mcon", bar_left, y0 + w + 1.03, bar_right, y0 + w + 1.20, 0.17, 0.19)
    gate = (bar_left - 0.03, y0 + w + 0.955, bar_right + 0.03, y0 + w + 1.275)
    d.box("met1", *gate)

    # buses
    left = column_x[0] - 0.115
    right = column_x[-1] + 0.115
    bottom = (left, bottom_bus[0], right, bottom_bus[1])
    top = (left, top_bus[0], right, top_bus[1])
    if "b" in columns:
        d.box("met1", *bottom)
    if "t" in columns:
        d.box("met1", *top)
    return {"bottom": bottom, "top": top, "gate": gate, "x0": x0, "right": diff_right,
            "w": w, "centre": (x0 + diff_right) / 2}


def diode_strap(d, device):
    """Join the top bus to the gate bus for a diode-connected device."""
    d.box("met1", device["top"][0], device["top"][1], max(device["top"][2], device["gate"][2]), device["gate"][3])


RES_HEAD = 2.08
RES_WIDTH = 1.41

# head contact slots for each of the kit's widths, as its own cells place them
RES_SLOTS = {1.41: (0.255, 0.965), 0.35: (0.08,)}


def resistor(d, x0, y0, length, width=RES_WIDTH):
    """Vertical res_high_po strip; implants are drawn over the whole array."""
    on_grid(x0, y0)
    top = y0 + 2 * RES_HEAD + length
    d.box("poly", x0, y0, x0 + width, top)
    d.box("polyres", x0, y0 + RES_HEAD, x0 + width, top - RES_HEAD)
    columns = int((width - 0.16 + 0.19) / 0.36 + 1e-6)
    first = snap((width - (columns * 0.36 - 0.19)) / 2)
    heads = []
    for base, sign in ((y0, 1), (top, -1)):
        for slot in RES_SLOTS[width]:
            d.box("licon", x0 + slot, base + sign * 0.08, x0 + slot + 0.19, base + sign * 2.08)
        d.box("li", x0, base, x0 + width, base + sign * 2.16)
        for column in range(columns):
            for row in range(6):
                x = x0 + first + column * 0.36
                y = base + sign * (0.095 + row * 0.36)
                d.box("mcon", x, y, x + 0.17, y + sign * 0.17)
        y1, y2 = sorted((base + sign * 0.03, base + sign * 2.135))
        head = (x0 + 0.05, y1, x0 + width - 0.05, y2)
        d.box("met1", *head)
        heads.append(head)
    return {"bottom": heads[0], "top": heads[1], "x0": x0, "top_y": top,
            "centre": x0 + width / 2}


def resistor_implants(d, x1, y1, x2, y2):
    d.box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    d.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    d.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mim(d, x0, y0, width, length):
    """MIM cap: bottom plate on met3, top plate on met4."""
    d.box("capm", x0, y0, x0 + width, y0 + length)
    d.box("met3", x0 - 0.14, y0 - 0.14, x0 + width + 0.14, y0 + length + 0.14)
    d.cuts("via3", x0 + 0.4, y0 + 0.4, x0 + width - 0.4, y0 + length - 0.4, 0.2, 0.2)
    d.box("met4", x0 + 0.2, y0 + 0.2, x0 + width - 0.2, y0 + length - 0.2)


def ring(d, x1, y1, x2, y2, kind, well=True, width=0.41):
    """Tap ring just outside a box, with li and met1 over it; returns the outer box."""
    on_grid(x1, y1, x2, y2)
    implant = "psdm" if kind == "ptap" else "nsdm"
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
        d.box("tap", sx1, sy1, sx2, sy2)
        d.box("li", sx1, sy1, sx2, sy2)
        d.box("met1", sx1, sy1, sx2, sy2)

        # keep the side cuts off the corners, where the top and bottom sides have theirs
        inset = 0.12 if index < 2 else 0.3
        d.cuts("licon", sx1 + 0.12, sy1 + inset, sx2 - 0.12, sy2 - inset, 0.17, 0.17)
        d.cuts("mcon", sx1 + 0.12, sy1 + inset, sx2 - 0.12, sy2 - inset, 0.17, 0.19)
    d.box(implant, x1 - width - 0.125, y1 - width - 0.125, x2 + width + 0.125, y1 + 0.125)
    d.box(implant, x1 - width - 0.125, y2 - 0.125, x2 + width + 0.125, y2 + width + 0.125)
    d.box(implant, x1 - width - 0.125, y1, x1 + 0.125, y2)
    d.box(implant, x2 - 0.125, y1, x2 + width + 0.125, y2)
    if kind == "ntap" and well:
        d.box("nwell", x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)
    return (x1 - width, y1 - width, x2 + width, y2 + width)


def hookup(d, device, terminal, track_y, pads):
    """Take a bus up on met2 to a met3 track: bottom bus at its left end, top bus at its right end."""
    if terminal == "bottom":
        bus = device["bottom"]
        x = bus[0] - 0.75
        d.box("met1", x - 0.2, bus[1], bus[2], bus[3])
    elif terminal == "top":
        bus = device["top"]
        x = bus[2] + 0.75
        d.box("met1", bus[0], bus[1], x + 0.2, bus[3])
    else:
        bus = device["gate"]
        x = (bus[0] + bus[2]) / 2
    y = (bus[1] + bus[3]) / 2
    d.pad(x, y, "met1", "met2", width=WIRE, height=bus[3] - bus[1])
    d.vertical("met2", x, y, track_y)
    pads.append((x, track_y))


def main(path):
    d = Drawing("tia_core")

    # gain stage NMOS: input device and cascode, one dummy finger each side
    print("gain stage")
    INPUT_W, INPUT_L, INPUT_NF = 120, 0.15, 24
    CASCODE_W, CASCODE_L, CASCODE_NF = 80, 0.15, 16
    m1 = mos(d, 0, 0, "nfet_01v8_lvt", INPUT_W, INPUT_L, INPUT_NF, dummies=1)
    m2 = mos(d, m1["right"] + 1.23, 0, "nfet_01v8", CASCODE_W, CASCODE_L, CASCODE_NF, dummies=1)
    nmos_top = max(m1["gate"][3], m2["gate"][3]) + 0.6
    nmos_ring = ring(d, -1.0, -1.8, m2["right"] + 1.0, nmos_top, "ptap")
    d.box("met1", m1["bottom"][0], -1.8, m1["bottom"][2], m1["bottom"][3])

    # input device drain to cascode source
    link = m1["right"] + 0.33
    d.box("met1", m1["top"][2] - 0.1, m1["top"][1], link + 0.4, m1["top"][3])
    d.box("met1", link, m2["bottom"][1], link + 0.4, m1["top"][3])
    d.box("met1", link, m2["bottom"][1], m2["bottom"][0] + 0.1, m2["bottom"][3])

    # gain stage PMOS: mirror reference, then the current source
    SOURCE_W, SOURCE_L, SOURCE_NF = 220, 0.35, 44
    REFERENCE_W, REFERENCE_L = 2, 0.35
    pmos_y = nmos_ring[3] + 0.125 + 1.5 + 0.18 + 0.41 + 1.8
    mref = mos(d, 0, pmos_y, "pfet_01v8", REFERENCE_W, REFERENCE_L, 1)
    msrc = mos(d, mref["right"] + 1.5, pmos_y, "pfet_01v8", SOURCE_W, SOURCE_L, SOURCE_NF, dummies=1)
    pmos_top = max(msrc["gate"][3], mref["gate"][3]) + 0.6
    pmos_ring = ring(d, -1.0, pmos_y - 1.8, msrc["right"] + 1.0, pmos_top, "ntap")
    for device in (msrc, mref):
        d.box("met1", device["bottom"][0], pmos_y - 1.8, device["bottom"][2], device["bottom"][3])
    diode_strap(d, mref)

    # TIA_OUT: cascode drain up to the source drain, and down to the trunk
    out_trunk = -3.5
    out_x = m2["centre"]
    d.pad(out_x, (m2["top"][1] + m2["top"][3]) / 2, "met1", "met2", height=0.4)
    d.pad(out_x, (msrc["top"][1] + msrc["top"][3]) / 2, "met1", "met2", height=0.4)
    d.vertical("met2", out_x, out_trunk, msrc["top"][3])
    d.pad(out_x, out_trunk, "met2", "met3")

    # GATE and VCAS down to their pins
    pin_y = -6.0
    gate_x = m1["gate"][0] + 0.3
    d.pad(gate_x, (m1["gate"][1] + m1["gate"][3]) / 2, "met1", "met2", width=0.5, height=0.32)
    d.vertical("met2", gate_x, pin_y, m1["gate"][3])
    d.pin("met2", "GATE", gate_x - 0.2, pin_y, gate_x + 0.2, pin_y + 0.6)
    vcas_x = m2["gate"][2] - 0.3
    d.pad(vcas_x, (m2["gate"][1] + m2["gate"][3]) / 2, "met1", "met2", width=0.5, height=0.32)
    d.vertical("met2", vcas_x, pin_y, m2["gate"][3])
    d.pin("met2", "VCAS", vcas_x - 0.2, pin_y, vcas_x + 0.2, pin_y + 0.6)

    # gate filter, 100 kOhm in eight segments short enough to stand beside the gain stage
    print("gate filter")
    FILTER_W = 0.35
    FILTER_LENGTHS = (12.5,) * 8
    FILTER_PITCH = FILTER_W + 0.48
    ibias_y = (mref["top"][1] + mref["gate"][3]) / 2
    filter_top = snap(ibias_y + RES_HEAD / 2)
    filter_y0 = filter_top - 2 * RES_HEAD - max(FILTER_LENGTHS)
    filter_right = min(nmos_ring[0], pmos_ring[0]) - 1.5 - 0.41 - 1.0
    filter_x0 = filter_right - (len(FILTER_LENGTHS) - 1) * FILTER_PITCH - FILTER_W
    segments = [resistor(d, filter_x0 + index * FILTER_PITCH, filter_y0, length, FILTER_W)
                for index, length in enumerate(FILTER_LENGTHS)]
    resistor_implants(d, filter_x0, filter_y0, filter_right, filter_top)
    filter_ring = ring(d, filter_x0 - 1.0, filter_y0 - 1.0, filter_right + 1.0, filter_top + 1.0, "ptap")
    for index in range(len(segments) - 1):
        end = "bottom" if index % 2 == 0 else "top"
        left, right = segments[index][end], segments[index + 1][end]
        d.box("met1", left[2], left[1], right[0], left[3])

    # VSS: filter ring to the NMOS ring
    d.box("met1", filter_ring[2] - 0.41, -1.0, nmos_ring[0] + 0.41, -0.6)

    # decoupling MIM on SRC_GATE, 50 x 50 um, over no device
    # Its right edge stays 2 um inside the PMOS ring, because the ring's VDD riser climbs with
    # the resistor array (a longer R_F segment) and must keep 1.2 um from the plate (capm.2b).
    DECAP_W, DECAP_L = 50, 50
    decap_x = pmos_ring[2] - 2.0 - DECAP_W
    decap_y = pmos_ring[3] + 2.4
    mim(d, decap_x, decap_y, DECAP_W, DECAP_L)

    # IBIAS: reference diode to the first segment, and on to the left edge
    ibias_x = (mref["top"][0] + mref["top"][2]) / 2
    d.pad(ibias_x, ibias_y, "met1", "met3", width=0.6, height=0.6)
    first = segments[0]["centre"]
    d.pad(first, ibias_y, "met1", "met2", width=FILTER_W, height=0.6)
    d.pad(first, ibias_y, "met2", "met3", width=0.5, height=0.6)
    d.horizontal("met3", ibias_y, decap_x - 0.14, ibias_x + 0.3, width=0.6)
    d.pin("met3", "IBG", decap_x - 0.14, ibias_y - 0.3, decap_x + 0.46, ibias_y + 0.3)

    # SRC_GATE: last segment and the source's gate bar, both up to the top plate
    last = segments[-1]["centre"]
    riser_y = filter_ring[3] + 0.7
    d.pad(last, ibias_y, "met1", "met2", width=FILTER_W, height=0.6)
    d.vertical("met2", last, ibias_y, riser_y)
    d.pad(last, riser_y, "met2", "met4")
    d.vertical("met4", last, riser_y, decap_y + 1.0, width=0.6)
    gate_riser_x = msrc["gate"][0] + 0.5
    d.pad(gate_riser_x, (msrc["gate"][1] + msrc["gate"][3]) / 2, "met1", "met2", width=0.5, height=0.32)
    d.vertical("met2", gate_riser_x, msrc["gate"][3], pmos_ring[3] + 0.4)
    d.pad(gate_riser_x, pmos_ring[3] + 0.4, "met2", "met4")
    d.vertical("met4", gate_riser_x, pmos_ring[3] + 0.4, decap_y + 1.0, width=0.6)

    # bottom plate to VDD through the ring below it
    plate_x = decap_x + DECAP_W - 3.0
    d.via(plate_x, pmos_ring[3] - 0.41, plate_x + 2.0, pmos_ring[3], "met1", "met3")
    d.box("met3", plate_x, pmos_ring[3] - 0.41, plate_x + 2.0, decap_y)

    # feedback resistor: D RF RF RF RF D, then the load: D RL D
    print("resistors")
    RF_LENGTHS = (4.22, 4.22, 4.22, 4.22)
    RL_L = 6.0
    RES_PITCH = RES_WIDTH + 0.5
    res_x0 = pmos_ring[2] + 0.18 + 1.8
    strips = []
    lengths = (RF_LENGTHS[0],) + RF_LENGTHS + (RF_LENGTHS[-1],)
    for index, length in enumerate(lengths):
        strips.append(resistor(d, res_x0 + index * RES_PITCH, 0, length))
    load_x0 = res_x0 + 6 * RES_PITCH + 1.6
    for index in range(3):
        strips.append(resistor(d, load_x0 + index * RES_PITCH, 0, RL_L))
    res_top = max(strip["top_y"] for strip in strips)
    resistor_implants(d, res_x0, 0, strips[-1]["x0"] + RES_WIDTH, res_top)
    res_ring = ring(d, res_x0 - 1.0, -1.0, strips[-1]["x0"] + RES_WIDTH + 1.0, res_top + 1.0, "ptap")
    dummy_strips = [strips[0], strips[5], strips[6], strips[8]]
    feedback = strips[1:5]
    load = strips[7]
    for strip in dummy_strips:
        d.box("met1", strip["x0"] + 0.05, -1.0, strip["x0"] + RES_WIDTH - 0.05, strip["top"][3])
    for first, second, end in ((0, 1, "top"), (1, 2, "bottom"), (2, 3, "top")):
        left, right = feedback[first][end], feedback[second][end]
        d.box("met1", left[2], min(left[1], right[1]), right[0], max(left[3], right[3]))

    # VSS: resistor ring to the NMOS ring
    d.box("met1", nmos_ring[2] - 0.41, -1.0, res_ring[0] + 0.41, -0.6)

    # TIA_OUT trunk under the resistors, and the feedback and load ends onto it
    for strip in (feedback[3], load):
        x = strip["centre"]
        d.pad(x, 1.0, "met1", "met3")
        d.vertical("met3", x, out_trunk, 1.0, width=0.6)

    # IN and VDD trunks above the resistors
    in_trunk = res_ring[3] + 1.6
    vdd_trunk = in_trunk + 2.0
    x = feedback[0]["centre"]
    d.pad(x, 1.0, "met1", "met3")
    d.vertical("met3", x, 1.0, in_trunk, width=0.6)
    in_left = x - 0.3
    x = load["centre"]
    d.pad(x, load["top"][3] - 1.0, "met1", "met4")
    d.vertical("met4", x, load["top"][3] - 1.0, vdd_trunk, width=0.6)
    d.pad(x, vdd_trunk, "met3", "met4")
    vdd_left = pmos_ring[2] - 0.5
    ring_tap_y = (pmos_ring[1] + pmos_ring[3]) / 2
    d.via(pmos_ring[2] - 0.41, ring_tap_y - 0.4, pmos_ring[2], ring_tap_y + 0.4, "met1", "met3")
    d.box("met3", pmos_ring[2] - 0.41, ring_tap_y, pmos_ring[2], vdd_trunk)

    # AGC shunts: native devices on the substrate, in one thick-oxide area with a VSS ring
    # Their fingers stay at 4 um, because the native model is binned by finger width.
    print("AGC shunts")
    SHUNT_W, SHUNT_L, SHUNT_NF = 24, 0.5, 6
    LOAD_SHUNT_W, LOAD_SHUNT_L, LOAD_SHUNT_NF = 8, 0.5, 2
    shunt_x0 = res_ring[2] + 1.5 + 0.41 + 1.0
    mf = mos(d, shunt_x0, 0, "nfet_03v3_nvt", SHUNT_W, SHUNT_L, SHUNT_NF)
    ml = mos(d, mf["right"] + 1.4, 0, "nfet_03v3_nvt", LOAD_SHUNT_W, LOAD_SHUNT_L, LOAD_SHUNT_NF)
    native_top = max(mf["gate"][3], ml["gate"][3]) + 0.6
    native_ring = ring(d, shunt_x0 - 1.0, -1.8, ml["right"] + 1.0, native_top, "ptap")
    thick = (native_ring[0] - 0.185, native_ring[1] - 0.185, native_ring[2] + 0.185, native_ring[3] + 0.185)
    d.box("hvi", *thick)

    # TIA_OUT: both shunts' sources on one bus
    d.box("met1", mf["bottom"][0], mf["bottom"][1], ml["bottom"][2], mf["bottom"][3])

    # VSS: native ring to the resistor ring
    d.box("met1", res_ring[2] - 0.41, -1.0, native_ring[0] + 0.41, -0.6)

    # overload clamp, two 4 um fingers in its own p-well over deep n-well, body on TIA_OUT
    # The n-well ring keeps 1.5 um from the thick-oxide area (hvi.5 asks 0.7 um).
    CLAMP_W, CLAMP_L, CLAMP_NF = 8, 0.15, 2
    clamp_x0 = thick[2] + 1.5 + 0.4 + 1.03 + 0.6 + 0.41 + 1.0
    mcl = mos(d, clamp_x0, 0, "nfet_01v8_lvt", CLAMP_W, CLAMP_L, CLAMP_NF)
    diode_strap(d, mcl)
    clamp_top = mcl["gate"][3] + 0.6
    shunt_top = max(native_top, clamp_top)
    pwell_ring = ring(d, clamp_x0 - 1.0, -1.8, mcl["right"] + 1.0, clamp_top, "ptap")
    d.box("met1", mcl["bottom"][0], -1.8, mcl["bottom"][2], mcl["bottom"][3])
    hole = (pwell_ring[0] - 0.6, pwell_ring[1] - 0.6, pwell_ring[2] + 0.6, pwell_ring[3] + 0.6)
    deep = (hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    d.box("dnwell", *deep)
    d.box("nwell", outer[0], outer[1], outer[2], hole[1])
    d.box("nwell", outer[0], hole[3], outer[2], outer[3])
    d.box("nwell", outer[0], hole[1], hole[0], hole[3])
    d.box("nwell", hole[2], hole[1], outer[2], hole[3])
    deep_ring = ring(d, hole[0] - 0.35, hole[1] - 0.35, hole[2] + 0.35, hole[3] + 0.35, "ntap", well=False)

    # VCTL to both shunt gates and down to its pin
    d.box("met1", mf["gate"][0], mf["gate"][1], ml["gate"][2], mf["gate"][3])
    vctl_x = (mf["right"] + ml["x0"]) / 2
    d.pad(vctl_x, (mf["gate"][1] + mf["gate"][3]) / 2, "met1", "met2", width=0.5, height=0.32)
    d.vertical("met2", vctl_x, pin_y, mf["gate"][3])
    d.pin("met2", "VCTL", vctl_x - 0.2, pin_y, vctl_x + 0.2, pin_y + 0.6)

    # IN: feedback shunt drain and clamp, up to the IN trunk
    shunt_in_y = shunt_top - 0.3
    for device in (mf, mcl):
        x = device["top"][0] + 0.35
        d.pad(x, (device["top"][1] + device["top"][3]) / 2, "met1", "met3", height=0.4)
        d.vertical("met3", x, device["top"][1], shunt_in_y, width=0.5)
    d.horizontal("met3", shunt_in_y, mf["top"][0] + 0.1, mcl["top"][0] + 0.6, width=0.5)
    in_shunt_x = mcl["top"][0] + 0.35
    d.vertical("met3", in_shunt_x, shunt_in_y, in_trunk, width=0.5)

    # VDD: load shunt drain and the deep n-well ring
    x = ml["top"][2] - 0.35
    d.pad(x, (ml["top"][1] + ml["top"][3]) / 2, "met1", "met4", height=0.4)
    d.vertical("met4", x, ml["top"][1], vdd_trunk, width=0.6)
    d.pad(x, vdd_trunk, "met3", "met4")
    x = deep_ring[2] - 0.6
    d.via(x - 0.35, deep_ring[3] - 0.41, x + 0.35, deep_ring[3], "met1", "met4")
    d.vertical("met4", x, deep_ring[3] - 0.41, vdd_trunk, width=0.6)
    d.pad(x, vdd_trunk, "met3", "met4")

    # TIA_OUT: native sources and the p-well ring down to the trunk
    x = mf["bottom"][0] + 0.35
    d.pad(x, (mf["bottom"][1] + mf["bottom"][3]) / 2, "met1", "met3", height=0.4)
    d.vertical("met3", x, out_trunk, mf["bottom"][3], width=0.5)
    x = pwell_ring[0] + 1.0
    d.via(x - 0.35, pwell_ring[1], x + 0.35, pwell_ring[1] + 0.41, "met1", "met3")
    d.vertical("met3", x, out_trunk, pwell_ring[1] + 0.41, width=0.6)
    d.horizontal("met3", out_trunk, out_x - 0.35, x + 0.3, width=0.6)
    d.pin("met3", "TIA_OUT", x - 0.3, out_trunk - 0.3, x + 0.3, out_trunk + 0.3)

    # injector: one PMOS well for the mirror, its cascodes, the bias and the enable logic
    print("injector")
    UNIT_W, UNIT_L = 20, 4
    CASCODE_UNIT_W, CASCODE_UNIT_L = 20, 1
    BIAS_TOP_W, BIAS_TOP_L = 7, 4
    inj_x1 = pmos_ring[2] + 2.5
    inj_y1 = vdd_trunk + 2.6
    unit_y = inj_y1 + 1.8
    row_x0 = inj_x1 + 1.0 + 0.29 + BIAS_TOP_L + 0.33 + 3.0
    unit_pitch = 0.29 + UNIT_L + 0.33 + 0.8
    units = []
    for index in range(13):
        units.append(mos(d, row_x0 + index * unit_pitch, unit_y, "pfet_01v8_lvt", UNIT_W, UNIT_L, 1))
    unit_bus_bottom = units[0]["bottom"][1]
    d.box("met1", units[0]["bottom"][0], inj_y1, units[-1]["bottom"][2], units[0]["bottom"][3])

    # mirror gates on ITEST; the end dummies are tied to VDD
    gate_strip = (units[1]["gate"][0], units[1]["gate"][1], units[11]["gate"][2], units[1]["gate"][1] + 0.6)
    d.box("met1", *gate_strip)
    inj_x2 = units[12]["right"] + 1.0

    # cascode row above, centred on the units; the bias replica at the left end
    cascode_y = gate_strip[3] + 2.6
    cascodes = []
    for index in range(1, 12):
        x = units[index]["centre"] - (0.29 + CASCODE_UNIT_L + 0.33) / 2
        cascodes.append(mos(d, x, cascode_y, "pfet_01v8_lvt", CASCODE_UNIT_W, CASCODE_UNIT_L, 1))
    x = units[0]["centre"] - (0.29 + CASCODE_UNIT_L + 0.33) / 2
    replica = mos(d, x, cascode_y, "pfet_01v8_lvt", CASCODE_UNIT_W, CASCODE_UNIT_L, 1)
    diode_strap(d, replica)
    bias_top = mos(d, inj_x1 + 1.0, cascode_y, "pfet_01v8_lvt", BIAS_TOP_W, BIAS_TOP_L, 1)
    d.box("met1", inj_x1, bias_top["bottom"][1], bias_top["bottom"][2], bias_top["bottom"][3])
    output = cascodes[5]

    # DRAIN_IN: each unit to its cascode, all joined on met3
    drain_in_y = (cascodes[0]["bottom"][1] + cascodes[0]["bottom"][3]) / 2
    for index, cascode in enumerate(cascodes):
        unit = units[index + 1]
        if cascode is output:
            continue
        x = unit["centre"]
        d.pad(x, (unit["top"][1] + unit["top"][3]) / 2, "met1", "met2", width=WIRE, height=0.4)
        d.vertical("met2", x, unit["top"][1], drain_in_y)
        d.pad(x, drain_in_y, "met1", "met3", height=0.4)
    d.horizontal("met3", drain_in_y, cascodes[0]["centre"] - 0.35, cascodes[-1]["centre"] + 0.35, width=0.4)

    # ITEST: cascode drains on met4, down to the mirror gates
    cascode_w = cascodes[0]["w"]
    itest_y = cascode_y + cascode_w + 2.45
    for cascode in cascodes:
        if cascode is output:
            continue
        x = cascode["top"][0] + 0.2
        d.pad(x, (cascode["top"][1] + cascode["top"][3]) / 2, "met1", "met2", width=WIRE, height=0.4)
        d.vertical("met2", x, cascode["top"][1], itest_y)
        d.pad(x, itest_y, "met2", "met4", width=0.5, height=0.5)
    itest_left = units[1]["gate"][0] + 0.4
    d.pad(itest_left, gate_strip[1] + 0.3, "met1", "met4", width=0.6, height=0.6)
    d.vertical("met4", itest_left, gate_strip[1] + 0.3, itest_y, width=0.6)

    # CAS_BIAS: cascode gates on met3, the replica and the top device's gate
    cas_bias_y = cascode_y + cascode_w + 1.55
    for cascode in cascodes + [replica]:
        if cascode is output:
            continue
        x = cascode["gate"][2] - 0.2
        d.box("met2", x - 0.2, cascode["gate"][1], x + 0.2, cas_bias_y + 0.25)
        d.pad(x, (cascode["gate"][1] + cascode["gate"][3]) / 2, "met1", "met2", width=WIRE, height=0.32)
        d.pad(x, cas_bias_y, "met2", "met3", width=WIRE, height=0.5)
    bias_gate_x = bias_top["gate"][2] - 0.35
    d.horizontal("met3", cas_bias_y, bias_gate_x - 0.3, cascodes[-1]["gate"][2] + 0.1, width=0.5)
    d.pad(bias_gate_x, (bias_top["gate"][1] + bias_top["gate"][3]) / 2, "met1", "met3", height=0.4)
    d.vertical("met3", bias_gate_x, bias_top["gate"][1], cas_bias_y, width=0.5)

    # BIAS_MID: replica source to the top device drain
    x = replica["bottom"][0] - 0.6
    d.box("met1", x - 0.2, replica["bottom"][1], replica["bottom"][2], replica["bottom"][3])
    d.box("met1", bias_top["top"][0], bias_top["top"][1], x + 0.2, bias_top["top"][3])
    d.pad(x, (replica["bottom"][1] + replica["bottom"][3]) / 2, "met1", "met2", width=WIRE, height=0.4)
    d.pad(x, (bias_top["top"][1] + bias_top["top"][3]) / 2, "met1", "met2", width=WIRE, height=0.4)
    d.vertical("met2", x, replica["bottom"][1], bias_top["top"][3])

    # output cascode: DRAIN_OUT, CAS_GATE and IN
    drain_out_x = units[6]["top"][0] + 0.3
    d.pad(drain_out_x, (units[6]["top"][1] + units[6]["top"][3]) / 2, "met1", "met2", width=WIRE, height=0.4)
    d.box("met1", drain_out_x - 0.2, output["bottom"][1], output["bottom"][2], output["bottom"][3])
    d.pad(drain_out_x, drain_in_y, "met1", "met2", width=WIRE, height=0.4)
    cas_gate_x = (output["gate"][0] + output["gate"][2]) / 2
    d.pad(cas_gate_x, (output["gate"][1] + output["gate"][3]) / 2, "met1", "met2", width=WIRE, height=0.32)
    in_x = output["top"][2] + 0.6
    d.box("met1", output["top"][0], output["top"][1], in_x + 0.35, output["top"][3])
    d.pad(in_x, (output["top"][1] + output["top"][3]) / 2, "met1", "met4", height=0.4)
    d.vertical("met4", in_x, in_trunk, output["top"][3], width=0.6)
    d.pad(in_x, in_trunk, "met3", "met4")
    d.horizontal("met3", in_trunk, in_left, in_x + 0.35, width=0.6)
    d.pin("met3", "IN", in_left, in_trunk - 0.3, in_left + 0.6, in_trunk + 0.3)

    # enable logic and bias PMOS, above the cascodes at the right
    BIAS_IN_W, BIAS_IN_L = 4, 1
    BIAS_COPY_W, BIAS_COPY_L = 2, 1
    LOGIC_P_W, LOGIC_L = 1, 0.15
    small_y = itest_y + 0.25 + 0.6 + 1.2
    x = output["right"] + 4.0
    pass_p = mos(d, x, small_y, "pfet_01v8", LOGIC_P_W, LOGIC_L, 1)
    cas_off = mos(d, pass_p["right"] + 3.0, small_y, "pfet_01v8", LOGIC_P_W, LOGIC_L, 1)
    inv_p = mos(d, cas_off["right"] + 3.0, small_y, "pfet_01v8", LOGIC_P_W, LOGIC_L, 1)
    bias_copy = mos(d, inv_p["right"] + 3.0, small_y, "pfet_01v8", BIAS_COPY_W, BIAS_COPY_L, 1)
    bias_in = mos(d, bias_copy["right"] + 3.0, small_y, "pfet_01v8", BIAS_IN_W, BIAS_IN_L, 1)
    diode_strap(d, bias_in)
    inj_x2 = max(inj_x2, bias_in["right"] + 2.0)
    d.box("met1", cas_off["bottom"][0], cas_off["bottom"][1], inj_x2, cas_off["bottom"][3])
    pmos_small_top = max(device["gate"][3] for device in (pass_p, cas_off, inv_p, bias_copy, bias_in)) + 0.6
    inj_ring = ring(d, inj_x1, inj_y1, inj_x2, pmos_small_top, "ntap")

    # n-tap strips below and above the cascodes, which are too far from the ring for LU.3;
    # the upper one is tied on li alone, because met1 there carries the cascode gates
    for strap_y, metal in ((gate_strip[3] + 0.5, True), (cascode_y + cascode_w + 1.6, False)):
        d.box("tap", inj_x1, strap_y, inj_x2, strap_y + 0.41)
        d.box("nsdm", inj_x1, strap_y - 0.125, inj_x2, strap_y + 0.535)
        d.box("li", inj_x1, strap_y, inj_x2, strap_y + 0.41)
        d.cuts("licon", inj_x1 + 0.3, strap_y + 0.12, inj_x2 - 0.3, strap_y + 0.29, 0.17, 0.17)
        if metal:
            d.box("met1", inj_x1, strap_y, inj_x2, strap_y + 0.41)
            d.cuts("mcon", inj_x1 + 0.3, strap_y + 0.12, inj_x2 - 0.3, strap_y + 0.29, 0.17, 0.19)
    d.horizontal("met4", itest_y, itest_left - 0.35, inj_x2 + 2.0, width=0.5)
    d.pin("met4", "ITEST", inj_x2 + 1.4, itest_y - 0.25, inj_x2 + 2.0, itest_y + 0.25)
    for dummy, edge in ((units[0], inj_x1), (units[12], inj_x2)):
        for bus in ("top", "gate"):
            box = dummy[bus]
            d.box("met1", min(box[0], edge), box[1], max(box[2], edge), box[3])

    # VDD: injector well down to the trunk
    for x in (inj_x1 + 1.0, inj_x2 - 1.0):
        d.via(x - 0.35, inj_y1 - 0.41, x + 0.35, inj_y1, "met1", "met3")
        d.vertical("met3", x, vdd_trunk, inj_y1, width=0.6)
    vdd_right = inj_ring[2]
    d.horizontal("met3", vdd_trunk, vdd_left, vdd_right, width=0.8)
    d.pin("met3", "VDD", vdd_right - 0.6, vdd_trunk - 0.4, vdd_right, vdd_trunk + 0.4)

    # enable logic and bias NMOS in their own ring above
    SINK_W, SINK_L = 4, 2
    LOGIC_N_W = 1
    INVERTER_N_W = 0.5
    DRAIN_OFF_L = 0.5
    nmos_y = inj_ring[3] + 0.18 + 1.2 + 0.41 + 1.8
    x = replica["right"] + 4.0
    pass_n = mos(d, x, nmos_y, "nfet_01v8", LOGIC_N_W, LOGIC_L, 1)
    inv_n = mos(d, pass_n["right"] + 3.0, nmos_y, "nfet_01v8", INVERTER_N_W, LOGIC_L, 1)
    drain_off = mos(d, inv_n["right"] + 3.0, nmos_y, "nfet_01v8", LOGIC_N_W, DRAIN_OFF_L, 1)
    sink_out = mos(d, drain_off["right"] + 3.0, nmos_y, "nfet_01v8", SINK_W, SINK_L, 1)
    sink_in = mos(d, sink_out["right"] + 3.0, nmos_y, "nfet_01v8", SINK_W, SINK_L, 1)
    diode_strap(d, sink_in)
    small_nmos = (pass_n, inv_n, drain_off, sink_out, sink_in)
    nmos_small_top = max(device["gate"][3] for device in small_nmos) + 0.6
    logic_ring = ring(d, pass_n["x0"] - 2.0, nmos_y - 1.8, sink_in["right"] + 2.0, nmos_small_top, "ptap")
    for device in small_nmos[1:]:
        d.box("met1", device["bottom"][0], nmos_y - 1.8, device["bottom"][2], device["bottom"][3])

    # tracks above the logic, one per net
    track_names = ["CAS_BIAS", "CAS_GATE", "EN_B", "INJ_EN", "SINK_GATE", "DRAIN_OUT", "IBI"]
    track_y = {name: logic_ring[3] + 1.2 + index * 1.0 for index, name in enumerate(track_names)}
    pads = {name: [] for name in track_names}
    hookup(d, pass_p, "bottom", track_y["CAS_BIAS"], pads["CAS_BIAS"])
    hookup(d, pass_p, "top", track_y["CAS_GATE"], pads["CAS_GATE"])
    hookup(d, pass_p, "gate", track_y["EN_B"], pads["EN_B"])
    hookup(d, cas_off, "top", track_y["CAS_GATE"], pads["CAS_GATE"])
    hookup(d, cas_off, "gate", track_y["INJ_EN"], pads["INJ_EN"])
    hookup(d, inv_p, "top", track_y["EN_B"], pads["EN_B"])
    hookup(d, inv_p, "gate", track_y["INJ_EN"], pads["INJ_EN"])
    hookup(d, bias_copy, "top", track_y["SINK_GATE"], pads["SINK_GATE"])
    hookup(d, bias_copy, "gate", track_y["IBI"], pads["IBI"])
    hookup(d, bias_in, "gate", track_y["IBI"], pads["IBI"])
    hookup(d, pass_n, "bottom", track_y["CAS_BIAS"], pads["CAS_BIAS"])
    hookup(d, pass_n, "top", track_y["CAS_GATE"], pads["CAS_GATE"])
    hookup(d, pass_n, "gate", track_y["INJ_EN"], pads["INJ_EN"])
    hookup(d, inv_n, "top", track_y["EN_B"], pads["EN_B"])
    hookup(d, inv_n, "gate", track_y["INJ_EN"], pads["INJ_EN"])
    hookup(d, drain_off, "top", track_y["DRAIN_OUT"], pads["DRAIN_OUT"])
    hookup(d, drain_off, "gate", track_y["EN_B"], pads["EN_B"])
    hookup(d, sink_out, "top", track_y["CAS_BIAS"], pads["CAS_BIAS"])
    hookup(d, sink_out, "gate", track_y["SINK_GATE"], pads["SINK_GATE"])
    hookup(d, sink_in, "gate", track_y["SINK_GATE"], pads["SINK_GATE"])

    # risers from the cascode row to the tracks
    replica_x = replica["gate"][2] - 0.2
    d.vertical("met2", replica_x, cas_bias_y, track_y["CAS_BIAS"])
    pads["CAS_BIAS"].append((replica_x, track_y["CAS_BIAS"]))
    d.vertical("met2", drain_out_x, units[6]["top"][1], track_y["DRAIN_OUT"])
    pads["DRAIN_OUT"].append((drain_out_x, track_y["DRAIN_OUT"]))
    d.vertical("met2", cas_gate_x, output["gate"][1], track_y["CAS_GATE"])
    pads["CAS_GATE"].append((cas_gate_x, track_y["CAS_GATE"]))

    # tracks and their pins
    track_right = inj_ring[2] + 1.0
    for name, points in pads.items():
        y = track_y[name]
        xs = [point[0] for point in points]
        left = min(xs) - 0.35
        right = max(xs) + 0.35
        if name in ("INJ_EN", "IBI"):
            right = track_right
        d.horizontal("met3", y, left, right, width=0.5)
        for x, _ in points:
            d.pad(x, y, "met2", "met3", width=WIRE, height=0.5)
    d.pin("met3", "INJ_EN", track_right - 0.6, track_y["INJ_EN"] - 0.25, track_right, track_y["INJ_EN"] + 0.25)
    d.pin("met3", "IBI", track_right - 0.6, track_y["IBI"] - 0.25, track_right, track_y["IBI"] + 0.25)

    # VSS: logic ring down the right side to the bottom, and the bottom strap
    vss_x = track_right + 1.5
    d.via(logic_ring[2] - 0.41, logic_ring[1] + 1.0, logic_ring[2], logic_ring[1] + 1.7, "met1", "met4")
    d.horizontal("met4", logic_ring[1] + 1.35, logic_ring[2] - 0.41, vss_x + 0.4, width=0.7)
    vss_y = pin_y - 1.5
    d.vertical("met4", vss_x, vss_y, logic_ring[1] + 1.7, width=0.8)
    d.horizontal("met4", vss_y, nmos_ring[0] + 1.0, vss_x + 0.4, width=0.8)
    x = nmos_ring[0] + 1.4
    d.via(x - 0.35, nmos_ring[1], x + 0.35, nmos_ring[1] + 0.41, "met1", "met4")
    d.vertical("met4", x, vss_y, nmos_ring[1] + 0.41, width=0.8)
    d.pin("met4", "VSS", vss_x - 0.4, vss_y - 0.4, vss_x + 0.4, vss_y + 0.4)

    # write under a temporary name, so a failed run leaves no half-written GDS
    temporary = path + ".part"
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    d.layout.write(temporary, options)
    os.replace(temporary, path)
    box = d.cell.dbbox()
    print(f"wrote {path}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia_core.gds"
    folder = os.path.dirname(output) or "."
    if not os.path.isdir(folder):
        sys.exit(f"core: no folder for the GDS: {folder}")
    main(output)

# ------------------------------------------------------------------------------
# orplex_ring.py  drawn ring with band bank, KLayout
# ------------------------------------------------------------------------------
import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "orplex_ring.spice")
OUT = globals().get("out", os.path.join(ROOT, "build", "ring", "orplex_ring.gds"))
PNG = globals().get("png", "")

PORTS = ["vbp", "vbn", "band2", "band1", "band0", "n0", "n1", "n2", "n3", "vdd", "vss"]
RING = ["n0", "n1", "n2", "n3"]
FAMILIES = [["t02", "t13"], ["st02", "st13"]] + [[name + k for k in "0123"] for name in ("vp", "vn", "sp", "sn")]

# ==============================================================================
# Layers and rules (nm)
# ==============================================================================
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

GAP               = 1000      # device to device, outline to outline
PAD               = 300       # contact and via landing pads
CUT               = 190       # Via1 to Via3
CONT_SIZE         = 160
STUB              = 260       # Metal2 and Metal4 vertical width
TRACK             = 300       # Metal3 track width
PITCH             = 600       # Metal3 track pitch
LINK_PITCH        = 700       # Metal4 link pitch
GATE_Y            = -1000     # centre of every gate contact
STRAP_UP          = 550       # drain and source pads above the active top
CHANNEL_GAP       = 1500      # device row to the first track
RING_PITCH        = 2400      # ring track to ring track, a shield between
RING_LINK_SPACING = 10000     # between the ring's Metal4 links
RING_CLEARANCE    = 3000      # other links to a ring link
NODE_GAP          = 3000      # added between ring devices of different nodes
TAP_SPACING       = 12000     # latch-up ties, against the deck's 20 um

# ==============================================================================
# Schematic devices, in file order
# ==============================================================================
def read_devices():
    devices = []
    for line in open(SCHEMATIC):
        line = line.split(";")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(w for w in words[1:] if w.startswith("sg13_") or w in ("rppd", "cparasitic"))
        index = words.index(model)
        params = dict(w.split("=") for w in words[index + 1:])
        if model == "cparasitic":
            continue
        devices.append({"name": words[0], "nets": words[1:index], "model": model, "params": params})
    return devices


def snap(value):
    # The kit draws on a 5 nm grid. A width between two grid points (XSN00 to XSN30,
    # 0.1825 um) is drawn at the lower one and left for LVS to report.
    nm = float(value.rstrip("u")) * 1000
    return "%gu" % (int(nm / 5 + 0.5 - 1e-6) * 5 / 1000)


# ==============================================================================
# Row order
# ==============================================================================
# Ring-node devices sit together, so the four ring tracks stay short
# and are given one common span. Wide resistors and tails go to the ends.
def row_order(devices):
    by_name = {d["name"]: d for d in devices}
    nodes = "0123"
    bits = "210"
    names = []
    names += ["XIN%s" % b for b in bits] + ["XIP%s" % b for b in bits]
    names += ["XPS%s" % k for k in nodes] + ["XPW%s" % k for k in nodes]
    names += ["XNW%s" % k for k in nodes] + ["XL%s" % k for k in nodes]
    names += ["XCN%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XCP%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XSP%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XKN%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XSN%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XKP%s%s" % (k, b) for k in nodes for b in bits]
    names += ["XNS%s" % k for k in nodes] + ["XT02", "XT13"]
    names += ["XRN%s" % k for k in nodes] + ["XRT02", "XRT13"]
    names += ["XRP%s" % k for k in nodes]
    assert sorted(names) == sorted(by_name), set(names) ^ set(by_name)
    return [by_name[n] for n in names]


# ==============================================================================
# Drawing helpers
# ==============================================================================
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("orplex_ring")
library = pya.Library.library_by_name("SG13_dev", "sg13g2")


def layer(spec):
    return layout.layer(spec[0], spec[1])


def box(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def grid(value):
    return int(round(value / 5.0)) * 5


def square(spec, x, y, size):
    x, y = grid(x), grid(y)
    box(spec, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def pcell(kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell %s" % kind)
    return cell


def shapes_of(cell, spec):
    found = set()
    for shape in cell.shapes(layer(spec)).each():
        b = shape.bbox()
        found.add((b.left, b.bottom, b.right, b.top))
    return sorted(found)


def via1_pad(x, y):
    square(METAL1, x, y, PAD)
    square(VIA1, x, y, CUT)


# ==============================================================================
# Placement
# ==============================================================================
devices = row_order(read_devices())
pins = []          # (net, x, y, channel)
nwell_groups = []  # [x1, y1, x2, y2] of each run of PMOS
x = 0
previous = None
last_tap = {"ntap": 0, "ptap1": 0}

# The kit's ntap1 also draws nBuLay, which merges with the buried layer that the
# deck grows under a wide well and leaves slivers under NBL.a. Its other layers
# are copied into a plain cell.
ntap_cell = layout.create_cell("orplex_ntap")
ntap_pcell = pcell("ntap1", {"w": "1u", "l": "1u"})
for index in layout.layer_indexes():
    if (layout.get_info(index).layer, layout.get_info(index).datatype) in ((32, 0), (63, 0)):
        continue
    for shape in ntap_pcell.shapes(index).each():
        if shape.is_box() or shape.is_polygon():
            ntap_cell.shapes(index).insert(shape)


def place(cell):
    global x
    outline = cell.bbox()
    dx = x - outline.left
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(dx, 0)))
    x = dx + outline.right + GAP
    return dx


def tap(kind, net):
    cell = ntap_cell if kind == "ntap" else pcell(kind, {})
    dx = place(cell)
    last_tap[kind] = x
    metal = shapes_of(cell, METAL1)[0]
    cx, cy = grid(dx + (metal[0] + metal[2]) / 2), grid((metal[1] + metal[3]) / 2)
    via1_pad(cx, cy)
    pins.append((net, cx, cy, "top"))
    return dx, cell


def ring_node(name):
    found = re.match(r"^X(PW|NW|CN|CP|L)(\d)", name)
    return found.group(2) if found else None


previous_node = None


def close_well():
    dx, cell = tap("ntap", "vdd")
    group = nwell_groups[-1]
    group[1] = min(group[1], cell.bbox().bottom)
    group[2] = dx + cell.bbox().right
    group[3] = max(group[3], cell.bbox().top)


for device in devices:
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}[device["model"]]

    # body ties at every change of device type and at most TAP_SPACING apart
    if kind == "pmos" and previous != "pmos":
        if previous is not None:
            tap("ptap1", "vss")
        nwell_groups.append([x, 0, None, 0])
        close_well()
    elif kind == "pmos" and x - last_tap["ntap"] > TAP_SPACING:
        close_well()
    if kind != "pmos" and previous == "pmos":
        close_well()
        x += GAP
    if kind != "pmos" and (previous != kind or x - last_tap["ptap1"] > TAP_SPACING):
        tap("ptap1", "vss")
    previous = kind

    # ring devices of different nodes stand apart, so no two nodes see more of each other than the rest
    node = ring_node(device["name"])
    if node is not None and previous_node is not None and node != previous_node:
        x += NODE_GAP
    previous_node = node

    params = dict(device["params"])
    if kind == "rppd":
        cell = pcell("rppd", {"w": snap(params["w"]), "l": snap(params["l"]), "b": "0"})
        dx = place(cell)
        pads = shapes_of(cell, METAL1)
        low, high = pads[0], pads[-1]
        # both ends go up, the lower strap on the left and the upper on the right
        xa = dx + low[0] + PAD // 2 + 30
        xb = dx + high[2] - PAD // 2 - 30
        ya = grid((low[1] + low[3]) / 2)
        yb = grid((high[1] + high[3]) / 2)
        via1_pad(xa, ya)
        via1_pad(xb, yb)
        pins.append((device["nets"][0], xa, ya, "top"))
        pins.append((device["nets"][1], xb, yb, "top"))
        continue

    drain, gate, source, _ = device["nets"]
    cell = pcell(kind, {"w": snap(params["w"]), "l": snap(params["l"]), "ng": params.get("ng", "1")})
    dx = place(cell)
    active = cell.bbox()
    strips = [s for s in shapes_of(cell, METAL1)]
    strips = sorted({(s[0], s[2]): s for s in strips}.values())
    fingers = sorted({(p[0], p[2]): p for p in shapes_of(cell, GATPOLY)}.values())
    active_top = max(s[3] for s in strips)

    # drain and source straps, alternate strips
    for index, strip in enumerate(strips):
        cx = grid(dx + (strip[0] + strip[2]) / 2)
        cy = active_top + STRAP_UP
        box(METAL1, dx + strip[0], strip[1], dx + strip[2], cy)
        via1_pad(cx, cy)
        pins.append((source if index % 2 == 0 else drain, cx, cy, "top"))

    # gate fingers joined below the active
    left = dx + fingers[0][0]
    right = dx + fingers[-1][2]
    centre = grid((left + right) / 2)
    for finger in fingers:
        box(GATPOLY, dx + finger[0], GATE_Y, dx + finger[2], finger[1] + 10)
    box(GATPOLY, min(left, centre - PAD // 2), GATE_Y - PAD // 2, max(right, centre + PAD // 2), GATE_Y + PAD // 2)
    square(CONT, centre, GATE_Y, CONT_SIZE)
    via1_pad(centre, GATE_Y)
    pins.append((gate, centre, GATE_Y, "bottom"))

    if kind == "pmos":
        group = nwell_groups[-1]
        group[1] = min(group[1] if group[1] is not None else 0, active.bottom)
        group[3] = max(group[3] or 0, active.top)

if previous == "pmos":
    close_well()

# one well over each PMOS run and its tap
for x1, y1, x2, y2 in nwell_groups:
    box(NWELL, x1, y1, x2, y2)


# ==============================================================================
# Tracks
# ==============================================================================
# Every pad climbs on Metal2 to its net's Metal3 track, drains and sources to the
# channel above the row and gates to the channel below it. A net with pads in both
# channels is joined by one Metal4 link inside both spans.
#
# The ring tracks lie next to the row in a band of their own, each between two vss
# shields, in opposite orders above and below so that every ring link has the same
# length. Every ring stub runs to the far edge of its band, so n0 to n3 carry
# exactly the same wire whichever track is theirs. The latch tails and the stage
# nets follow, also one between two shields, so that no stage sees a neighbour
# that another stage does not.
top_y = max(y for _, _, y, channel in pins if channel == "top") + CHANNEL_GAP
bottom_y = GATE_Y - CHANNEL_GAP
RING_ORDER = {"top": RING, "bottom": RING[::-1]}

spans = {}
for net, px, _, channel in pins:
    low, high = spans.get((net, channel), (px, px))
    spans[(net, channel)] = (min(low, px), max(high, px))

# each family shares one span, so its members carry the same wire
for family in [RING] + FAMILIES:
    for channel in ("top", "bottom"):
        keys = [(net, channel) for net in family if (net, channel) in spans]
        if keys:
            low = min(spans[key][0] for key in keys)
            high = max(spans[key][1] for key in keys)
            for key in keys:
                spans[key] = (low, high)
ring_low = min(spans[(RING[0], channel)][0] for channel in ("top", "bottom"))
ring_high = max(spans[(RING[0], channel)][1] for channel in ("top", "bottom"))
for net in RING:
    for channel in ("top", "bottom"):
        spans[(net, channel)] = (ring_low, ring_high)

track_y, band_edge, shields = {}, {}, []
shielded = set(RING)
for channel, sign, start in (("top", 1, top_y), ("bottom", -1, bottom_y)):
    offset = 0
    for net in RING_ORDER[channel]:
        shields.append(start + sign * offset)
        track_y[(net, channel)] = start + sign * (offset + RING_PITCH // 2)
        offset += RING_PITCH
    band_edge[channel] = track_y[(RING_ORDER[channel][-1], channel)]
    for family in FAMILIES:
        for net in family:
            if (net, channel) in spans:
                shields.append(start + sign * offset)
                track_y[(net, channel)] = start + sign * (offset + PITCH)
                offset += 2 * PITCH
                shielded.add(net)
    shields.append(start + sign * offset)
    others = sorted({net for net, where in spans if where == channel and net not in shielded})
    for index, net in enumerate(others):
        track_y[(net, channel)] = start + sign * (offset + (index + 1) * PITCH)

# shields tied to the vss track by a strap beyond each end of the band
shield_low = min(spans[key][0] for key in spans if key[0] in shielded)
shield_high = max(spans[key][1] for key in spans if key[0] in shielded)
straps = [grid(shield_low - 300 - LINK_PITCH), grid(shield_high + 300 + LINK_PITCH)]
for y in shields:
    box(METAL3, straps[0] - 300, y - TRACK // 2, straps[1] + 300, y + TRACK // 2)
vss_low, vss_high = spans[("vss", "top")]
spans[("vss", "top")] = (min(vss_low, straps[0]), max(vss_high, straps[1]))
for strap in straps:
    for y in shields + [track_y[("vss", "top")]]:
        square(VIA3, strap, y, CUT)
    box(METAL4, strap - STUB // 2, min(shields) - 150, strap + STUB // 2, track_y[("vss", "top")] + 150)

# links, the ring's first and well apart so that no two ring nodes run side by side
centre = grid((ring_low + ring_high) / 2)
ring_links = {net: centre + (2 * index - 3) * RING_LINK_SPACING // 2 for index, net in enumerate(RING)}
links = list(straps)
for net in RING + sorted({net for net, _ in spans if net not in RING}):
    if (net, "top") not in spans or (net, "bottom") not in spans:
        continue
    if net in RING:
        place_x = ring_links[net]
    else:
        low = max(spans[(net, "top")][0], spans[(net, "bottom")][0])
        high = min(spans[(net, "top")][1], spans[(net, "bottom")][1])
        if low > high:
            low = high = grid((low + high) / 2)
        low, high = grid(low), grid(high)
        candidates = sorted(range(low, high + 1, 50), key=lambda c: abs(c - (low + high) // 2)) or [low]

        def free(c):
            return all(abs(c - other) >= LINK_PITCH for other in links) and all(abs(c - other) >= RING_CLEARANCE for other in ring_links.values())

        place_x = next((c for c in candidates if free(c)), None)
        if place_x is None:
            place_x = max(links) + LINK_PITCH
    links.append(place_x)
    for channel in ("top", "bottom"):
        a, b = spans[(net, channel)]
        spans[(net, channel)] = (min(a, place_x), max(b, place_x))
        square(VIA3, place_x, track_y[(net, channel)], CUT)
    box(METAL4, place_x - STUB // 2, track_y[(net, "bottom")] - 150, place_x + STUB // 2, track_y[(net, "top")] + 150)

for (net, channel), (low, high) in spans.items():
    y = track_y[(net, channel)]
    box(METAL3, low - 300, y - TRACK // 2, high + 300, y + TRACK // 2)

for net, px, py, channel in pins:
    y = band_edge[channel] if net in RING else track_y[(net, channel)]
    box(METAL2, px - STUB // 2, py - 150 if channel == "top" else py + 150, px + STUB // 2, y + 150 if channel == "top" else y - 150)
    square(VIA2, px, track_y[(net, channel)], CUT)

# port labels at the left end of each port's upper track
for net in PORTS:
    channel = "top" if (net, "top") in spans else "bottom"
    low, _ = spans[(net, channel)]
    y = track_y[(net, channel)]
    box(METAL3_PIN, low - 300, y - TRACK // 2, low + 300, y + TRACK // 2)
    top.shapes(layer(METAL3_TEXT)).insert(pya.Text(net, low, y))

# ==============================================================================
# Output
# ==============================================================================
os.makedirs(os.path.dirname(os.path.abspath(OUT)), exist_ok=True)
layout.write(OUT)
outline = top.bbox()
print("orplex_ring: %d devices, %.1f x %.1f um, %.0f um2" % (len(devices), outline.width() / 1000, outline.height() / 1000, outline.width() * outline.height() / 1e6))

# picture for the documents
if PNG:
    view = pya.LayoutView()
    view.load_layout(OUT, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 2400, 300)

# BOUND core layout

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/bound_core.gds"
PNG = ROOT / "doc/bound_core_layout.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "capm": (89, 44), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "m3pin": (70, 16), "m3label": (70, 5),
}

GRID = 0.005
PITCH = 0.7
TRACK = 0.34
SPACE = 0.36
POWER_TRACK = 1.2
POWER_NETS = {"INP", "INN", "VSTORE", "VSS"}
layout = db.Layout()
layout.dbu = 0.001


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Square cuts filling a box"""
    pitch = size + space
    count_x = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    count_y = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = x0 + int((x1 - x0 - size - (count_x - 1) * pitch) / 2 / GRID + 1e-6) * GRID
    start_y = y0 + int((y1 - y0 - size - (count_y - 1) * pitch) / 2 / GRID + 1e-6) * GRID
    for i in range(count_x):
        for j in range(count_y):
            x, y = start_x + i * pitch, start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)


def up_to_m2(cell, x, y):
    """Contacts from li to a met2 pad"""
    rect(cell, "li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    rect(cell, "m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "m2", x - 0.14, y - 0.16, x + 0.14, y + 0.16)


class Pin:
    """Terminal that a stub carries into a channel"""

    def __init__(self, net, x, y, width=0.28, layer="m2"):
        self.net, self.x, self.y, self.width, self.layer = net, snap(x), snap(y), width, layer


# Devices

def mosfet(cell, x, y, finger_w, length, fingers, nets, power=False):
    """Fingers on one diffusion, sources on the even regions"""
    drain, gate, source = nets
    sd = 0.6 if power else 0.3
    right = x + fingers * length + (fingers + 1) * sd
    rect(cell, "diff", x, y, right, y + finger_w)
    pins = []

    # Contact each source and drain
    count = max(1, int((finger_w - 0.13 - 0.17) / 0.34 + 1e-6) + 1)
    span = (count - 1) * 0.34 + 0.17
    first_cut = y + int((finger_w - span) / 2 / GRID + 1e-6) * GRID
    bottom, top = first_cut - 0.08, first_cut + span + 0.08
    metal = sd - 0.04
    for region in range(fingers + 1):
        centre = x + region * (sd + length) + sd / 2
        for cut in range(count):
            rect(cell, "licon", centre - 0.085, first_cut + cut * 0.34, centre + 0.085, first_cut + cut * 0.34 + 0.17)
        rect(cell, "li", centre - 0.085, bottom, centre + 0.085, top)
        cuts(cell, "mcon", centre - 0.085, bottom + 0.06, centre + 0.085, top - 0.06, 0.17, 0.19)
        rect(cell, "m1", centre - metal / 2, bottom, centre + metal / 2, top)
        # Take a power device's current up the whole column
        via_bottom = bottom + 0.085 if power else top - 0.235
        cuts(cell, "via", centre - 0.075, via_bottom, centre + 0.075, top - 0.085, 0.15, 0.17)
        pins.append(Pin(source if region % 2 == 0 else drain, centre, via_bottom - 0.085, sd - 0.06 if power else 0.28))

    # Draw the fingers and strap them above the diffusion
    strap = y + finger_w + 0.2
    first = x + sd
    for finger in range(fingers):
        left = first + finger * (sd + length)
        rect(cell, "poly", left, y - 0.13, left + length, strap + 0.35)

    # Contact a long gate over its first finger, a short one beyond the diffusion
    contact = first + length / 2 if length >= 1 else right + 0.45
    rect(cell, "poly", first, strap, max(right - sd, contact + 0.175), strap + 0.35)
    rect(cell, "licon", contact - 0.085, strap + 0.09, contact + 0.085, strap + 0.26)
    rect(cell, "npc", contact - 0.185, strap - 0.01, contact + 0.185, strap + 0.36)
    up_to_m2(cell, contact, strap + 0.175)
    pins.append(Pin(gate, contact, strap + 0.015))
    return pins, max(right, contact + 0.175)


def mim(cell, x, y, width, height, top, bottom):
    """MIM capacitor with both plates on met4 stubs"""
    rect(cell, "capm", x, y, x + width, y + height)
    rect(cell, "m3", x - 0.2, y - 0.2, x + width + 0.2, y + height + 1.0)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + width - 0.3, y + height - 0.3, 0.2, 0.4)
    rect(cell, "m4", x + 0.1, y + 0.1, x + width - 0.1, y + height - 0.1)

    # Take the bottom plate from a tab above the capm, since met3 under the capm is the device itself
    tab = x + 0.4
    rect(cell, "via3", tab - 0.1, y + height + 0.5, tab + 0.1, y + height + 0.7)
    pins = [Pin(top, x + width / 2, y + height - 0.5, 0.34, "m4"), Pin(bottom, tab, y + height + 0.435, 0.34, "m4")]
    return pins, x + width + 0.2


def ring(cell, x0, y0, x1, y1, kind, net):
    """Tap ring with li and met1, its pin at the top-left corner"""
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1), (x0, y0, x0 + 0.41, y1), (x1 - 0.41, y0, x1, y1)):
        rect(cell, "tap", a, b, c, d)
        rect(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(cell, "li", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
        rect(cell, "m1", a + 0.04, b + 0.04, c - 0.04, d - 0.04)
    for a, b, c, d in ((x0, y0, x1, y0 + 0.41), (x0, y1 - 0.41, x1, y1),
                       (x0, y0 + 0.6, x0 + 0.41, y1 - 0.6), (x1 - 0.41, y0 + 0.6, x1, y1 - 0.6)):
        cuts(cell, "licon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.33)
        cuts(cell, "mcon", a + 0.12, b + 0.12, c - 0.12, d - 0.12, 0.17, 0.33)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)

    # Contact the ring at its corner
    corner_x, corner_y = x0 + 0.205, y1 - 0.205
    rect(cell, "via", corner_x - 0.075, corner_y - 0.075, corner_x + 0.075, corner_y + 0.075)
    return Pin(net, corner_x, corner_y - 0.16)


# Schematic sizes and nets

def subcircuits(*names):
    """Nets, model and parameters of each device"""
    found = {}
    for name in names:
        current = None
        for line in (ROOT / "spice" / f"{name}.spice").read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = found.setdefault(words[1], {"ports": words[2:], "parts": {}})
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nets = [word for word in words[1:] if "=" not in word]
                values = dict(word.lower().split("=") for word in words if "=" in word)
                current["parts"][words[0]] = (nets[:-1], nets[-1], values)
    return found


# Rows and channels

def place_group(cell, x, y, kind, net, entries, parts, counts, power=False):
    """Devices left to right in one tap ring"""

    # Split each device evenly over its places in the plan; a dummy copies its neighbour's finger
    sizes = []
    for entry in entries:
        if entry == "dummy":
            sizes.append(None)
            continue
        nets, model, values = parts[entry]
        count = counts[entry]
        fingers = max(1, int(values.get("nf", 1)) // count)
        sizes.append((float(values["w"]) / count / fingers, float(values["l"]), fingers))
    for index, size in enumerate(sizes):
        if size is None:
            neighbour = sizes[index - 1] if index and sizes[index - 1] else sizes[index + 1]
            sizes[index] = (neighbour[0], neighbour[1], 1)

    # Place the devices
    pins, left, bottom, top = [], x + 0.91, y + 0.91, y
    for entry, (finger_w, length, fingers) in zip(entries, sizes):
        if entry == "dummy":
            nets = (net, net, net)
        else:
            nets = parts[entry][0][:3]
            if parts[entry][0][3] != net:
                sys.exit(f"{entry}: body {parts[entry][0][3]} is not the ring's {net}")
        found, right = mosfet(cell, left, bottom, finger_w, length, fingers, nets, power)
        pins += found
        left, top = right + 0.6, max(top, bottom + finger_w + 0.55)

    # Surround them with the ring and fill the inside with the device implant
    x1, y1 = left - 0.6 + 0.91, top + 0.91
    pins.append(ring(cell, x, y, x1, y1, kind, net))
    rect(cell, "nsdm" if kind == "p" else "psdm", x + 0.535, y + 0.535, x1 - 0.535, y1 - 0.535)
    return pins, x1, y1


def place_caps(cell, x, y, entries, parts):
    """MIM capacitors side by side"""
    pins, top = [], y
    for entry in entries:
        (top_net, bottom_net), model, values = parts[entry]
        width, height = float(values["w"]), float(values["l"])
        found, right = mim(cell, x, y, width, height, top_net, bottom_net)
        pins += found
        x, top = right + 2.0, max(top, y + height + 1.0)
    return pins, x - 2.0, top


def channel(cell, bottom, pins, widths, minimum=0):
    """One met3 track per net, in order of first use, and a stub from each pin to its track"""
    tracks, y = {}, bottom
    for pin in pins:
        if pin.net not in tracks:
            width = widths.get(pin.net, TRACK)
            tracks[pin.net] = (y, y + width)
            y += width + SPACE
    for pin in pins:
        low, high = tracks[pin.net]
        half = pin.width / 2
        if pin.y < low:
            rect(cell, pin.layer, pin.x - half, pin.y, pin.x + half, high + 0.02)
        else:
            rect(cell, pin.layer, pin.x - half, low - 0.02, pin.x + half, pin.y)
        inset = 0.04 if pin.layer == "m2" else 0.065
        cuts(cell, "via2" if pin.layer == "m2" else "via3", pin.x - half + inset, low + 0.07, pin.x + half - inset, high - 0.07,
             0.2, 0.2)
    return tracks, max(y - SPACE, bottom + minimum * PITCH)


def draw_tracks(cell, channels, trunks, ends=None):
    """Tracks from the first pin to the last, the trunk or a given end"""
    ends = ends or {}
    for pins, tracks in channels:
        for net, (low, high) in tracks.items():
            xs = [x for pin in pins if pin.net == net for x in (pin.x - pin.width / 2, pin.x + pin.width / 2)]
            if net in trunks:
                xs.append(trunks[net])
            xs += ends.get(net, [])

            # Keep a track with one pin above the met3 minimum area
            rect(cell, "m3", min(xs) - 0.2, low, max(max(xs) + 0.2, min(xs) + 0.8), high)
            if net in trunks:
                x = trunks[net]
                rect(cell, "via3", x - 0.1, (low + high) / 2 - 0.1, x + 0.1, (low + high) / 2 + 0.1)


def block(name, plan, parts, ports):
    """Rows bottom up, each with its channel above, joined by met4 trunks; ports reach the bottom edge"""
    cell = layout.create_cell(name)
    counts = {}
    for _, _, entries, _ in plan:
        for entry in entries:
            counts[entry] = counts.get(entry, 0) + 1
    channels, y, right = [], 0.0, 0.0

    # Place each row and its channel
    for kind, net, entries, minimum in plan:
        if kind == "cap":
            pins, end, top = place_caps(cell, 1.0, y + 1.5, entries, parts)
            top, cap_right = top + 1.5, end
        else:
            pins, end, top = place_group(cell, 0.0, y, kind, net, entries, parts, counts)
        tracks, y = channel(cell, top + 0.5, pins, {}, minimum)
        channels.append((pins, tracks))
        y += 0.5
        right = max(right, end)

    # Give a trunk to each port and to each net that several channels use, near the middle of its pins
    used, centre = {}, {}
    for pins, tracks in channels:
        for net in tracks:
            used[net] = used.get(net, 0) + 1
            xs = [pin.x for pin in pins if pin.net == net]
            centre.setdefault(net, []).extend(xs)
    shared = [net for net in used if used[net] > 1 or net in ports]
    wanted = {net: sum(centre[net]) / len(centre[net]) for net in shared}

    # Keep the trunks that reach the capacitors' channel clear of their plates
    for net in channels[-1][1] if plan[-1][0] == "cap" else []:
        if net in wanted:
            wanted[net] = max(wanted[net], cap_right + 1.0)
    trunks, x = {}, -1.0
    for net in sorted(shared, key=lambda net: wanted[net]):
        x = snap(max(wanted[net], x + PITCH))
        trunks[net] = x
    draw_tracks(cell, channels, trunks)
    for net, x in trunks.items():
        levels = [(low + high) / 2 for _, tracks in channels for other, (low, high) in tracks.items() if other == net]
        low = 0.0 if net in ports else min(levels) - 0.2
        rect(cell, "m4", x - 0.17, low, x + 0.17, max(levels) + 0.2)
    return cell, {net: trunks[net] for net in ports}, max(right, x + 1.0)


# Floor plan

COMPARATOR = [
    ("p", "VSS", ["XMNDRIVE", "XMNSTARVE", "XMNSHPULL", "XMNOFF", "XMNGATELOW", "XMNGLOWSTARVE", "XMNSH", "XMNSHOFF", "XMNSHINV",
                  "XMNENB", "XMNBIAS"], 0),
    ("n", "VDDC", ["XMPDRIVEEN", "XMPDRIVE", "XMPGATELOW", "XMPSHEN", "XMPSH", "XMPSHINV", "XMPSHBREAK", "XMPENB", "XMPBIASOFF",
                   "XMPARMINV", "XMPREADY", "XMPREADYOFF", "XMPQ", "XMPHOLD", "XMPPUSHQ", "XMPPUSHREADY"], 0),
    ("p", "VSS", ["dummy", "XMNREF", "XMNSENSE", "XMNSENSE", "XMNREF", "dummy", "XMNGAIN", "XMNCLAMP", "XMNTRIM0",
                  "XMNTRIM1", "XMNTRIM2", "XMNARMINV", "XMNREADY", "XMNREADYSTARVE", "XMNQ", "XMNHOLD"], 0),
    # Unit fingers of PB in one array. The middle three columns are a Latin square of REF, SENSE and BIAS, and the
    # rows get equal channels so that the square keeps its centroid
    ("n", "VDDC", ["dummy", "XMPTRIM0A", "XMPTRIM0B", "XMPGAIN", "XMPREF", "XMPSENSE", "XMPBIAS", "XMPGAIN", "XMPTRIM1A",
                   "XMPTRIM1B", "dummy"], 14),
    ("n", "VDDC", ["dummy", "XMPTRIM2A", "XMPTRIM2B", "XMPPUSH", "XMPSENSE", "XMPBIAS", "XMPREF", "XMPPUSH",
                   "XMPREADYSRC", "dummy", "dummy"], 14),
    ("n", "VDDC", ["dummy", "XMPTIMERA", "XMPTIMERB", "XMPBIAS", "XMPBIAS", "XMPREF", "XMPSENSE", "XMPUPA", "XMPUPB",
                   "dummy", "dummy"], 14),
    ("n", "VDDC", ["XMPSET", "XMPSETHOLD", "XMPSETREADY", "XMPSETFREE", "XMPKEEP", "XMPKEEPARM", "XMPKEEPE", "XMPKEEPT",
                   "XMPENABLE", "XMPSETB1", "XMPSETB2", "XMPSETB3", "XMPBIASLOW", "XMPFREESET", "XMPFREEEN", "XMPFREEB",
                   "XMPFREEOK", "XMPTIMERON", "XMPTIMEOUT"], 0),
    ("p", "VSS", ["XMNSETFREE", "XMNSET", "XMNSETHOLD", "XMNSETREADY", "XMNKEEP", "XMNKEEPARM", "XMNKEEPE", "XMNKEEPT",
                  "XMNENABLE", "XMNSETB1", "XMNSETB2", "XMNSETB3"], 0),
    ("p", "VSS", ["XMNUP", "XMNBIASLOW", "XMNFREECLEAR", "XMNFREESTARVE", "XMNFREEB", "XMNFREEOK", "XMNTIMERRESET",
                  "XMNTIMEOUT"], 0),
    ("cap", None, ["XCTIMER", "XCFREE"], 0),
]
COMPARATOR_PORTS = ["VSS", "VDDC", "REF", "EN", "IB", "T0", "T1", "T2", "HOLD", "GATE", "SENSE"]

HOLDOFF = [
    ("p", "VSS", ["XMNN1", "XMNN2", "XMON", "XMAN1", "XMAN2", "XMHN", "XMPASS"], 0),
    ("n", "VDDC", ["XMNP1", "XMNP2", "XMOP", "XMAP1", "XMAP2", "XMHP", "XMSET", "XMOFF", "XMD", "XMQ"], 0),
    # Ramp devices two rows away from the gates
    ("p", "VSS", ["XMCLR", "XMCMP"], 0),
    ("n", "VDDC", ["XMK1", "XMK2", "XMT"], 0),
    ("cap", None, ["XCT"], 0),
]
HOLDOFF_PORTS = ["VSS", "VDDC", "IB", "HOLD", "GATE1", "GATE2"]

# Top channel, bottom up: the power path nearest the power stage
TOP_TRACKS = ["VSS", "INP", "INN", "VSTORE", "GATE1", "GATE2", "HOLD", "VDDC", "COMP_EN", "IB1", "IB2", "IB3",
              "TRIM_T0", "TRIM_T1", "TRIM_T2"]


def label(cell, net, low, high, x):
    """Port label"""

    # Magic makes a port only of a text that lies on a pin shape
    rect(cell, "m3pin", x, low, x + 2.0, high)
    cell.shapes(layout.layer(*LAYERS["m3label"])).insert(db.DText(net, snap(x + 1.0), snap((low + high) / 2)))


def core():
    found = subcircuits("bound_core", "bound_comparator", "bound_holdoff")
    top = layout.create_cell("bound_core")
    comparator, comparator_ports, comparator_width = block(
        "bound_comparator", COMPARATOR, found["bound_comparator"]["parts"], COMPARATOR_PORTS)
    holdoff, holdoff_ports, holdoff_width = block(
        "bound_holdoff", HOLDOFF, found["bound_holdoff"]["parts"], HOLDOFF_PORTS)
    parts = found["bound_core"]["parts"]

    # Place the switches beside the PMOS pair in the power stage's outer ring
    power, pins, x, height = layout.create_cell("bound_power"), [], 1.41, 0.0
    for kind, net, entries in (("p", "VSS", ["XMN1"]), ("n", "VSTORE", ["XMP1", "XMP2"]), ("p", "VSS", ["XMN2"])):
        found_pins, x, group_top = place_group(power, x, 1.41, kind, net, entries, parts, {entry: 1 for entry in entries}, True)
        pins += found_pins
        x, height = x + 2.0, max(height, group_top)
    pins.append(ring(power, 0.0, 0.0, x - 0.59, height + 1.0, "p", "VSS"))
    width = 2 * comparator_width + holdoff_width + 6.0
    shift = snap((width - x) / 2)
    top.insert(db.DCellInstArray(power.cell_index(), db.DTrans(shift, 0.0)))
    pins = [Pin(pin.net, pin.x + shift, pin.y, pin.width, pin.layer) for pin in pins]

    # Place the comparators, mirrored about the hold-off, above the top channel
    widths = {net: POWER_TRACK if net in POWER_NETS else TRACK for net in TOP_TRACKS}
    base = height + 1.5 + sum(widths.values()) + (len(TOP_TRACKS) - 1) * SPACE + 1.0
    placements = (("xcomp1", comparator, comparator_ports, db.DTrans(db.DTrans.M90, comparator_width, base)),
                  ("xhold", holdoff, holdoff_ports, db.DTrans(comparator_width + 3.0, base)),
                  ("xcomp2", comparator, comparator_ports, db.DTrans(width - comparator_width, base)))
    for name, cell, ports, trans in placements:
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        instance = next(nets for key, (nets, _, _) in parts.items() if key.lower() == name)
        outer = dict(zip(found[cell.name]["ports"], instance))
        for port, x in ports.items():
            pins.append(Pin(outer[port], (trans * db.DPoint(x, 0)).x, base, 0.34, "m4"))

    # Route the top channel and label the ports
    pins.sort(key=lambda pin: TOP_TRACKS.index(pin.net))
    tracks, _ = channel(top, height + 1.5, pins, widths)
    starts = {net: min(pin.x for pin in pins if pin.net == net) - 2.6 for net in found["bound_core"]["ports"]}
    draw_tracks(top, [(pins, tracks)], {}, {net: [x] for net, x in starts.items()})
    for net, x in starts.items():
        label(top, net, *tracks[net], x)
    return top


def picture():
    """Plot of wells, diffusion, poly, capm and the upper metals"""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    colours = {"nwell": 0x9fb8d8, "diff": 0x3a9a3a, "tap": 0x2a6a2a, "poly": 0xc03030, "m2": 0x6060d0, "m3": 0xd0a030,
               "m4": 0x30a0a0, "capm": 0x806040}
    view.clear_layers()
    for name, colour in colours.items():
        properties = lay.LayerPropertiesNode()
        properties.source = "{}/{}@1".format(*LAYERS[name])
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 1 if name in ("nwell", "capm") else 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 640, 480)


if __name__ == "__main__":
    print("layout: drawing bound_core")
    top = core()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = top.dbbox()
    print(f"layout: wrote {GDS.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")
    picture()
    print(f"layout: wrote {PNG.relative_to(ROOT)}")

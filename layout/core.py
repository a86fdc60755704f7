# BOUND core layout

import collections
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
WIDE = 2.1
PAD = 0.32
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

def mosfet(cell, x, y, finger_w, length, fingers, nets, power=False, ring=None):
    """Fingers on one diffusion, sources on the even regions

    A source or drain on the ring's net is strapped in met1 straight down to the ring at the given y, and so needs no
    track in the channel.
    """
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
        net = source if region % 2 == 0 else drain
        if ring is not None and not power and net == ring[0]:
            rect(cell, "m1", centre - metal / 2, ring[1], centre + metal / 2, bottom)
            continue
        # Take a power device's current up the whole column
        via_bottom = bottom + 0.085 if power else top - 0.235
        cuts(cell, "via", centre - 0.075, via_bottom, centre + 0.075, top - 0.085, 0.15, 0.17)
        pins.append(Pin(net, centre, via_bottom - 0.085, sd - 0.06 if power else 0.28))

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

def place_group(cell, x, y, kind, net, entries, parts, counts, power=False, span=None):
    """Devices left to right in one tap ring, which reaches span at least"""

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
            before = entries[index - 1] if index else None
            after = entries[index + 1] if index + 1 < len(entries) else None
            guarded = after if after not in (None, "dummy") and (counts[after] > 1 or before in (None, "dummy")) else before
            neighbour = sizes[entries.index(guarded)]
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
        found, right = mosfet(cell, left, bottom, finger_w, length, fingers, nets, power, (net, y + 0.2))
        pins += found
        left, top = right + 0.6, max(top, bottom + finger_w + 0.55)

    # Surround them with the ring and fill the inside with the device implant
    x1, y1 = max(left - 0.6 + 0.91, span or 0.0), top + 0.91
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


def extent(pins, extra=()):
    """Left and right end of a track that reaches every pin and the given x"""
    xs = [x for pin in pins for x in (pin.x - pin.width / 2, pin.x + pin.width / 2)] + list(extra)

    # Keep a track with one pin above the met3 minimum area
    return min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.8)


def conflicts(below, above):
    """Nets whose stubs from below meet one from above, and the same-net pairs to bridge"""
    lower, bridges = {}, {}
    for up in below:
        for down in above:
            if abs(up.x - down.x) < (up.width + down.width) / 2 + 0.14:
                if up.net != down.net:
                    lower.setdefault(down.net, set()).add(up.net)
                elif up.layer == down.layer == "m2":
                    bridges[id(down)] = (min(up.x - up.width / 2, down.x - down.width / 2),
                                         max(up.x + up.width / 2, down.x + down.width / 2))
                else:
                    sys.exit(f"two stubs of {up.net} at {up.x:.2f} and {down.x:.2f}")
    return lower, bridges


def pack(below, above, side, reach, quiet=()):
    """Track levels of a channel, bottom up, where nets whose tracks do not overlap share a level

    Each stub and each trunk costs a crossing for every track that it passes, so a net with more pins and trunks
    below than above takes a low track and is packed from the bottom, the others from the top. Where a stub from
    below and one from above share an x, the lower one must end first. A quiet net keeps the levels beside it free
    where it runs.
    """
    weight = {}
    for pin in below + above:
        weight[pin.net] = weight.get(pin.net, 0) + (1 if pin in below else -1)
    key = {net: weight[net] + side(net)[0] - side(net)[1] for net in weight}
    span = {net: extent([pin for pin in below + above if pin.net == net], reach.get(net, ())) for net in weight}
    lower, _ = conflicts(below, above)

    # A net that must lie above a low one is low too
    low = [net for net in weight if key[net] >= 0]
    high = [net for net in weight if key[net] < 0]
    moved = True
    while moved:
        moved = [net for net in high if any(net in lower.get(other, ()) for other in low)]
        for net in moved:
            high.remove(net)
            low.append(net)

    def levels(nets, first, priority):
        found, placed, remaining, level, previous = {}, set(), sorted(nets, key=priority), 0, []
        while remaining:
            taken, now, crowded = [], [], False
            for net in remaining:
                if first(net) - placed:
                    continue
                left, right = span[net]
                if any(left < end + SPACE and start < right + SPACE for start, end in taken):
                    continue
                if any(left < end + SPACE and start < right + SPACE for (start, end), other in previous
                       if net in quiet or other in quiet):
                    crowded = True
                    continue
                taken.append(span[net])
                now.append(net)
            if not now and not crowded:
                sys.exit(f"stubs of {', '.join(remaining)} cross")
            for net in now:
                found[net] = level
                remaining.remove(net)
            placed |= set(now)
            previous = [(span[net], net) for net in now]
            level += 1
        return found, level

    bottom_up, count = levels(low, lambda net: lower.get(net, set()) & set(low), lambda net: -key[net])
    top_down, above_count = levels(high, lambda net: {other for other in high if net in lower.get(other, ())},
                                   lambda net: key[net])
    slots = dict(bottom_up)
    slots.update({net: count + above_count - 1 - level for net, level in top_down.items()})
    return slots, count + above_count


def channel(cell, bottom, pins, widths, side=None, slots=None):
    """One met3 track per net, and a stub from each pin to its track

    Without given levels each net takes its own, in the order that pack() prefers. Two stubs of one net that meet
    are bridged on their track and share the lower one's vias.
    """
    below = [pin for pin in pins if pin.y < bottom]
    above = [pin for pin in pins if pin.y >= bottom]
    _, bridges = conflicts(below, above)
    tracks, y = {}, bottom
    if slots is None:
        order, _ = pack(below, above, side or (lambda net: (0, 0)), {})
        for net in sorted(order, key=order.get):
            width = widths.get(net, TRACK)
            tracks[net] = (y, y + width)
            y += width + SPACE
        end = y - SPACE
    else:
        for net, level in slots.items():
            tracks[net] = (bottom + level * PITCH, bottom + level * PITCH + TRACK)
        end = bottom + max(slots.values(), default=-1) * PITCH + TRACK
    for pin in pins:
        low, high = tracks[pin.net]
        half = pin.width / 2
        if pin.y < low:
            rect(cell, pin.layer, pin.x - half, pin.y, pin.x + half, high + 0.02)
        else:
            rect(cell, pin.layer, pin.x - half, low - 0.02, pin.x + half, pin.y)
        if id(pin) in bridges:
            left, right = bridges[id(pin)]
            rect(cell, "m2", left, low - 0.02, right, high + 0.02)
            continue
        inset = 0.04 if pin.layer == "m2" else 0.065
        cuts(cell, "via2" if pin.layer == "m2" else "via3", pin.x - half + inset, low + 0.07, pin.x + half - inset, high - 0.07,
             0.2, 0.2)
    return tracks, end


def draw_tracks(cell, channels, trunks, ends=None):
    """Tracks from the first pin to the last, the trunk or a given end"""
    ends = ends or {}
    for pins, tracks in channels:
        for net, (low, high) in tracks.items():
            extra = ([trunks[net]] if net in trunks else []) + list(ends.get(net, []))
            left, right = extent([pin for pin in pins if pin.net == net], extra)
            rect(cell, "m3", left, low, right, high)
            if net in trunks:
                x = trunks[net]
                rect(cell, "via3", x - 0.1, (low + high) / 2 - 0.1, x + 0.1, (low + high) / 2 + 0.1)


Row = collections.namedtuple("Row", "groups shift facing down", defaults=(0.0, False, False))


def row_nets(row, parts):
    """Nets that a row brings to its channel"""
    nets = set()
    for kind, net, entries in row.groups:
        if kind != "cap":
            nets.add(net)
        for entry in entries:
            if entry != "dummy":
                nets.update(parts[entry][0][:3] if kind != "cap" else parts[entry][0])
    return nets


def place_row(cell, row, x, y, parts, counts, span=None):
    """Groups of a row left to right, each in its own ring, the last reaching span at least"""
    pins, top, right, cap_right = [], y, x, None
    for kind, net, entries in row.groups:
        if kind == "cap":
            found, end, group_top = place_caps(cell, x + 1.0, y + 1.5, entries, parts)
            group_top, cap_right = group_top + 1.5, end
        else:
            found, end, group_top = place_group(cell, x, y, kind, net, entries, parts, counts, span=span)
        pins += found
        x, top, right = end + 2.0, max(top, group_top), end
    return pins, right, top, cap_right


def block(name, plan, parts, ports, lanes=None, quiet=()):
    """Rows bottom up, each with its channel above, joined by met4 trunks; ports reach the bottom edge

    A facing row is drawn mirrored right above the channel of the row below, and shares it. A net in lanes gets its
    trunk at the given x, left of every row, and a net in quiet keeps WIDE from the trunks beside it. Every row is
    drawn apart first, so that the trunks are known before the channels are packed.
    """
    cell = layout.create_cell(name)
    lanes = lanes or {}
    margin = max(lanes.values()) + 0.8 if lanes else 0.0
    counts = {}
    for row in plan:
        for _, _, entries in row.groups:
            for entry in entries:
                counts[entry] = counts.get(entry, 0) + 1

    # Group the rows by channel, find the nets that a row sends down, and where each net leaves each channel
    groups = []
    for row in plan:
        if row.facing:
            groups[-1].append(row)
        else:
            groups.append([row])
    own = [[row_nets(row, parts) for row in rows] for rows in groups]
    sent = [set() for _ in groups]
    for index, rows in enumerate(groups):
        if rows[0].down:
            sent[index] = own[index][0] - set().union(*own[index][1:], *(found for later in own[index + 1:] for found in later))
    nets = [own[index][0] - sent[index] | set().union(*own[index][1:]) | (sent[index + 1] if index + 1 < len(groups) else set())
            for index in range(len(groups))]

    def side(index):
        def key(net):
            below = net in ports or any(net in found for found in nets[:index])
            above = any(net in found for found in nets[index + 1:])
            return int(below), int(above)
        return key

    # Draw every row apart. A facing row and the next that share a ring side are drawn again to one length, so that
    # the shared side's contacts coincide.
    def draw(row, span=None):
        scratch = layout.create_cell("scratch")
        pins, end, height, caps = place_row(scratch, row, margin + row.shift, 0.0, parts, counts, span)
        return scratch, pins, end, height, caps

    drawn = [[draw(row) for row in rows] for rows in groups]
    for index, rows in enumerate(groups[:-1]):
        following = groups[index + 1][0]
        if len(rows) > 1 and len({group[0] for group in rows[1].groups + following.groups}) == 1:
            span = max(drawn[index][1][2], drawn[index + 1][0][2])
            for found in (drawn[index][1], drawn[index + 1][0]):
                layout.delete_cell(found[0].cell_index())
            drawn[index][1], drawn[index + 1][0] = draw(rows[1], span), draw(following, span)
    reaching = []
    for index, rows in enumerate(groups):
        below = [pin for pin in drawn[index][0][1] if pin.net not in sent[index]]
        if len(rows) > 1:
            above = drawn[index][1][1]
        elif index + 1 < len(groups) and groups[index + 1][0].down:
            above = [pin for pin in drawn[index + 1][0][1] if pin.net in sent[index + 1]]
        else:
            above = []
        reaching.append((below, above))
    right = max(found[2] for rows in drawn for found in rows)
    cap_right = max((found[4] for rows in drawn for found in rows if found[4] is not None), default=None)

    # Give a trunk to each port and to each net that several channels use, where its tracks need the least length
    used, ends = {}, {}
    for below, above in reaching:
        for net in sorted({pin.net for pin in below + above}):
            used[net] = used.get(net, 0) + 1
            xs = [pin.x for pin in below + above if pin.net == net]
            ends.setdefault(net, []).extend((min(xs), max(xs)))
    shared = [net for net in used if used[net] > 1 or net in ports]
    wanted = {net: sorted(ends[net])[len(ends[net]) // 2] for net in shared}

    # Keep the trunks that reach the capacitors' channel clear of their plates, and every trunk right of the lanes
    least = {net: max(lanes.values(), default=-1.0) + PITCH for net in shared}
    if cap_right is not None:
        for net in sorted({pin.net for pin in reaching[-1][0] + reaching[-1][1]} & set(wanted)):
            least[net] = wanted[net] = max(wanted[net], cap_right + 1.0)

    # Place each trunk as near its wanted x as the trunks that share its channels allow, quiet nets first
    spans = {}
    for index, (below, above) in enumerate(reaching):
        for net in sorted({pin.net for pin in below + above}):
            low, high = spans.get(net, (index, index))
            spans[net] = (-1 if net in ports else min(low, index), max(high, index))
    trunks = dict(lanes)

    def free(net, x):
        for other, at in trunks.items():
            if spans[other][0] <= spans[net][1] and spans[net][0] <= spans[other][1]:
                if abs(at - x) < (WIDE if net in quiet or other in quiet else PITCH) - 1e-6:
                    return False
        return True

    for net in sorted((net for net in shared if net not in lanes), key=lambda net: (net not in quiet, wanted[net])):
        step = 0
        while net not in trunks:
            for x in (snap(wanted[net] + step * 0.05), snap(wanted[net] - step * 0.05)):
                if x >= least[net] and free(net, x):
                    trunks[net] = x
                    break
            step += 1

    # Set each row in place, mirrored if it faces down, with its channel packed above it
    def settle(found, y, facing):
        scratch, pins, end, height, caps = found
        move = db.DTrans(db.DTrans.M0, db.DVector(0, y + height)) if facing else db.DTrans(db.DVector(0, y))
        cell.insert(db.DCellInstArray(scratch.cell_index(), move)).flatten()
        layout.delete_cell(scratch.cell_index())
        return [Pin(pin.net, pin.x, snap(y + height - pin.y if facing else y + pin.y), pin.width, pin.layer) for pin in pins]

    channels, y, settled = [], 0.0, None
    for index, rows in enumerate(groups):
        if settled is None:
            settled, top = settle(drawn[index][0], y, False), y + drawn[index][0][3]
        below, above = reaching[index]
        slots, count = pack(below, above, side(index), {net: [trunks[net]] for net in trunks}, quiet)
        bottom = top + 0.5
        pins = [pin for pin in settled if pin.net not in sent[index]]
        base = snap(bottom + count * PITCH - SPACE + 0.5)
        settled = None
        if len(rows) > 1:
            placed = settle(drawn[index][1], base, True)
            pins += placed
            # Let two rings of one kind and width share a side, and keep an n-well clear of a p-ring
            following = groups[index + 1][0] if index + 1 < len(groups) else None
            kinds = {group[0] for group in rows[1].groups + (following.groups if following else [])}
            y = base + drawn[index][1][3] + (-0.41 if len(kinds) == 1 else 1.5)
        elif index + 1 < len(groups) and groups[index + 1][0].down:
            placed = settle(drawn[index + 1][0], base, False)
            # A pin's y is the lower edge of its pad, so a stub from above must reach the pad's upper edge
            pins += [Pin(pin.net, pin.x, pin.y + PAD, pin.width, pin.layer) for pin in placed if pin.net in sent[index + 1]]
            settled, top = placed, base + drawn[index + 1][0][3]
        else:
            y = base
        tracks, _ = channel(cell, bottom, pins, {}, slots=slots)

        channels.append((pins, tracks))

    draw_tracks(cell, channels, trunks)
    for net, x in trunks.items():
        levels = [(low + high) / 2 for _, tracks in channels for other, (low, high) in tracks.items() if other == net]
        low = 0.0 if net in ports else min(levels) - 0.2
        rect(cell, "m4", x - 0.17, low, x + 0.17, max(levels) + 0.2)
    return cell, {net: trunks[net] for net in ports}, max(right, max(trunks.values()) + 1.0)


# Floor plan

# The slow logic sits at the bottom, and the driver with the set and keep stacks above it, so that QB and the
# stacks' inner nodes stay in one channel. The pair's row shares its channel with the array's first row, which
# holds every finger on D and G, so D and G need no trunk. Facing rows share a channel, and each is shifted so
# that no stub from below meets one from above at the same x.
COMPARATOR = [
    Row([("p", "VSS", ["XMNTIMERRESET", "XMNTIMEOUT", "XMNFREECLEAR", "XMNFREEB", "XMNFREEOK", "XMNSH", "XMNSHOFF",
                       "XMNSHINV", "XMNENB", "XMNBIAS", "XMNUP", "XMNBIASLOW", "XMNARMINV", "XMNREADY", "XMNHOLD",
                       "XMNSETB1", "XMNSETB2", "XMNSETB3", "XMNREVERSEOFF", "XMNREVERSEINV"])]),
    Row([("n", "VDDC", ["XMPTIMEREND", "XMPTIMERON", "XMPTIMEOUT", "XMPFREESET", "XMPFREEEN", "XMPFREEB", "XMPFREEOK",
                        "XMPSHEN", "XMPSH", "XMPSHINV", "XMPENB", "XMPBIASOFF", "XMPBIASLOW", "XMPARMINV", "XMPREADY",
                        "XMPREADYOFF", "XMPHOLD", "XMPSETB1", "XMPSETB2", "XMPSETB3", "XMPREVERSEINV"])],
        shift=0.55, facing=True),
    Row([("p", "VSS", ["XMNOFF", "XMNGATELOW", "XMNSHPULL", "XMNDRIVE", "XMNQ", "XMNKEEP", "XMNSETFREE", "XMNSET",
                       "XMNSETHOLD", "XMNSETREADY", "XMNENABLE", "XMNKEEPT", "XMNKEEPE", "XMNKEEPARM"])], shift=14.0),
    Row([("n", "VDDC", ["XMPGATELOW", "XMPDRIVEEN", "XMPDRIVE", "XMPQ", "XMPSHBREAK", "XMPENABLE", "XMPKEEPT",
                        "XMPKEEPE", "XMPKEEP", "XMPKEEPARM", "XMPSET", "XMPSETHOLD", "XMPSETREADY", "XMPSETFREE"])],
        shift=15.05, facing=True),
    # The starve devices are copies of the pair device and flank it, so G stays in this row and the array
    Row([("p", "VSS", ["XMNREADYSTARVE", "XMNGLOWSTARVE", "XMNFREESTARVEA", "XMNFREESTARVEB", "XMNSTARVE",
                       "XMNTRIM2", "dummy", "XMNREF", "XMNSENSE", "XMNSENSE", "XMNREF", "dummy", "XMNCLAMP",
                       "XMNTRIM0", "XMNTRIM1", "XMNGAIN", "XMNREVERSE"])], shift=4.0),
    # Unit fingers of PB in one array, in pairs that share a drain. REF and SENSE are common-centroid in the first
    # row, with SENSE's fingers together so that D stays short, and BIAS is split about the same centre in the second.
    Row([("n", "VDDC", ["dummy", "XMPREF", "XMPREF", "XMPSENSE", "XMPSENSE", "XMPSENSE", "XMPSENSE", "XMPREF",
                        "XMPREF", "dummy", "XMPPUSHREADY", "XMPPUSHQ", "XMPPUSH", "XMPGAIN"])], shift=3.6,
        facing=True),
    Row([("n", "VDDC", ["dummy", "XMPTIMERA", "XMPTIMERB", "XMPUPA", "XMPUPB", "XMPTRIM2", "XMPBIAS", "XMPTRIM0",
                        "XMPTRIM1", "XMPBIAS", "XMPREADYSRC", "XMPREVERSESRC", "dummy"])],
        shift=3.6),
    Row([("cap", None, ["XCTIMER", "XCFREE", "XCFREEOK"])]),
]

COMPARATOR_PORTS = ["VSS", "VDDC", "REF", "EN", "IB", "T0", "T1", "T2", "HOLD", "GATE", "SENSE"]
COMPARATOR_LANES = {"CT": 0.4, "FREE": 2.4}
COMPARATOR_QUIET = ("D", "E", "G", "GATE", "QB")

# GATE1's devices at the left and GATE2's at the right, next to their comparators
HOLDOFF = [
    Row([("p", "VSS", ["XMNN1", "XMON", "XMAN1", "XMAN2", "XMHN", "XMPASS", "XMNN2"])]),
    Row([("n", "VDDC", ["XMNP1", "XMOP", "XMAP1", "XMAP2", "XMHP", "XMSET", "XMOFF", "XMD", "XMQ", "XMNP2"])], shift=0.85,
        facing=True),
    # Ramp devices two rows away from the gates
    Row([("p", "VSS", ["XMCLR", "XMCMP"])]),
    Row([("n", "VDDC", ["XMK1", "XMK2", "XMT"])], shift=1.8, facing=True),
    Row([("cap", None, ["XCT"])]),
]
HOLDOFF_PORTS = ["VSS", "VDDC", "IB", "HOLD", "GATE1", "GATE2"]

# Top channel nets. The channel orders them by their stubs, with the power path nearest the power stage, and this
# order breaks ties.
TOP_TRACKS = ["VSS", "INP", "INN", "VSTORE", "IB1", "IB2", "IB3", "TRIM_T0", "TRIM_T1", "TRIM_T2", "HOLD", "COMP_EN",
              "VDDC", "GATE1", "GATE2"]


def label(cell, net, low, high, x):
    """Port label"""

    # Magic makes a port only of a text that lies on a pin shape
    rect(cell, "m3pin", x, low, x + 2.0, high)
    cell.shapes(layout.layer(*LAYERS["m3label"])).insert(db.DText(net, snap(x + 1.0), snap((low + high) / 2)))


def core():
    found = subcircuits("bound_core", "bound_comparator", "bound_holdoff")
    top = layout.create_cell("bound_core")
    comparator, comparator_ports, comparator_width = block(
        "bound_comparator", COMPARATOR, found["bound_comparator"]["parts"], COMPARATOR_PORTS, COMPARATOR_LANES,
        COMPARATOR_QUIET)
    holdoff, holdoff_ports, holdoff_width = block(
        "bound_holdoff", HOLDOFF, found["bound_holdoff"]["parts"], HOLDOFF_PORTS)
    parts = found["bound_core"]["parts"]

    # Place the switches beside the PMOS pair in the power stage's outer ring, level with its top, so that their
    # gate stubs to the top channel stay short
    power, pins, x, drawn = layout.create_cell("bound_power"), [], 1.41, []
    for kind, net, entries in (("p", "VSS", ["XMN1"]), ("n", "VSTORE", ["XMP1", "XMP2"]), ("p", "VSS", ["XMN2"])):
        scratch = layout.create_cell("scratch")
        found_pins, x, group_top = place_group(scratch, x, 0.0, kind, net, entries, parts, {entry: 1 for entry in entries}, True)
        drawn.append((scratch, found_pins, group_top))
        x += 2.0
    height = 1.41 + max(group_top for _, _, group_top in drawn)
    for scratch, found_pins, group_top in drawn:
        lift = height - group_top
        power.insert(db.DCellInstArray(scratch.cell_index(), db.DTrans(0.0, lift))).flatten()
        layout.delete_cell(scratch.cell_index())
        pins += [Pin(pin.net, pin.x, snap(pin.y + lift), pin.width, pin.layer) for pin in found_pins]
    pins.append(ring(power, 0.0, 0.0, x - 0.59, height + 1.1, "p", "VSS"))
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

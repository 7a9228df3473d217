import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits", "detector.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "detector.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# column pitch: contact to gate centre, wide enough that a gate's via1 pad and the
# neighbouring contact strip keep met1 and met2 spacing
THIN_PITCH = 0.40
THICK_PITCH = 0.65
GAP = 0.70
THICK_MARGIN = 2.0
TRACK_PITCH = 0.80
TRACK_WIDTH = 0.40
STRAP_WIDTH = 0.40

RAIL_WIDTH = 0.48
# the kit's least enclosure of diffusion or tap by its select implant (nsd.5a, psd.5a), on every side
IMPLANT_OVER_TAP = 0.125
TAP_TO_DEVICE = 0.55
CAP_GAP = 1.2


def parse_netlist(path):
    text = open(path).read().replace("\n+", " ")
    devices = {}
    order = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next(w for w in words if w.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        params = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
        device = {"name": words[0], "model": model.replace("sky130_fd_pr__", ""), "nets": nets,
                  "w": float(params["w"]), "l": float(params["l"]), "nf": int(params.get("nf", 1)),
                  "m": int(params.get("m", 1))}
        devices[device["name"]] = device
        order.append(device["name"])
    return devices, order


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("detector")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.label_index = {name: self.layout.layer(*number) for name, number in LABELS.items()}

    @staticmethod
    def snap(value):
        return int(round(value / 0.005)) * 5

    def box(self, layer, x0, y0, x1, y1):
        xa, xb = sorted((x0, x1))
        ya, yb = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(
            db.Box(self.snap(xa), self.snap(ya), self.snap(xb), self.snap(yb)))

    def square(self, layer, x, y, size):
        # centre on the grid first, so that a cut keeps its exact size
        x, y = self.snap(x) / 1000, self.snap(y) / 1000
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.label_index[layer]).insert(
            db.Text(text, db.Trans(db.Vector(self.snap(x), self.snap(y)))))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


class View:
    """One band of the block: its own y origin, and mirrored about it for the upper band."""

    def __init__(self, canvas, x, y, mirror):
        self.canvas, self.x, self.y, self.mirror = canvas, x, y, mirror

    def map(self, y):
        return self.y - y if self.mirror else self.y + y

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x + x0, self.map(y0), self.x + x1, self.map(y1))

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.x + x, self.map(y), size)

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, self.x + x, self.map(y))


def implanted(view, active, implant, x0, y0, x1, y1):
    """Draws diffusion or tap with its select implant IMPLANT_OVER_TAP past it on every side."""
    view.box(active, x0, y0, x1, y1)
    view.box(implant, x0 - IMPLANT_OVER_TAP, y0 - IMPLANT_OVER_TAP, x1 + IMPLANT_OVER_TAP, y1 + IMPLANT_OVER_TAP)


class Frame:
    """Maps a device's local coordinates, channel side at +y, onto the block."""

    def __init__(self, canvas, x, y, sense):
        self.canvas, self.x, self.y, self.sense = canvas, x, y, sense

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x + x0, self.y + self.sense * y0, self.x + x1, self.y + self.sense * y1)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, *self.point(x, y), size)

    def point(self, x, y):
        return self.x + x, self.y + self.sense * y


class Pin:
    def __init__(self, net, x, y, layer="met2"):
        self.net, self.x, self.y, self.layer = net, x, y, layer


def spread(start, stop, size, pitch):
    """Centres of as many cuts of one size as fit between start and stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def mos_width(device):
    pitch = THICK_PITCH if "g5v0" in device["model"] else THIN_PITCH
    pitch = max(pitch, device["l"] / 2 + 0.33)
    return 2 * device["nf"] * pitch + 0.29, pitch


def column_nets(device, flip):
    drain, _, source, _ = device["nets"]
    nets = [source if k % 2 == 0 else drain for k in range(device["nf"] + 1)]
    return nets[::-1] if flip else nets


def draw_mos(canvas, device, x, y, sense, rail_net, flip=False, drop=TAP_TO_DEVICE):
    """Draws one transistor: diffusion from local y=0 to the finger width, gates to +y, and
    the rail drop - y below."""
    frame = Frame(canvas, x, y, sense)
    gate = device["nets"][1]
    nf, length = device["nf"], device["l"]
    finger = device["w"] / nf
    width, pitch = mos_width(device)
    p_type = device["model"].startswith("pfet")
    x0 = 0.145
    contacts = [x0 + 2 * k * pitch for k in range(nf + 1)]
    gates = [x0 + (2 * k + 1) * pitch for k in range(nf)]
    nets = column_nets(device, flip)

    # diffusion and implant
    implanted(frame, "diff", "psdm" if p_type else "nsdm", 0, 0, width, finger)

    # gates and their contact bar
    pad_y = finger + 0.35
    for gx in gates:
        frame.box("poly", gx - length / 2, -0.13, gx + length / 2, pad_y)
    frame.box("poly", gates[0] - max(0.135, length / 2), pad_y - 0.165,
              gates[-1] + max(0.135, length / 2), pad_y + 0.165)
    frame.box("npc", gates[0] - 0.185, pad_y - 0.185, gates[-1] + 0.185, pad_y + 0.185)
    for gx in gates:
        frame.square("licon", gx, pad_y, 0.17)
        frame.square("mcon", gx, pad_y, 0.17)
    frame.box("li", gates[0] - 0.085, pad_y - 0.165, gates[-1] + 0.085, pad_y + 0.165)
    frame.box("met1", gates[0] - 0.145, pad_y - 0.16, gates[-1] + 0.145, pad_y + 0.16)
    pins = []
    gate_x = gates[(nf - 1) // 2] if flip else gates[nf // 2]
    frame.square("via1", gate_x, pad_y, 0.15)
    frame.box("met2", gate_x - 0.13, pad_y - 0.16, gate_x + 0.13, pad_y + 0.16)
    pins.append(Pin(gate, *frame.point(gate_x, pad_y)))

    # source and drain strips. Every drop adds its length to its net, and parallel drops of two
    # nets couple, so each net drops once: a signal's columns join on met2 at their top, and
    # where neither side is the rail, the outer net's columns join on met1 below the diffusion
    low, high = 0.12, finger - 0.12
    signals = set(nets) - {rail_net}
    columns = {net: [cx for cx, n in zip(contacts, nets) if n == net] for net in signals}
    underneath = nets[0] if len(signals) == 2 and nf >= 2 else None
    drop_at = {net: cxs[0] if net == underneath else cxs[(len(cxs) - 1) // 2] for net, cxs in columns.items()}
    for cx, net in zip(contacts, nets):
        licons = spread(low, high, 0.17, 0.34)
        for cy in licons:
            frame.square("licon", cx, cy, 0.17)
        li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
        frame.box("li", cx - 0.085, li_low, cx + 0.085, li_high)
        mcons = spread(li_low, li_high, 0.17, 0.36)
        for cy in mcons:
            frame.square("mcon", cx, cy, 0.17)
        # the strip ends 0.03 past its mcons, which leaves room under it for the outer net's bar
        # 0.28 from the vdd rail, a wide metal where the rails are joined
        m1_low = min(mcons[0] - 0.115, finger / 2 - 0.16)
        m1_high = max(mcons[-1] + 0.145, finger / 2 + 0.16)
        frame.box("met1", cx - 0.145, m1_low, cx + 0.145, m1_high)
        vy = m1_high - 0.16
        if net == rail_net:
            frame.box("met1", cx - 0.145, -drop - 0.3, cx + 0.145, m1_high)
            continue
        if net == underneath:
            frame.box("met1", cx - 0.145, -0.27, cx + 0.145, m1_high)
            if cx != drop_at[net]:
                continue
        frame.square("via1", cx, vy, 0.15)
        frame.box("met2", cx - 0.13, vy - 0.16, cx + 0.13, vy + 0.16)
        if cx == drop_at[net]:
            pins.append(Pin(net, *frame.point(cx, vy)))
    for net, cxs in columns.items():
        if len(cxs) > 1:
            if net == underneath:
                frame.box("met1", cxs[0] - 0.145, -0.27, cxs[-1] + 0.145, -0.13)
            else:
                frame.box("met2", cxs[0] - 0.13, vy - 0.16, cxs[-1] + 0.13, vy + 0.16)
    return pins, width


def draw_cap(canvas, device, x, y_top):
    """A MIM capacitor hanging below y_top; returns the top plate's pin and the bottom plate's."""
    top_net, bottom_net = device["nets"]
    w, l = device["w"], device["l"]
    x = round(x / 0.01) * 0.01
    x0, y1 = x + 0.2, y_top - 0.2
    canvas.box("capm", x0, y1 - l, x0 + w, y1)
    canvas.box("met3", x, y1 - l - 0.2, x0 + w + 0.2, y_top)
    # one column of cuts down the middle: met4 over the whole plate would add its overlap with
    # the bottom plate to both nets
    xs = [x0 + w / 2]
    ys = spread(y1 - l + 0.14, y1 - 0.14, 0.2, 0.4)
    for vx in xs:
        for vy in ys:
            canvas.square("via3", vx, vy, 0.2)
    canvas.box("met4", xs[0] - 0.165, ys[0] - 0.165, xs[-1] + 0.165, ys[-1] + 0.165)
    strap_x = x0 + w / 2
    return Pin(top_net, strap_x, ys[-1], "met4"), bottom_net


class Band:
    """A row of n devices under a channel of met3 tracks, a row of p devices over it, and its
    capacitors under the vss rail. Every slot has an x range of its own, but for a p and an n
    device drawn one over the other whose columns carry the same nets."""

    def __init__(self, devices, sequence, caps, mirrored=False):
        self.devices = devices
        self.sequence = sequence
        self.caps = caps
        self.mirrored = mirrored
        self.pins = []

    @staticmethod
    def tie_net(name):
        """tie_vss, tie_vdd, a shield's tie_vss#2, or ntap_top1 for a booster's well."""
        return name[4:] if name.startswith("tie_") else name[5:]

    def kind(self, name):
        if name.startswith("tie_") or name.startswith("ntap_"):
            return "tie"
        model = self.devices[name]["model"]
        return ("p" if model.startswith("pfet") else "n") + ("thick" if "g5v0" in model else "thin")

    def place(self, start=1.0):
        fingers = {"n": [0.42], "p": [0.42]}
        self.slots = []
        x = start
        previous = None
        last_well = None
        for entry in self.sequence:
            members = entry.split("+")
            names = [m.lstrip("~") for m in members]
            kinds = [self.kind(n) for n in names]
            thick = any(k.endswith("thick") for k in kinds) or names[0].startswith("ntap_")
            if kinds[0] != "tie" or names[0].startswith("ntap_"):
                if previous is not None and thick != previous:
                    x += THICK_MARGIN
                previous = thick
            # p devices on another body or oxide than the last ones need a well of their own, 2 um away
            wells = [("ntap", n[5:], True) if n.startswith("ntap_") else ("p", self.devices[n]["nets"][3], k == "pthick")
                     for n, k in zip(names, kinds) if n.startswith("ntap_") or k.startswith("p")]
            if wells:
                well = wells[0][1:]
                if last_well is not None and well != last_well[0]:
                    x = max(x, last_well[1] + 3.2)
            if kinds[0] == "tie":
                width = 0.6 if names[0].startswith("ntap_") else 0.3
            else:
                widths = [mos_width(self.devices[n]) for n in names]
                if len(set(widths)) > 1:
                    raise ValueError(f"{entry}: a pair must have the same columns")
                width = widths[0][0]
                for n in names:
                    d = self.devices[n]
                    fingers[d["model"][0]].append(d["w"] / d["nf"])
            if len(members) == 2:
                self.check_pair(members)
            for member, name, kind in zip(members, names, kinds):
                self.slots.append({"name": name, "x": x, "width": width, "flip": member.startswith("~"),
                                   "kind": kind, "thick": thick})
            if wells:
                last_well = (well, x + width)
            x += width + GAP
        self.device_width = x + 1.0
        self.n_finger = max(fingers["n"])
        self.p_finger = max(fingers["p"])
        self.n_base = RAIL_WIDTH + TAP_TO_DEVICE
        self.channel_low = self.n_base + self.n_finger + 0.85
        self.place_caps()

    def check_pair(self, members):
        (p_member, n_member) = sorted(members, key=lambda m: self.devices[m.lstrip("~")]["model"])[::-1]
        p = self.devices[p_member.lstrip("~")]
        n = self.devices[n_member.lstrip("~")]
        if p["nets"][1] != n["nets"][1]:
            raise ValueError(f"{p['name']} and {n['name']} share a gate column on two nets")
        for p_net, n_net in zip(column_nets(p, p_member.startswith("~")), column_nets(n, n_member.startswith("~"))):
            if p_net != n_net and p_net != "vdd" and n_net != "vss":
                raise ValueError(f"{p['name']} and {n['name']} share a column on {p_net} and {n_net}")

    def place_caps(self):
        """Capacitors near the middle of their top plates' devices, packed outwards from the
        hold array; in a mirrored band the right half is the left half's image."""
        offsets, array_width = hold_offsets(self.devices)
        self.cap_slots = []
        if self.mirrored:
            middle = self.middle()
            left = self.caps[:self.caps.index("hold_array")]
            image = CAP_PAIRS
            edge = middle - array_width / 2
            placed = []
            for name in reversed(left):
                width = self.devices[name]["w"] + 0.4
                x = min(self.want(name, width), edge - CAP_GAP - width)
                placed.append((name, x, width))
                edge = x
            self.cap_slots = placed[::-1] + [("hold_array", middle - array_width / 2, array_width)]
            for name, x, width in placed:
                if name in image:
                    self.cap_slots.append((image[name], 2 * middle - x - width, width))
            low = min(x for _, x, _ in self.cap_slots)
            if low < 1.0 - 1e-6:
                return self.place(self.slots[0]["x"] + 1.0 - low)
            x = max(x + w for _, x, w in self.cap_slots) + CAP_GAP
        else:
            x = 1.0
            for name in self.caps:
                width = self.devices[name]["w"] + 0.4
                x = max(x, self.want(name, width))
                self.cap_slots.append((name, x, width))
                x += width + CAP_GAP
        self.width = max(self.device_width, x + 1.0)
        self.strap_xs = []
        for name, x, width in self.cap_slots:
            if name == "hold_array":
                self.strap_xs += [x + offset + 0.2 + self.devices[unit]["w"] / 2
                                  for unit, offset in zip(HOLD_PATTERN, offsets)]
            else:
                self.strap_xs.append(x + 0.2 + self.devices[name]["w"] / 2)
                if self.devices[name]["nets"][1] != "vss":
                    self.strap_xs.append(x + 0.45)

    def want(self, name, width):
        net = self.devices[name]["nets"][0]
        xs = [s["x"] + s["width"] / 2 for s in self.slots
              if s["kind"] != "tie" and net in self.devices[s["name"]]["nets"][:3]]
        return (sum(xs) / len(xs) if xs else 1.0 + width / 2) - width / 2

    def middle(self):
        devices = [s for s in self.slots]
        return (devices[0]["x"] + devices[-1]["x"] + devices[-1]["width"]) / 2

    def nets(self):
        found = set()
        for slot in self.slots:
            if slot["kind"] == "tie":
                found.add(self.tie_net(slot["name"]))
            else:
                found.update(self.devices[slot["name"]]["nets"][:3])
        for name in self.caps + ([CAP_PAIRS[n] for n in self.caps if n in CAP_PAIRS] if self.mirrored else []):
            for unit in (HOLD_PATTERN if name == "hold_array" else [name]):
                found.update(self.devices[unit]["nets"])
        return found

    def route_plan(self):
        """One horizontal met3 track a net in the channel, packed from the bottom. In a mirrored
        band a net and its image take one track where they do not overlap, else two neighbours."""
        spans = {}
        for pin in self.pins:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        if not self.mirrored:
            for short, long in BALANCE:
                if short in spans and long in spans:
                    low, high = spans[short]
                    length = spans[long][1] - spans[long][0]
                    if high - low < length:
                        spans[short] = (high - length, high) if high - length > 1.0 else (low, low + length)
        pairs = NET_MIRROR if self.mirrored else CLOCK_PAIRS
        image = {a: b for a, b in pairs if a in spans and b in spans}
        done = set(image.values())
        units = sorted((n for n in spans if n not in done), key=lambda n: (spans[n][0], n))
        tracks = []
        self.track_of = {}
        high_side = {}
        for pin in self.pins:
            high_side.setdefault(pin.net, []).append(1.0 if pin.y > self.channel_low else 0.0)
        rows = self.estimate_tracks(spans)
        plan = QUIET_TRACKS if self.mirrored else []
        floor = len(plan)

        def order(net):
            if plan:
                return range(floor, floor + rows + 40)
            want = sum(high_side[net]) / len(high_side[net]) * (rows - 1)
            return sorted(range(rows + 40), key=lambda index: (abs(index - want), index))

        def fits(index, net):
            low, high = spans[net]
            return index >= len(tracks) or all(high + 0.85 < a or low - 0.85 > b for a, b in tracks[index])

        def take(index, net):
            while len(tracks) <= index:
                tracks.append([])
            tracks[index].append(spans[net])
            self.track_of[net] = index

        alone = []
        spaces = set()
        for index, nets in enumerate(plan):
            if nets == [SPACE]:
                spaces.add(index)
            for net in nets:
                # a net that would overlap its planned neighbour gets a track of its own
                if net not in spans:
                    continue
                if net in units:
                    units.remove(net)
                if fits(index, net):
                    take(index, net)
                else:
                    alone.append(net)
        for net in alone + units:
            other = None if net in alone else image.get(net)
            for index in order(net):
                if other is None and fits(index, net):
                    take(index, net)
                    break
                if other is not None:
                    apart = spans[net][1] + 0.85 < spans[other][0]
                    if apart and fits(index, net) and fits(index, other):
                        take(index, net)
                        take(index, other)
                        break
                    if not apart and fits(index, net) and fits(index + 2, other):
                        take(index, net)
                        take(index + 2, other)
                        break
        used = sorted(set(self.track_of.values()) | {index for index in spaces if index < max(self.track_of.values())})
        renumber = {old: new for new, old in enumerate(used)}
        self.track_of = {net: renumber[index] for net, index in self.track_of.items()}
        self.spans = spans
        self.track_count = len(used)

    @staticmethod
    def estimate_tracks(spans):
        """The most spans that overlap at one x, the least number of tracks."""
        edges = sorted([(low - 0.45, 1) for low, high in spans.values()] + [(high + 0.45, -1) for low, high in spans.values()])
        depth = best = 0
        for _, step in edges:
            depth += step
            best = max(best, depth)
        return best

    def track_y(self, net):
        return self.channel_low + 0.5 + self.track_of[net] * TRACK_PITCH

    def draw(self, view, feeds):
        """feeds: the x of each net's met4 that joins this band's track to the other band's."""
        self.view = c = view
        n_pins, p_slots = [], []
        for slot in self.slots:
            if slot["kind"] in ("nthin", "nthick"):
                d = self.devices[slot["name"]]
                lift = self.n_finger - d["w"] / d["nf"]
                pins, _ = draw_mos(c, d, slot["x"], self.n_base + lift, 1, "vss", slot["flip"], TAP_TO_DEVICE + lift)
                n_pins += pins
            elif slot["name"].startswith("tie_vss"):
                n_pins.append(self.rail_tie(self.tie_net(slot["name"]), slot["x"] + 0.15, RAIL_WIDTH / 2))
            else:
                p_slots.append(slot)

        cap_pins = []
        for name, x, _ in self.cap_slots:
            if name == "hold_array":
                cap_pins += self.draw_hold_array(x)
            else:
                cap_pins += self.draw_one_cap(self.devices[name], x)
        feed_pins = [Pin(net, x, self.channel_low, "feed") for net, x in feeds.items()]

        # the p row's height waits on the number of tracks: pack once with its pins at their
        # devices' centres, then draw it and pack again with the true columns
        nominal = []
        for slot in p_slots:
            if slot["kind"] == "tie":
                nominal.append(Pin(self.tie_net(slot["name"]), slot["x"] + 0.3, 0))
            else:
                for net in self.devices[slot["name"]]["nets"][:3]:
                    nominal.append(Pin(net, slot["x"] + slot["width"] / 2, 0))
        self.pins = n_pins + cap_pins + feed_pins + nominal
        self.route_plan()
        self.channel_high = self.channel_low + 0.5 + (self.track_count + 1) * TRACK_PITCH
        self.p_base = self.channel_high + self.p_finger + 0.85
        p_pins = []
        for slot in p_slots:
            if slot["kind"] == "tie":
                p_pins += self.draw_ntap_or_tie(slot)
            else:
                d = self.devices[slot["name"]]
                lift = self.p_finger - d["w"] / d["nf"]
                pins, _ = draw_mos(c, d, slot["x"], self.p_base - lift, -1, "vdd", slot["flip"], TAP_TO_DEVICE + lift)
                p_pins += pins
        self.pins = n_pins + cap_pins + feed_pins + p_pins
        self.route_plan()
        if self.channel_low + 0.5 + self.track_count * TRACK_PITCH > self.channel_high:
            raise RuntimeError("the p row's pins need more tracks than were left for them")
        self.draw_rails_and_wells()
        self.draw_tracks()
        self.top = self.p_base + TAP_TO_DEVICE + RAIL_WIDTH + 0.45

    def rail_tie(self, net, x, y):
        self.view.square("via1", x, y, 0.15)
        self.view.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        return Pin(net, x, y)

    def draw_ntap_or_tie(self, slot):
        c = self.view
        if slot["name"] == "tie_vdd":
            return [self.rail_tie("vdd", slot["x"] + 0.15, self.p_base + TAP_TO_DEVICE + RAIL_WIDTH / 2)]
        # an n-well tap of its own, on the net that biases a booster's well
        net = slot["name"][5:]
        x0, y0 = slot["x"], self.p_base - 0.6
        implanted(c, "tap", "nsdm", x0, y0, x0 + 0.6, self.p_base)
        cx, cy = x0 + 0.3, y0 + 0.3
        c.square("licon", cx, cy, 0.17)
        c.box("li", cx - 0.085, cy - 0.165, cx + 0.085, cy + 0.165)
        c.square("mcon", cx, cy, 0.17)
        c.box("met1", cx - 0.145, cy - 0.16, cx + 0.145, cy + 0.16)
        c.square("via1", cx, cy, 0.15)
        c.box("met2", cx - 0.13, cy - 0.16, cx + 0.13, cy + 0.16)
        return [Pin(net, cx, cy)]

    def vss_stack(self, x):
        c = self.view
        x = round(x / 0.01) * 0.01
        c.box("met3", x - 0.25, -0.4, x + 0.25, RAIL_WIDTH)
        c.square("via2", x, RAIL_WIDTH / 2, 0.2)
        c.box("met2", x - 0.14, RAIL_WIDTH / 2 - 0.185, x + 0.14, RAIL_WIDTH / 2 + 0.185)
        c.square("via1", x, RAIL_WIDTH / 2, 0.15)

    def draw_one_cap(self, device, x):
        pin, bottom = draw_cap(self.view, device, x, -0.4)
        if bottom == "vss":
            ties = [s["x"] + 0.15 for s in self.slots if s["name"].startswith("tie_vss")]
            places = [x + 0.35 + 0.1 * k for k in range(int((device["w"] - 0.3) / 0.1) + 1)]
            stack = next((sx for sx in places if min(abs(sx - t) for t in ties) > 0.5),
                         max(places, key=lambda sx: min(abs(sx - t) for t in ties)))
            self.vss_stack(stack)
            return [pin]
        # a plate off the ground: its met3 reaches up past the capm for a via3
        c = self.view
        sx = x + 0.45
        c.box("met3", x, -0.4, sx + 0.35, 0.3)
        c.square("via3", sx, 0.0, 0.2)
        c.box("met4", sx - 0.2, -0.2, sx + 0.2, 0.2)
        return [pin, Pin(bottom, sx, 0.0, "met4")]

    def draw_hold_array(self, x):
        """c1 and c2 about c3 and c4, in units where the schematic has them, on one vss plate."""
        c = self.view
        offsets, width = hold_offsets(self.devices)
        depth = max(self.devices[unit]["l"] for unit in HOLD_PATTERN)
        c.box("met3", x, -0.4 - depth - 0.4, x + width, -0.4)
        pins = []
        for name, offset in zip(HOLD_PATTERN, offsets):
            pin, _ = draw_cap(c, self.devices[name], x + offset, -0.4)
            pins.append(pin)
        for sx in (x + 0.35, x + width - 0.35):
            self.vss_stack(sx)
        return pins

    def draw_rails_and_wells(self):
        c = self.view
        width = self.width
        thick_groups = self.groups()

        # vss rail and its p-tap strip, broken round the thick-oxide groups
        c.box("met1", self.rail_x0, 0, self.rail_x1, RAIL_WIDTH)
        for low, high, inside in self.tap_runs(thick_groups):
            implanted(c, "tap", "psdm", low, 0.02, high, RAIL_WIDTH - 0.02)
            self.contacts(low, high, RAIL_WIDTH / 2)

        # vdd rail
        rail_low = self.p_base + TAP_TO_DEVICE
        c.box("met1", self.rail_x0, rail_low, self.rail_x1, rail_low + RAIL_WIDTH)

        # n-wells: one for the thin p devices, one for each thick group's p devices on one body net
        for low, high, body, thick in self.wells():
            c.box("nwell", low, self.channel_high + 0.3, high, rail_low + RAIL_WIDTH + 0.45)
            if body == "vdd":
                implanted(c, "tap", "nsdm", low + 0.4, rail_low + 0.02, high - 0.4, rail_low + RAIL_WIDTH - 0.02)
                self.contacts(low + 0.4, high - 0.4, rail_low + RAIL_WIDTH / 2)

        # thick-oxide marker over each group, rails included, and one tip implant over its n devices
        for low, high in thick_groups:
            p_inside = any(s["kind"] == "pthick" and low <= s["x"] <= high for s in self.slots)
            top = rail_low + RAIL_WIDTH + 1.0 if p_inside else self.n_base + self.n_finger + 0.8
            c.box("hvi", low - 1.0, -0.6, high + 1.0, top)
            n_slots = [s for s in self.slots if s["kind"] == "nthick" and low <= s["x"] <= high]
            if n_slots:
                c.box("hvntm", n_slots[0]["x"] - 0.185, self.n_base - 0.185,
                      n_slots[-1]["x"] + n_slots[-1]["width"] + 0.185, self.n_base + self.n_finger + 0.185)

    def contacts(self, low, high, y):
        c = self.view
        c.box("li", low + 0.04, y - 0.165, high - 0.04, y + 0.165)
        for x in spread(low + 0.06, high - 0.06, 0.17, 0.34):
            c.square("licon", x, y, 0.17)
        for x in spread(low + 0.06, high - 0.06, 0.17, 0.36):
            c.square("mcon", x, y, 0.17)

    def groups(self):
        groups = []
        for slot in self.slots:
            if slot["thick"]:
                low, high = slot["x"], slot["x"] + slot["width"]
                if groups and low - groups[-1][1] < THICK_MARGIN:
                    groups[-1] = (groups[-1][0], max(high, groups[-1][1]))
                else:
                    groups.append((low, high))
        return groups

    def tap_runs(self, groups):
        runs = []
        start = self.rail_x0 + 0.5
        for low, high in groups:
            runs.append((start, low - 1.6, False))
            runs.append((low - 0.4, high + 0.4, True))
            start = high + 1.6
        runs.append((start, self.rail_x1 - 0.5, False))
        return [r for r in runs if r[1] - r[0] > 0.6]

    def wells(self):
        """Thin p devices share the vdd well; a thick group gets a well for each body net."""
        wells = []
        p_slots = [s for s in self.slots if s["kind"] in ("pthin", "pthick") or s["name"].startswith("ntap_")]
        for slot in p_slots:
            if slot["name"].startswith("ntap_"):
                body, thick = slot["name"][5:], True
            else:
                body, thick = self.devices[slot["name"]]["nets"][3], slot["thick"]
            low, high = slot["x"] - 0.6, slot["x"] + slot["width"] + 0.6
            if wells and wells[-1][2] == body and wells[-1][3] == thick:
                wells[-1] = (wells[-1][0], high, body, thick)
            else:
                wells.append((low, high, body, thick))
        return wells

    def draw_tracks(self):
        c = self.view
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.2, 0.45)
            c.box("met3", middle - half, y - TRACK_WIDTH / 2, middle + half, y + TRACK_WIDTH / 2)
        vias = {}
        for pin in sorted(self.pins, key=lambda pin: pin.x):
            y = self.track_y(pin.net)
            if pin.layer == "feed":
                c.square("via3", pin.x, y, 0.2)
            elif pin.layer == "met4":
                c.box("met4", pin.x - STRAP_WIDTH / 2, min(pin.y, y) - 0.2, pin.x + STRAP_WIDTH / 2, max(pin.y, y) + 0.2)
                last = vias.get((pin.net, "met4"))
                if last is not None and pin.x - last < 0.6:
                    c.box("met4", last - STRAP_WIDTH / 2, y - 0.2, pin.x + STRAP_WIDTH / 2, y + 0.2)
                    continue
                c.square("via3", pin.x, y, 0.2)
                vias[(pin.net, "met4")] = pin.x
            else:
                c.box("met2", pin.x - 0.07, min(pin.y, y), pin.x + 0.07, max(pin.y, y))
                # two drops of one net closer than a via pitch share the first one's via2
                last = vias.get(pin.net)
                if last is not None and pin.x - last < 0.5:
                    c.box("met2", last - 0.14, y - 0.185, pin.x + 0.14, y + 0.185)
                    continue
                c.box("met2", pin.x - 0.14, y - 0.185, pin.x + 0.14, y + 0.185)
                c.square("via2", pin.x, y, 0.2)
                vias[pin.net] = pin.x


class Block:
    """The core band at the bottom, the clock band mirrored over it, joined by met4 feeds."""

    def __init__(self, devices, core, clock, core_caps, clock_caps):
        self.canvas = Canvas()
        self.core = Band(devices, core, core_caps, mirrored=True)
        self.clock = Band(devices, clock, clock_caps)

    def feeds(self):
        """A met4 feed for each net of both bands, near its devices and clear of the capacitor straps."""
        shared = sorted((self.core.nets() & self.clock.nets()) - {"vdd", "vss"})
        taken = [x + self.core_dx for x in self.core.strap_xs] + [x + self.clock_dx for x in self.clock.strap_xs]
        chosen = {}
        for net in shared:
            ranges = []
            for band, dx in ((self.core, self.core_dx), (self.clock, self.clock_dx)):
                xs = [s["x"] + s["width"] / 2 + dx for s in band.slots
                      if s["kind"] != "tie" and net in band.devices[s["name"]]["nets"][:3]]
                ranges.append((min(xs), max(xs)) if xs else None)
            ranges = [r for r in ranges if r]
            low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
            # inside both bands' spans the feed lengthens neither track
            want = (low + high) / 2 if low <= high else sum(sum(r) for r in ranges) / (2 * len(ranges))
            for step in range(1000):
                candidates = [c for c in (want + 0.1 * step, want - 0.1 * step)
                              if all(abs(c - t) > 1.0 for t in taken) and 1.0 < c < self.width - 1.0]
                if candidates:
                    break
            else:
                raise RuntimeError(f"no free x for the feed of {net}")
            chosen[net] = round(candidates[0] / 0.005) * 0.005
            taken.append(chosen[net])
        return chosen

    def draw(self):
        self.core.place()
        self.clock.place()

        # the clock band's delays sit over the samplers, so late1 and late2 stay short
        delays = [s for s in self.clock.slots if s["name"] in DELAY_PRESENT] or self.clock.slots
        delay_middle = (delays[0]["x"] + delays[-1]["x"] + delays[-1]["width"]) / 2
        shift = self.core.middle() - delay_middle
        self.core_dx, self.clock_dx = round(max(-shift, 0.0), 2), round(max(shift, 0.0), 2)
        self.width = max(self.core.width + self.core_dx, self.clock.width + self.clock_dx)
        for band, dx in ((self.core, self.core_dx), (self.clock, self.clock_dx)):
            band.rail_x0, band.rail_x1 = -dx, self.width - dx
        feeds = self.feeds()

        core_view = View(self.canvas, self.core_dx, self.cap_depth(self.core), False)
        self.core.draw(core_view, {net: x - self.core_dx for net, x in feeds.items()})
        core_top = core_view.map(self.core.top)

        # the clock band is drawn upside down, so its p row faces the core's across the gap;
        # a first drawing on a scratch canvas gives its height
        clock_feeds = {net: x - self.clock_dx for net, x in feeds.items()}
        self.clock.draw(View(Canvas(), 0.0, 0.0, True), clock_feeds)
        clock_view = View(self.canvas, self.clock_dx, core_top + THICK_MARGIN + 1.0 + self.clock.top, True)
        self.clock.draw(clock_view, clock_feeds)

        # supplies: one met1 plate joins the vdd rails across the gap, met2 at both ends joins the vss rails
        core_vdd = core_view.map(self.core.p_base + TAP_TO_DEVICE)
        clock_vdd = clock_view.map(self.clock.p_base + TAP_TO_DEVICE)
        self.canvas.box("met1", 0, core_vdd, self.width, clock_vdd)
        for x in (0.3, self.width - 0.3):
            low, high = core_view.map(RAIL_WIDTH / 2), clock_view.map(RAIL_WIDTH / 2)
            self.canvas.box("met2", x - 0.13, low - 0.16, x + 0.13, high + 0.16)
            for y in (low, high):
                self.canvas.square("via1", x, y, 0.15)

        # feeds between the two channels
        for net, x in feeds.items():
            low = core_view.map(self.core.track_y(net))
            high = clock_view.map(self.clock.track_y(net))
            self.canvas.box("met4", x - STRAP_WIDTH / 2, low - 0.2, x + STRAP_WIDTH / 2, high + 0.2)

        # port labels on the tracks, supplies on the core's rails
        labelled = set()
        for band, view in ((self.core, core_view), (self.clock, clock_view)):
            for port in PORTS:
                if port in band.spans and port not in labelled:
                    view.label("met3", port, band.spans[port][0], band.track_y(port))
                    labelled.add(port)
        core_view.label("met1", "vss", 0.3 - self.core_dx, RAIL_WIDTH / 2)
        core_view.label("met1", "vdd", 0.3 - self.core_dx, self.core.p_base + TAP_TO_DEVICE + RAIL_WIDTH / 2)
        self.height = clock_view.y + self.cap_depth(self.clock)
        self.feed_count = len(feeds)

    def cap_depth(self, band):
        """Depth of a band's capacitor row under its vss rail."""
        depth = 0.0
        for name, _, _ in band.cap_slots:
            depth = max(depth, max(band.devices[unit]["l"] for unit in HOLD_PATTERN) if name == "hold_array"
                        else band.devices[name]["l"])
        return depth + 2.0


# vx at the bottom of the core's channel and the timing nodes over it, each mirror pair on one track,
# in the order of their pins. The phases keep a vss track between them, because each one's edge
# falls while the other sampler holds. The held samples lie between vss tracks above them all,
# where they cost no drop of another net its length.
SPACE = "-"
QUIET_TRACKS = [["vx"], [SPACE], ["gate1", "gate2"], [SPACE], ["bot1", "bot2"], ["hld1", "hld2"], [SPACE],
                ["trk1"], [SPACE], ["vss#6"], [SPACE], ["trk2"], [SPACE], ["top1", "top2"], [SPACE], ["vss#1"],
                ["c1", "c2"], ["vss#4"], ["v3", "v4"], ["vss"], ["vdd"]]

PORTS = ["vx", "div", "ck", "ckb", "odd", "phi2", "phi2b", "phi1", "early_out", "v3", "v4"]

CLOCK = [
    # select inverters
    "tie_vss", "tie_vdd", "xmp20+xmn20", "xmp21+xmn21", "xmp1+xmn1", "xmp19+xmn19",
    # data and early copy
    "xmp2+xmn2", "xmp3+xmn3",
    # clock mux and retiming flop a, then the same for flop b
    "xmna1", "xmpa1", "xmna2", "xmpa2", "xmna3c", "xmpa3c", "xmna4c", "xmpa4c",
    "xmnfa1", "xmpfa1", "xmnda1", "xmpda1", "xmpfa2+xmnfa2", "xmnfa3", "xmpfa3", "xmnda3", "xmpda3",
    "xmpfa4+xmnfa4", "xmpfa5+xmnfa5",
    "xmnb1", "xmpb1", "xmnb2", "xmpb2", "xmnb3c", "xmpb3c", "xmnb4c", "xmpb4c",
    "xmnfb1", "xmpfb1", "xmndb1", "xmpdb1", "xmpfb2+xmnfb2", "xmnfb3", "xmpfb3", "xmndb3", "xmpdb3",
    "xmpfb4+xmnfb4", "xmpfb5+xmnfb5",
    # the samplers' phases with their starved delays, so that the weak delay nodes stay short
    "xmq16", "xmp16", "xmn16", "xmm16",
    "xmn5", "xmp4", "xmp5", "xmn4",
    "xmq14", "xmp14", "xmn14", "xmm14", "xmq15", "xmp15", "xmn15", "xmm15",
    "xmn6", "xmp7", "xmp6", "xmn7",
    "tie_vss",
]

# nets of flop a's side and flop b's, one x apart: each pair takes one track, so both see the same
# neighbours; qb is drawn as long as qa, because qa runs on to the second phase generator
CLOCK_PAIRS = [
    ("fixb", "oddb"), ("fixt", "oddt"), ("clka", "clkb"), ("clkan", "clkbn"), ("ma", "mb"), ("mna", "mnb"),
    ("sa", "sb"), ("sna", "snb"), ("divb", "div"),
]
BALANCE = [("qb", "qa")]

DELAY_CHAIN = ["xmn5", "xmp4", "xmp5", "xmn4", "xmq14", "xmp14", "xmn14", "xmm14", "xmq15", "xmp15", "xmn15",
               "xmm15", "xmn6", "xmp7", "xmp6", "xmn7"]

# sampler 1's side of the core, outside in, in units that stay together; sampler 2's side is its
# image, and order_side arranges the units for short timing nets
CORE_SIDE = [
    ["xmqe1", "xmpe1", "xmne1d", "xmme1", "xmpk1+xmnk1"],
    ["xmpb1a", "xmnb1a"],
    ["xmp10", "xmp11", "xmn10", "xmn11", "xmn10c"],
    ["xmp8", "xmn8"],
    ["xmpg1"], ["xmph1"], ["xmnq1"], ["xmng1"], ["xmnh1"], ["xmnc1"],
    ["ntap_top1", "xmpc1", "xmpd1"],
    ["xmnd1"], ["xmpx1"], ["xmne1"],
    ["xmns1"], ["xmnf1"], ["xmnx1"], ["xmnz1"],
    ["xmp17+xmn17", "xmnt1", "xmpt1", "xmny1", "xmpy1"],
]

DEVICE_MIRROR = [
    ("xmqe1", "xmqe2"), ("xmpe1", "xmpe2"), ("xmne1d", "xmne2d"), ("xmme1", "xmme2"), ("xmpk1", "xmpk2"),
    ("xmnk1", "xmnk2"), ("xmpb1a", "xmpb2a"), ("xmnb1a", "xmnb2a"), ("xmp10", "xmp12"), ("xmp11", "xmp13"),
    ("xmn10", "xmn12"), ("xmn11", "xmn13"), ("xmn10c", "xmn12c"), ("xmp8", "xmp9"), ("xmn8", "xmn9"),
    ("xmpg1", "xmpg2"), ("xmph1", "xmph2"), ("xmnq1", "xmnq2"), ("xmng1", "xmng2"), ("xmnh1", "xmnh2"),
    ("xmnc1", "xmnc2"), ("ntap_top1", "ntap_top2"), ("xmpc1", "xmpc2"), ("xmpd1", "xmpd2"), ("xmnd1", "xmnd2"),
    ("xmpx1", "xmpx2"), ("xmne1", "xmne2"), ("xmns1", "xmns2"), ("xmnf1", "xmnf2"), ("xmnx1", "xmnx2"),
    ("xmnz1", "xmnz2"), ("xmp17", "xmp18"), ("xmn17", "xmn18"), ("xmnt1", "xmnt2"), ("xmpt1", "xmpt2"),
    ("xmny1", "xmny2"), ("xmpy1", "xmpy2"),
]

CORE_TIES = ["tie_vss", "tie_vdd", "tie_vss#1", "tie_vss#4", "tie_vss#6"]

# nets whose span counts in full when the core's side is ordered; every other net counts a quarter
TIMING_NETS = ["bot1", "bot2", "top1", "top2", "gate1", "gate2", "trk1", "trk2", "hld1", "hld2", "vx", "c1", "c2"]


def core_sequence(side, devices):
    image = dict(DEVICE_MIRROR)

    def mirrored(entry):
        return "+".join(image[m] if m.startswith("ntap_") else "~" + image[m] for m in entry.split("+"))

    entries = [entry for unit in side for entry in unit]
    sequence = CORE_TIES + entries + [mirrored(entry) for entry in reversed(entries)] + CORE_TIES[::-1]
    # an entry whose image the netlist lacks is left out, and placed later as an unlisted device
    return [entry for entry in sequence
            if all(m.startswith(("tie_", "ntap_")) or m.lstrip("~") in devices for m in entry.split("+"))]


def side_cost(devices, side, caps):
    """Weighted sum of the nets' spans over device and capacitor centres, with the phases' feeds
    and the hold array on the axis, and a little for the band's width."""
    band = Band(devices, core_sequence(side, devices), caps, mirrored=True)
    band.place()
    points = {}
    for slot in band.slots:
        if slot["kind"] != "tie":
            for net in devices[slot["name"]]["nets"][:3]:
                points.setdefault(net, []).append(slot["x"] + slot["width"] / 2)
    middle = band.middle()
    for net in ("trk1", "trk2", "c1", "c2", "v3", "v4"):
        points.setdefault(net, []).append(middle)
    for name, x, _ in band.cap_slots:
        if name != "hold_array":
            top, bottom = devices[name]["nets"]
            points.setdefault(top, []).append(x + 0.2 + devices[name]["w"] / 2)
            if bottom != "vss":
                points.setdefault(bottom, []).append(x + 0.45)
    total = sum((1.0 if net in TIMING_NETS else 0.25) * (max(xs) - min(xs))
                for net, xs in points.items() if net not in ("vdd", "vss"))
    return total + 0.05 * band.width


def order_side(devices, side, caps):
    """Moves runs of one to three units to wherever they shorten the nets most, until no move helps."""
    best = side_cost(devices, side, caps)
    improved = True
    while improved:
        improved = False
        for size in (1, 2, 3):
            for start in range(len(side) - size + 1):
                for target in range(len(side) - size + 1):
                    if target == start:
                        continue
                    trial = side[:start] + side[start + size:]
                    trial[target:target] = side[start:start + size]
                    cost = side_cost(devices, trial, caps)
                    if cost < best - 1e-6:
                        best, side, improved = cost, trial, True
    return side


CLOCK_CAPS = [
    "xcs_fixb", "xcs_fixt", "xcs_oddb", "xcs_oddt", "xcdivb", "xcdiv",
    "xcma", "xcmna", "xcsa", "xcsna", "xcqa", "xcmb", "xcmnb", "xcsb", "xcsnb", "xcqb",
    "xcp16", "xcl_spare1", "xcn16", "xcn4", "xcp14", "xcl_late1", "xcn14", "xcp15", "xcl_late2", "xcn15", "xcn6",
]

CORE_CAPS = [
    "xcpe1", "xcl_hldn1", "xcne1", "xcl_hldd1", "xcn10", "xcphi1", "xctrk1", "xcphi2n", "xcb1",
    "hold_array",
    "xcb2", "xcphi2bn", "xctrk2", "xcspare2", "xcn12", "xcl_hldd2", "xcne2", "xcl_hldn2", "xcpe2",
]

CAP_MIRROR = [
    ("xcpe1", "xcpe2"), ("xcne1", "xcne2"), ("xcl_hldn1", "xcl_hldn2"), ("xcl_hldd1", "xcl_hldd2"),
    ("xcn10", "xcn12"), ("xcphi1", "xcspare2"), ("xctrk1", "xctrk2"), ("xcphi2n", "xcphi2bn"), ("xcb1", "xcb2"),
]

NET_MIRROR = [
    ("trk1", "trk2"), ("hld1", "hld2"), ("hldd1", "hldd2"), ("hldn1", "hldn2"), ("pe1", "pe2"), ("ne1", "ne2"),
    ("c1", "c2"), ("v3", "v4"), ("gate1", "gate2"), ("top1", "top2"), ("bot1", "bot2"), ("casc1", "casc2"),
    ("ctl1", "ctl2"), ("n4", "n6"), ("phi1", "spare2"), ("n10", "n12"), ("phi2", "phi2b"), ("phi2n", "phi2bn"),
    ("qb", "qa"), ("late1", "late2"),
]

# filled from the netlist by arrange
HOLD_PATTERN = []
CAP_PAIRS = {}
DELAY_PRESENT = []


def hold_pattern(devices):
    """c1 and c2 alternate from the outside in on both sides of c3 and c4, the right side the
    left side's image, so that both share one centroid; single c1 and c2 take a side each."""
    units = {name: units_of(devices, name) for name in ("xc1", "xc2", "xc3", "xc4")}
    c1, c2 = units["xc1"], units["xc2"]
    split1, split2 = (len(c1) + 1) // 2, len(c2) // 2

    def alternate(first, second):
        return [u for k in range(max(len(first), len(second))) for u in (first[k:k + 1] + second[k:k + 1])]

    left = alternate(c1[:split1], c2[:split2])
    right = alternate(c1[split1:], c2[split2:])
    return left + units["xc3"] + units["xc4"] + right[::-1]


def hold_offsets(devices):
    offsets, x = [], 0.0
    for unit in HOLD_PATTERN:
        offsets.append(x)
        x += devices[unit]["w"] + 0.4 + CAP_GAP
    return offsets, x - CAP_GAP


def expand(devices):
    """A multiplied transistor is drawn as more fingers, a multiplied capacitor as units name@2..."""
    out = {}
    for name, device in devices.items():
        m = device["m"]
        if device["model"].startswith("cap"):
            for k in range(m):
                out[name if k == 0 else f"{name}@{k + 1}"] = dict(device, m=1)
        else:
            out[name] = dict(device, w=device["w"] * m, nf=device["nf"] * m, m=1)
    return out


def units_of(devices, name):
    return [u for u in devices if u.split("@")[0] == name]


def arrange(devices):
    """The band sequences and capacitor rows of this file, cut to the devices that the netlist has,
    with every other device placed beside the placed one that shares most nets with it."""
    transistors = {n for n, d in devices.items() if not d["model"].startswith("cap")}

    def keep(sequence):
        kept = []
        for entry in sequence:
            members = [m for m in entry.split("+") if m.startswith(("tie_", "ntap_")) or m.lstrip("~") in transistors]
            if len(members) == 2:
                names = [m.lstrip("~") for m in members]
                same = len({mos_width(devices[n]) for n in names}) == 1
                try:
                    Band(devices, [], [], False).check_pair(members)
                except ValueError:
                    same = False
                kept += ["+".join(members)] if same else members
            else:
                kept += members
        return kept

    def cap_units(names):
        return [u for name in names for u in units_of(devices, name)]

    split = CORE_CAPS.index("hold_array")
    left, right = cap_units(CORE_CAPS[:split]), cap_units(CORE_CAPS[split + 1:])
    image = {a: b for a, b in CAP_MIRROR} | {b: a for a, b in CAP_MIRROR}
    mirror = {}
    for unit in left:
        base, _, suffix = unit.partition("@")
        twin = image.get(base, "") + ("@" + suffix if suffix else "")
        if twin in right:
            mirror[unit] = twin
    core_caps = left + ["hold_array"]
    clock_caps = cap_units(CLOCK_CAPS) + [u for u in right if u not in mirror.values()]
    hold = hold_pattern(devices)
    listed = set(core_caps) | set(clock_caps) | set(mirror.values()) | set(hold)
    clock_caps += [n for n in devices if n not in transistors and n not in listed]
    HOLD_PATTERN[:] = hold
    CAP_PAIRS.clear()
    CAP_PAIRS.update(mirror)
    DELAY_PRESENT[:] = [n for n in DELAY_CHAIN if n in devices]

    side = [keep(unit) for unit in CORE_SIDE]
    side = order_side(devices, [unit for unit in side if unit], core_caps)
    core, clock = core_sequence(side, transistors), keep(CLOCK)
    placed = {m.lstrip("~") for entry in core + clock for m in entry.split("+")}
    for name in sorted(transistors - placed):
        nets = set(devices[name]["nets"][:3]) - {"vdd", "vss"}
        best = None
        for sequence in (core, clock):
            for index, entry in enumerate(sequence):
                for member in entry.split("+"):
                    other = devices.get(member.lstrip("~"))
                    if other is None:
                        continue
                    # a thin device beside thick ones would split their marker and wells
                    alike = ("g5v0" in other["model"]) == ("g5v0" in devices[name]["model"])
                    shared = (len(nets & set(other["nets"][:3])), alike)
                    if shared[0] and (best is None or shared > best[0]):
                        best = (shared, sequence, index, member.startswith("~"))
        if best is None:
            clock.insert(len(clock) - 1, name)
            continue
        _, sequence, index, flip = best
        if flip:
            sequence.insert(index, "~" + name)
        else:
            sequence.insert(index + 1, name)

    return core, clock, core_caps, clock_caps


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    output = sys.argv[2] if len(sys.argv) > 2 else OUTPUT
    devices, _ = parse_netlist(path)
    devices = expand(devices)
    core, clock, core_caps, clock_caps = arrange(devices)

    block = Block(devices, core, clock, core_caps, clock_caps)
    block.draw()
    block.canvas.write(output)
    print(f"wrote {output}: {block.width:.1f} by {block.height:.1f} um, "
          f"{block.core.track_count} and {block.clock.track_count} tracks, {block.feed_count} feeds")


if __name__ == "__main__":
    main()

"""Comparator core drawn from the kit's PCells, sizes from circuits/comparator.sp (run by make layout)."""

import os
import re
import sys
from collections import defaultdict

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "circuits", "comparator.sp")
OUTPUT = os.path.join(ROOT, "build", "gds", "comparator.gds")
TOP = "comparator"

# layers of the kit's layer table
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
TEXT_OF = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# SG13G2 Layout Rules: Cnt.a, Cnt.d, Cnt.e, V1.a, V1.c1, Vn.a, Mn.a, Mn.b, M1.d, Mn.d
CONTACT = 0.16
VIA = 0.19
WIRE = 0.20
PITCH = 0.42       # Mn.a plus Mn.b, with room for the vias' enclosure
STUB_MIN = 0.72
TWIST = 0.45       # half the length of a twisted pair's crossing
TOP_GATE_MIN = 0.36  # shortest gate that takes its contact on the poly's end, clear of the strips' pads

GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def box(x0, y0, x1, y1):
    return db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def to_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the size '{text}'")
    value = float(match[1]) * (SCALE[match[2]] if match[2] else 1.0)
    return round(value * 1e6, 6)


class Device:
    def __init__(self, name, nodes, model, values):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.values = values
        self.w = to_um(values["w"])
        self.l = to_um(values["l"])

    @property
    def terminals(self):
        if self.model.endswith(("nmos", "pmos")):
            return dict(zip("dgsb", self.nodes))
        return dict(zip(("plus", "minus", "bulk"), self.nodes))


def read_netlist(path, subckt):
    """The devices of one .subckt, by name."""
    if not os.path.isfile(path):
        raise LayoutError(f"no netlist at {path}")
    lines, inside, devices = [], False, {}
    with open(path) as source:
        for raw in source:
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == subckt:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if int(values.get("ng", "1")) != 1 or "m" in values:
                raise LayoutError(f"{words[0]}: the layout draws one gate per device")
            devices[words[0].lower()] = Device(words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower(), values)
    if not devices:
        raise LayoutError(f"{path} has no devices in .subckt {subckt}")
    return devices


# drawing

class Drawing:
    """The top cell, with every routed shape kept by net for the checks at the end."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.nets = defaultdict(lambda: defaultdict(db.Region))
        self.variants = {}

    def shape(self, layer, shape, net=None):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(shape)
        if net is not None:
            self.nets[layer][net].insert(shape.to_itype(self.layout.dbu))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT_OF[layer])).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit's library SG13_dev gave no {name} PCell; is KLAYOUT_PATH set?")
            self.variants[key] = cell
        return self.variants[key]

    def boxes(self, cell, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return sorted((shape.bbox().to_dtype(self.layout.dbu) for shape in
                       db.Region(cell.begin_shapes_rec(index)).merged().each()), key=lambda b: (b.left, b.bottom))

    def via1(self, x, y, net):
        self.shape(VIA1, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2), net)

    def via2(self, x, y, net):
        self.shape(VIA2, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2), net)

    def via3(self, x, y, net):
        self.shape(VIA3, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2), net)


class Pin:
    """Where a net leaves a part: a Via1 at (x, y), and the side of the part its stub runs to."""

    def __init__(self, net, x, y, side):
        self.net = net
        self.x = x
        self.y = y
        self.side = side  # "front" or "back"


class Part:
    """Shapes in the part's own frame, placed in a row by a mirror, a flip and a shift."""

    def __init__(self, name):
        self.name = name
        self.local = []        # (layer, DBox, net)
        self.local_pins = []   # (net, x, y, side)
        self.cell = None
        self.flip = False
        self.face = 1
        self.shift = db.DVector()

    def footprint(self, drawing):
        total = self.cell.dbbox() if self.cell else db.DBox()
        for _, shape, _ in self.local:
            total += shape
        return total

    def transform(self):
        # face down mirrors y, flip mirrors x
        code = {(1, False): db.DTrans.R0, (1, True): db.DTrans.M90,
                (-1, False): db.DTrans.M0, (-1, True): db.DTrans.R180}[(self.face, self.flip)]
        return db.DTrans(code, self.shift)

    def place(self, drawing):
        trans = self.transform()
        if self.cell is not None:
            drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        for layer, shape, net in self.local:
            drawing.shape(layer, trans * shape, net)

    def pins(self):
        trans = self.transform()
        found = []
        for net, x, y, side in self.local_pins:
            point = trans * db.DPoint(x, y)
            found.append(Pin(net, point.x, point.y, side))
        return found

    def strip(self, terminal):
        """The placed box of a source or drain strip."""
        trans = self.transform()
        return trans * self.strips[terminal]


class Mos(Part):
    """One gate of the kit's nmos or pmos PCell, its gate contact beside the device on the left.

    The part faces its channel (up in its own frame): the gate contact and a Via1 at the near end of each
    strip lead there. A terminal listed in back gets a Via1 at the far end of its strip too. A gate of
    TOP_GATE_MIN or longer may instead take its contact on the end of the poly, at the front or the back.
    """

    END_VIA = 0.30      # from the active edge to the Via1 of a gate contact on the poly's end
    END_REACH = 0.46    # from the active edge to the far side of its pad

    def __init__(self, drawing, device, nets=None, width=None, drain="right", back=(), front=("d", "g", "s"),
                 name=None, gate="side", tied=False):
        super().__init__(name or device.name)
        kind = "pmos" if device.model.endswith("pmos") else "nmos"
        self.kind = kind
        self.w = width if width is not None else device.w
        self.l = device.l
        nets = nets or device.terminals
        self.nets = nets
        self.cell = drawing.pcell(kind, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": "1"})

        active = drawing.boxes(self.cell, ACTIV)[-1]
        for shape in drawing.boxes(self.cell, ACTIV):
            active += shape
        poly = drawing.boxes(self.cell, GATPOLY)[0]
        strips = [shape for shape in drawing.boxes(self.cell, METAL1)]
        if len(strips) != 2:
            raise LayoutError(f"{self.name}: expected two contact strips in the {kind} PCell, found {len(strips)}")
        left, right = strips
        contacts = drawing.boxes(self.cell, CONT)
        for strip in strips:
            if not any(strip.contains(contact.center()) for contact in contacts):
                # the PCell leaves out the contacts of a finger under 0.3 um off the 10 nm grid
                raise LayoutError(f"{self.name}: the {kind} PCell drew a strip without contacts at w = {self.w:g} um")
        top = active.top
        self.active = active
        terminals = {"left": "d" if drain == "left" else "s", "right": "s" if drain == "left" else "d"}
        self.strips = {terminals["left"]: left, terminals["right"]: right}

        self.back_gate = gate == "back" and self.l >= TOP_GATE_MIN
        if gate in ("top", "back") and self.l >= TOP_GATE_MIN:
            # gate contact on a neck at one end of the poly (Cnt.d, Cnt.e), its pad clear of the strips' pads
            # (M1.b); far less poly over field than a bar beside the device
            centre = snap(poly.center().x)
            end, edge, poly_end = (1, top, poly.top) if gate == "top" else (-1, active.bottom, poly.bottom)
            contact_y, via_y = edge + end * 0.22, edge + end * self.END_VIA
            self.local.append((GATPOLY, box(centre - 0.15, poly_end - end * 0.06, centre + 0.15, edge + end * 0.37),
                               None))
            pad = box(centre - 0.15, edge + end * 0.14, centre + 0.15, edge + end * self.END_REACH)
        else:
            # gate contact on a poly bar beside the left strip (Gat.d, Cnt.d, Cnt.e, M1.d)
            centre = snap(left.center().x - 0.45)
            contact_y = via_y = top + 0.27
            self.local.append((GATPOLY, box(poly.left, poly.top - 0.06, poly.right, top + 0.42), None))
            self.local.append((GATPOLY, box(centre - 0.15, top + 0.12, poly.right, top + 0.42), None))
            pad = box(centre - 0.15, top + 0.11, centre + 0.15, top + 0.43)
        self.reach = max(pad.top - top, 0.43)
        self.local.append((CONT, box(centre - CONTACT / 2, contact_y - CONTACT / 2, centre + CONTACT / 2,
                                     contact_y + CONTACT / 2), None))
        self.local.append((METAL1, pad, nets["g"]))
        if tied:
            # a dummy: gate joined to both strips, and no Via1, since the gate tracks may pass over it
            self.local.append((METAL1, box(left.left, min(pad.bottom, left.bottom + 0.16), right.right,
                                           max(pad.top, left.top - 0.16)), nets["g"]))
        else:
            self.local.append((VIA1, box(centre - VIA / 2, via_y - VIA / 2, centre + VIA / 2, via_y + VIA / 2),
                               nets["g"]))
        if "g" in front:
            self.local_pins.append((nets["g"], centre, via_y, "front"))
        self.gate_via = db.DPoint(centre, via_y)

        # a Via1 on each strip, at the end facing the channel, and at the far end for a back pin
        for terminal, strip in self.strips.items():
            net = nets[terminal]
            x = strip.center().x
            ends = []
            if terminal in front:
                ends.append(("front", strip.top - 0.145 if strip.height() >= 0.29 else strip.center().y))
            if terminal in back:
                ends.append(("back", strip.bottom + 0.145 if strip.height() >= 0.29 else strip.center().y))
            pads = []
            for side, y in ends:
                # M1.d: the pad runs on along the strip to 0.44 um, and a back pad on a short strip runs out
                # beyond it instead, clear of a gate contact at the front
                inward = -1 if side == "front" else 1
                if side == "back" and strip.height() < 0.44:
                    pads.append(box(x - 0.105, y + 0.145, x + 0.105, y - 0.295))
                else:
                    pads.append(box(x - 0.105, y - inward * 0.145, x + 0.105, y + inward * 0.295))
                self.local.append((VIA1, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2), net))
                self.local_pins.append((net, x, y, side))
            if len(pads) == 2 and pads[0].bottom - pads[1].top < 0.18:
                # M1.b: two pads on one strip closer than a space make one
                pads = [pads[0] + pads[1]]
            for pad in pads:
                self.local.append((METAL1, pad, net))
            self.local.append((METAL1, strip, net))

    def front_reach(self):
        """How far the part reaches past the active edge that faces its channel."""
        return self.reach

    def back_reach(self):
        return self.active.height() + (self.END_REACH if self.back_gate else 0.18)

    def gate_point(self):
        return self.transform() * self.gate_via


class Tap(Part):
    """A ptap1 or ntap1 PCell with a Via1 on its metal; 1 um square, since a smaller ntap1 fails NBL.a."""

    def __init__(self, drawing, kind, net, name, size="1u"):
        super().__init__(name)
        self.cell = drawing.pcell(kind, {"w": size, "l": size})
        metal = drawing.boxes(self.cell, METAL1)[0]
        self.active = drawing.boxes(self.cell, ACTIV)[0]
        centre = metal.center()
        self.local.append((VIA1, box(centre.x - VIA / 2, centre.y - VIA / 2, centre.x + VIA / 2, centre.y + VIA / 2), net))
        self.local.append((METAL1, metal, net))
        self.local_pins.append((net, centre.x, centre.y, "front"))

    def front_reach(self):
        return 0.0

    def back_reach(self):
        return self.active.height()


class Gap(Part):
    """Room in a row, for a riser or for spacing."""

    def __init__(self, width, name="gap"):
        super().__init__(name)
        self.width = width
        self.active = db.DBox(0, 0, width, 0)

    def footprint(self, drawing):
        return db.DBox(0, 0, self.width, 0)

    def front_reach(self):
        return 0.0

    def back_reach(self):
        return 0.0


# rows and channels

SPACE = 0.30  # between the footprints of neighbouring parts
RAIL_OFFSET = 0.35  # from the back edge of the tallest active to a rail behind the row


class Row:
    """Parts side by side, their active edges aligned on the line that faces the row's channel."""

    def __init__(self, name, face, parts, space=SPACE, rail=None):
        self.name = name
        self.face = face
        self.parts = list(parts)
        self.space = space
        self.rail = rail      # (net, [(part, terminal)]): strips joined by a Metal1 rail behind the row
        self.line = 0.0

    def arrange(self, drawing):
        """Centre the parts on x = 0."""
        widths = [part.footprint(drawing).width() for part in self.parts]
        total = sum(widths) + self.space * (len(widths) - 1)
        x = snap(-total / 2)
        for part in self.parts:
            part.face = self.face
            footprint = part.footprint(drawing)
            left = footprint.left if not part.flip else -footprint.right
            part.shift = db.DVector(snap(x - left), 0)
            x = snap(x + footprint.width() + self.space)

    def set_line(self, line):
        self.line = line
        for part in self.parts:
            edge = part.active.top if not isinstance(part, Gap) else 0
            # the active edge facing the channel sits on the line
            dy = line - edge if self.face == 1 else line + edge
            part.shift = db.DVector(part.shift.x, snap(dy))

    def front_reach(self):
        return max(part.front_reach() for part in self.parts)

    def back_reach(self):
        reach = max(part.back_reach() for part in self.parts)
        return reach + (RAIL_OFFSET + WIRE - 0.18 if self.rail else 0.0)

    def draw_rail(self, drawing):
        """Metal1 from each listed strip past the tallest device to a rail along the back of the row."""
        if not self.rail:
            return
        net, ends = self.rail
        tallest = max(part.active.height() for part in self.all_parts() if isinstance(part, Mos))
        near = self.line - self.face * (tallest + RAIL_OFFSET)
        far = near - self.face * WIRE
        xs = []
        for part, terminal in ends:
            if part.nets[terminal] != net:
                raise LayoutError(f"row {self.name}: the {net} rail meets {part.nets[terminal]} of {part.name}")
            strip = part.strip(terminal)
            back = strip.bottom if self.face == 1 else strip.top
            drawing.shape(METAL1, box(strip.left, back, strip.right, far), net)
            xs += [strip.left, strip.right]
        drawing.shape(METAL1, box(min(xs), near, max(xs), far), net)

    def all_parts(self):
        return self.parts


class Channel:
    """Metal3 tracks between two rows, one a net (nets given bottom to top); Metal2 stubs reach them."""

    def __init__(self, name, tracks, margin=0.40, pads_up=False):
        self.name = name
        self.tracks = tracks
        self.margin = margin
        self.pads_up = pads_up
        self.bottom = 0.0
        self.y = {}

    def height(self):
        return 2 * self.margin + PITCH * (len(self.tracks) - 1)

    def set_bottom(self, bottom):
        self.bottom = bottom
        self.twisted = {}
        heights = [snap(bottom + self.margin + PITCH * index) for index in range(len(self.tracks))]
        for index, entry in enumerate(self.tracks):
            y = heights[index]
            if "^" in entry:
                # a twisted pair on this track and the next: each net low on its own half, high on the other
                first, second = entry.split("^")
                self.twisted[first] = (y, heights[index + 1])
                self.twisted[second] = (heights[index + 1], y)
            elif entry:
                for net in entry.split("|"):
                    self.y[net] = y

    def track(self, net, x=None):
        if net in self.twisted:
            if x is None:
                raise LayoutError(f"channel {self.name}: the twisted net {net} has two heights")
            return self.twisted[net][0 if x < 0 else 1]
        if net not in self.y:
            raise LayoutError(f"channel {self.name} has no track for {net}")
        return self.y[net]


class Resistor(Part):
    """A straight rhigh PCell standing upright; its bottom head is "low", its top head "high"."""

    def __init__(self, drawing, width, length, low, high, name):
        super().__init__(name)
        self.cell = drawing.pcell("rhigh", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0"})
        heads = drawing.boxes(self.cell, METAL1)
        if len(heads) != 2:
            raise LayoutError(f"{name}: expected two heads in the rhigh PCell, found {len(heads)}")
        self.heads = {"low": heads[0] if heads[0].bottom < heads[1].bottom else heads[1]}
        self.heads["high"] = heads[1] if self.heads["low"] is heads[0] else heads[0]
        self.nets = {"low": low, "high": high}
        for end, head in self.heads.items():
            self.local.append((METAL1, head, self.nets[end]))

    def head(self, end):
        return self.transform() * self.heads[end]


class Upright(Part):
    """A long nmos PCell turned upright, its gate contact on a poly tab near the top and its source
    joined by Metal1 to a ptap1 underneath, which also keeps the far end of its N+ within LU.b."""

    def __init__(self, drawing, device):
        super().__init__(device.name)
        if device.terminals["s"] != "vss":
            raise LayoutError(f"{device.name}: the upright device ties its source to the substrate")
        self.nets = device.terminals
        self.cell = drawing.pcell("nmos", {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": "1"})
        self.turn = db.DTrans(db.DTrans.R90)
        strips = [self.turn * shape for shape in drawing.boxes(self.cell, METAL1)]
        poly = self.turn * drawing.boxes(self.cell, GATPOLY)[0]
        active = db.DBox()
        for shape in drawing.boxes(self.cell, ACTIV):
            active += self.turn * shape
        bottom, top = sorted(strips, key=lambda shape: shape.bottom)
        self.active = active

        # drain at the top
        drain = self.nets["d"]
        centre = top.center()
        self.local.append((METAL1, box(centre.x - 0.15, centre.y - 0.16, centre.x + 0.15, centre.y + 0.16), drain))
        self.local.append((VIA1, box(centre.x - VIA / 2, centre.y - VIA / 2, centre.x + VIA / 2, centre.y + VIA / 2), drain))
        self.local_pins.append((drain, centre.x, centre.y, "front"))

        # gate tab beside the poly, below the drain
        gate = self.nets["g"]
        x = snap(poly.right + 0.225)
        y = snap(top.bottom - 0.8)
        self.local.append((GATPOLY, box(poly.right - 0.05, y - 0.15, x + 0.15, y + 0.15), None))
        self.local.append((CONT, box(x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2), None))
        self.local.append((METAL1, box(x - 0.15, y - 0.16, x + 0.15, y + 0.16), gate))
        self.local.append((VIA1, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2), gate))
        self.local_pins.append((gate, x, y, "front"))

        # source on a substrate tap below and to the left, whose pin rises to the vss track
        self.tap = drawing.pcell("ptap1", {"w": "1u", "l": "1u"})
        tap_metal = drawing.boxes(self.tap, METAL1)[0]
        tap_active = drawing.boxes(self.tap, ACTIV)[0]
        self.tap_shift = db.DVector(snap(bottom.center().x - 0.75 - tap_active.center().x),
                                    snap(active.bottom - 0.60 - tap_active.top))
        placed_metal = tap_metal.moved(self.tap_shift)
        self.local.append((METAL1, box(placed_metal.center().x, placed_metal.center().y, bottom.right,
                                       placed_metal.center().y + 0.16), "vss"))
        self.local.append((METAL1, box(bottom.left, placed_metal.center().y, bottom.right, bottom.top), "vss"))
        self.local.append((METAL1, placed_metal, "vss"))
        tap_pin = placed_metal.center()
        self.local.append((VIA1, box(tap_pin.x - VIA / 2, tap_pin.y - VIA / 2, tap_pin.x + VIA / 2,
                                     tap_pin.y + VIA / 2), "vss"))
        self.local_pins.append(("vss", tap_pin.x, tap_pin.y, "front"))
        self.footprint_box = active + poly + (tap_active.moved(self.tap_shift))

    def footprint(self, drawing):
        total = self.footprint_box.dup()
        for _, shape, _ in self.local:
            total += shape
        return total

    def place(self, drawing):
        trans = self.transform()
        drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), trans * self.turn))
        drawing.top.insert(db.DCellInstArray(self.tap.cell_index(), trans * db.DTrans(self.tap_shift)))
        for layer, shape, net in self.local:
            drawing.shape(layer, trans * shape, net)


class Link:
    """A Metal1 bar between two facing strips of neighbouring parts in one row."""

    def __init__(self, first, first_terminal, second, second_terminal):
        self.ends = [(first, first_terminal), (second, second_terminal)]


def stack_up(stack, drawing):
    """Give each row its line and each channel its tracks, bottom to top."""
    for row in stack:
        if isinstance(row, Row):
            row.arrange(drawing)
    y, previous = 0.0, None
    for index, item in enumerate(stack):
        if isinstance(item, Channel):
            item.set_bottom(y)
            y += item.height()
        else:
            if isinstance(previous, Row):
                y += 0.40
            if item.face == 1:
                line = y + item.back_reach()
                y = line + item.front_reach()
            else:
                line = y + item.front_reach()
                y = line + item.back_reach()
            item.set_line(snap(line))
            y = snap(y)
        previous = item
    return y


def channels_of(stack, row):
    """The channel that a row faces, and the one at its back (None between two rows)."""
    index = stack.index(row)
    below = stack[index - 1] if index > 0 and isinstance(stack[index - 1], Channel) else None
    above = stack[index + 1] if index + 1 < len(stack) and isinstance(stack[index + 1], Channel) else None
    return (above, below) if row.face == 1 else (below, above)


class Router:
    """Stubs from pins to Metal3 tracks, one track a net in each channel.

    A stub from the row under a channel rises on Metal4, one from the row over it drops on Metal2, so the
    two rows' stubs never meet whatever their columns. Risers beyond the rows are Metal2, and lines
    through the pair's rows are Metal4.
    """

    def __init__(self, drawing):
        self.drawing = drawing
        self.ends = defaultdict(list)      # (channel, net): [(x, y of the pin's Via1, or None for a riser)]
        self.landings = defaultdict(list)  # (channel, net): [x of each Metal4 line through the track]

    def pin(self, channel, net, x, y):
        if channel is None:
            raise LayoutError(f"a pin of {net} at ({x:.3f}, {y:.3f}) leads to no channel")
        channel.track(net, x)
        self.ends[(channel, net)].append((snap(x), None if y is None else snap(y)))

    def line(self, layer, x, y0, y1, net, grow_down=False):
        """A vertical wire between two via centres, at least STUB_MIN long (Mn.d)."""
        low, high = min(y0, y1) - 0.145, max(y0, y1) + 0.145
        if high - low < STUB_MIN:
            if grow_down:
                low = high - STUB_MIN
            else:
                high = low + STUB_MIN
        self.drawing.shape(layer, box(x - WIRE / 2, low, x + WIRE / 2, high), net)

    def stack(self, x, y, net, pads_up=False):
        """Vias from a Via1 up to Metal4; the pads grow into the row, or toward the channel, clear of its first
        track, where the row's back holds the gate tracks."""
        self.line(METAL2, x, y, y, net, grow_down=not pads_up)
        self.drawing.via2(x, y, net)
        self.line(METAL3, x, y, y, net, grow_down=not pads_up)
        self.drawing.via3(x, y, net)

    def stub(self, x, pin_y, track_y, net, pads_up=False):
        if pin_y < track_y:
            # from below: via stack at the pin, Metal4 up to the track
            self.stack(x, pin_y, net, pads_up)
            self.line(METAL4, x, pin_y, track_y, net)
            self.drawing.via3(x, track_y, net)
        else:
            self.line(METAL2, x, pin_y, track_y, net, grow_down=False)
            self.drawing.via2(x, track_y, net)

    def strap(self, x, y0, y1, net):
        self.line(METAL2, x, y0, y1, net)

    def riser(self, net, x, channels):
        heights = [channel.track(net, x) for channel in channels]
        for channel in channels:
            self.pin(channel, net, x, None)
        self.line(METAL2, x, min(heights), max(heights), net)

    def lift(self, net, x, channels):
        """A Metal4 riser between the tracks of its net in the channels."""
        heights = [channel.track(net, x) for channel in channels]
        self.line(METAL4, x, min(heights), max(heights), net)
        for channel in channels:
            self.landings[(channel, net)].append(snap(x))

    def drop(self, net, x, y, channel):
        """A Metal4 line from a Via1 at (x, y) in the row over the channel down to the net's track."""
        self.stack(x, y, net, pads_up=True)
        self.line(METAL4, x, channel.track(net, x), y, net)
        self.landings[(channel, net)].append(snap(x))

    def twisted_track(self, channel, net, xs):
        left_y, right_y = channel.twisted[net]
        lefts, rights = [x for x in xs if x < 0], [x for x in xs if x > 0]
        if not lefts or not rights:
            raise LayoutError(f"the twisted net {net} in channel {channel.name} needs pins on both halves")
        if max(lefts) > -TWIST - 0.41 or min(rights) < TWIST + 0.41:
            raise LayoutError(f"a pin of the twisted net {net} lies in the crossing of channel {channel.name}")
        self.drawing.shape(METAL3, box(lefts[0] - 0.145, left_y - WIRE / 2, -TWIST + 0.145, left_y + WIRE / 2), net)
        self.drawing.shape(METAL3, box(TWIST - 0.145, right_y - WIRE / 2, rights[-1] + 0.145, right_y + WIRE / 2), net)
        channel.spans[net] = (lefts[0] - 0.145, -TWIST + 0.145)

    def crossing(self, channel, net, layer, via):
        """From the inner end of the left track to the inner end of the right one, through the middle height."""
        left_y, right_y = channel.twisted[net]
        middle = (left_y + right_y) / 2
        via(-TWIST, left_y, net)
        via(TWIST, right_y, net)
        for x, y in ((-TWIST, left_y), (TWIST, right_y)):
            low, high = sorted((y, middle))
            self.drawing.shape(layer, box(x - WIRE / 2, low - (0.145 if y == low else WIRE / 2), x + WIRE / 2,
                                          high + (0.145 if y == high else WIRE / 2)), net)
        self.drawing.shape(layer, box(-TWIST - WIRE / 2, middle - WIRE / 2, TWIST + WIRE / 2, middle + WIRE / 2), net)

    def rise(self, net, x, y, channels):
        """A Metal4 line from a Via1 at (x, y) under the channels up through their tracks."""
        heights = [channel.track(net, x) for channel in channels]
        if y >= min(heights):
            raise LayoutError(f"the {net} line at x = {x:.3f} starts above its tracks")
        self.stub(x, y, max(heights), net)
        for channel in channels:
            self.landings[(channel, net)].append(snap(x))

    def conflicts(self):
        """Stubs on one layer that would meet: two pins of different nets in one column from the same side."""
        found = []
        for (channel, net), ends in self.ends.items():
            for x, y in ends:
                for (other_channel, other_net), other_ends in self.ends.items():
                    if other_channel is not channel or other_net == net:
                        continue
                    for other_x, other_y in other_ends:
                        if abs(other_x - x) >= WIRE + 0.21 - 1e-6:
                            continue
                        side = None if y is None else y < channel.bottom
                        other_side = None if other_y is None else other_y < channel.bottom
                        # a riser is Metal2 across the channel, like every stub from above
                        if {side, other_side} <= {None, False}:
                            found.append(f"channel {channel.name}: {net} at x = {x:.3f} and {other_net} at "
                                         f"x = {other_x:.3f} meet on Metal2")
                        elif side is True and other_side is True:
                            found.append(f"channel {channel.name}: {net} at x = {x:.3f} and {other_net} at "
                                         f"x = {other_x:.3f} meet on Metal4")
        return sorted(set(found))

    def route(self):
        for key, xs in self.landings.items():
            channel, net = key
            for x in xs:
                self.drawing.via3(x, channel.track(net, x), net)
                self.ends[key].append((x, "landing"))
        for (channel, net), ends in self.ends.items():
            if len(ends) < 2:
                raise LayoutError(f"{net} has a single pin in channel {channel.name}")
            for x, pin_y in ends:
                if pin_y == "landing":
                    continue
                y = channel.track(net, x)
                if pin_y is None or pin_y > y:
                    self.drawing.via2(x, y, net)
                if pin_y is not None:
                    self.stub(x, pin_y, y, net, channel.pads_up)
            channel.spans = getattr(channel, "spans", {})
            if net in channel.twisted:
                self.twisted_track(channel, net, sorted({x for x, _ in ends}))
                continue
            xs = sorted({x for x, _ in ends})
            y = channel.track(net)
            left, right = xs[0] - 0.145, xs[-1] + 0.145
            if net in CENTRED:
                left, right = -max(-left, right), max(-left, right)
            if right - left < STUB_MIN:
                middle = (left + right) / 2
                left = snap(middle - STUB_MIN / 2)
                right = left + STUB_MIN
            self.drawing.shape(METAL3, box(left, y - WIRE / 2, right, y + WIRE / 2), net)
            channel.spans[net] = (left, right)
        # the crossing of each twisted pair, the first net jumping on Metal2 and the second on Metal4
        for channel in {channel for channel, _ in self.ends}:
            names = list(channel.twisted)
            for first, second in zip(names[::2], names[1::2]):
                self.crossing(channel, first, METAL2, self.drawing.via2)
                self.crossing(channel, second, METAL4, self.drawing.via3)


def link(drawing, item):
    (first, first_terminal), (second, second_terminal) = item.ends
    one, other = first.strip(first_terminal), second.strip(second_terminal)
    net = first.nets[first_terminal]
    if second.nets[second_terminal] != net:
        raise LayoutError(f"a link joins {net} of {first.name} to {second.nets[second_terminal]} of {second.name}")
    bottom, top = max(one.bottom, other.bottom), min(one.top, other.top)
    if top - bottom < 0.16:
        raise LayoutError(f"the strips of {first.name} and {second.name} overlap too little for a link")
    middle = (bottom + top) / 2
    left, right = sorted([one, other], key=lambda shape: shape.left)
    drawing.shape(METAL1, box(left.left, middle - 0.08, right.right, middle + 0.08), net)


def gate_link(drawing, gate, other):
    """Metal2 from a gate's Via1 to the Via1 at the front of a neighbour's drain, over the strip between."""
    point = gate.gate_point()
    strip = other.strip("d")
    x = strip.center().x
    y = strip.top - 0.145 if gate.face == 1 else strip.bottom + 0.145
    net = other.nets["d"]
    if gate.nets["g"] != net:
        raise LayoutError(f"a gate link joins {gate.nets['g']} of {gate.name} to {net} of {other.name}")
    drawing.shape(METAL2, box(point.x, point.y - WIRE / 2, x, point.y + WIRE / 2).enlarged(0.145, 0), net)
    drawing.shape(METAL2, box(x - WIRE / 2, y, x + WIRE / 2, point.y).enlarged(0, 0.1), net)


# checks of the drawing's own wiring, ahead of the kit's deck

SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, VIA1: 0.22, VIA2: 0.22, VIA3: 0.22}


def check_wiring(drawing):
    problems = []
    unit = drawing.layout.dbu
    for layer, space in SPACING.items():
        nets = drawing.nets[layer]
        names = sorted(nets)
        for index, name in enumerate(names):
            for other in names[index + 1:]:
                touching = nets[name].merged() & nets[other].merged()
                if not touching.is_empty():
                    where = touching.bbox().center().to_dtype(unit)
                    problems.append(f"{layer}: {name} touches {other} at ({where.x:.3f}, {where.y:.3f})")
                    continue
                close = nets[name].merged().separation_check(nets[other].merged(), int(round(space / unit)))
                for pair in list(close.each())[:2]:
                    where = pair.bbox().center().to_dtype(unit)
                    problems.append(f"{layer}: {name} is within {space} um of {other} at ({where.x:.3f}, {where.y:.3f})")
        everything = db.Region()
        for region in nets.values():
            everything += region
        for pair in list(everything.merged().space_check(int(round(space / unit))).each())[:20]:
            where = pair.bbox().center().to_dtype(unit)
            problems.append(f"{layer}: space under {space} um at ({where.x:.3f}, {where.y:.3f})")
    return sorted(set(problems))


# floorplan

RESISTOR_PITCH = 1.40     # Sal.b between the SalBlock of neighbouring rhigh bodies
RESISTOR_MARGIN = 0.32    # from the widest row beside the gate resistors to their PCell's edge (pSD.b, EXTB.c)
CENTRE_GAP = 0.86         # between the pair's inner drain strips, whose pins stay clear of a twisted crossing
HOP = 0.60                # where gaten steps between its tracks, either side of gatep's crossing on the axis
MIDDLE_GAP = 2.0          # between the cascodes, whose vdd gate stubs would pass the latch pair's crossing
                          # closer on its Metal4 side and unbalance latchp and latchn
TOP_GAP = 0.8             # either side of xtop, whose gate contact on one side couples to one reset drain
EDGE_MARGIN = 0.80        # from the widest row to the first riser on each side
BANK_GAP = 0.60           # from the bleed device to the channel over it

# The right half of each symmetric row mirrors the left; each name maps to its mirror image.
MIRROR = {"xsetn": "xclearn", "xsetp": "xclearp", "xholdp": "xholdn", "xlatchnp": "xlatchnn",
          "xlatchpp": "xlatchpn", "xcasp": "xcasn", "xresp": "xresn", "xstaten1": "xstatebn1",
          "xstaten2": "xstatebn2", "xstatep1": "xstatebp1", "xstatep2": "xstatebp2", "xoutpn": "xoutnn",
          "xoutpp": "xoutnp", "xinp": "xinn", "xgatep": "xgaten"}

# tracks of each channel, bottom to top; nets joined by | share a height, one on each side of the axis,
# and a^b is a twisted pair on that height and the next (left empty): a low on the left half and high on
# the right, b the other way. An empty track keeps a sensitive net off its neighbours, since two tracks at
# the least pitch couple by about 0.18 fF/um. The quad channel holds only the gate wiring's two heights.
TRACKS = {
    "bank": ["vss", "biasn", "vdd", "clke"],
    "pair_low": ["vss", "", "common", "", "drainp^drainn", ""],
    "quad": ["gate.low", "", "", "", "gate.high"],
    "pair_high": ["drainp|drainn", "", "vss"],
    "second": ["firstp|firstn", "", "vss", "latchp^latchn", "", "setb|clearb", "clk", "clkb", "clke", "vdd", "biasn"],
    "latch": ["vdd", "outp|outn", "state^stateb", "", "setb|clearb", "vss"],
}

# nets that serve both halves, whose tracks are drawn symmetric about the axis
CENTRED = {"clke", "clkb", "vdd", "vss"}

# risers beyond the ends of the rows they pass, net on the left and on the right, with the channels each
# joins; the first ones stand innermost
EDGE_RISERS = [
    ("setb", "clearb", ["second", "latch"]),
    ("vss", "vss", ["bank", "pair_low", "pair_high", "second", "latch"]),
    ("vdd", "vdd", ["bank", "second", "latch"]),
    (None, "clke", ["bank", "second"]),
    ("biasn", None, ["bank", "second"]),
]
RISER_PITCH = 0.70

# labels on the tracks: ports and the nets that benches probe
LABELS = {"second": ["vdd", "vss", "clk", "firstp", "firstn", "latchp", "latchn", "clke"],
          "latch": ["outp", "outn", "state", "stateb"]}


class Floorplan:
    def __init__(self, drawing, devices):
        self.drawing = drawing
        self.devices = devices
        self.links = []
        self.gate_links = []
        self.count = 0

    def serial(self):
        self.count += 1
        return self.count

    def mos(self, name, flip=False, **options):
        part = Mos(self.drawing, self.devices[name], **options)
        part.flip = flip
        return part

    def pair(self, name, flip=False, **options):
        """A device and its mirror image."""
        return self.mos(name, flip=flip, **options), self.mos(MIRROR[name], flip=not flip, **options)

    def half(self, name, flip=False, **options):
        """One of the two parallel halves of an input device."""
        device = self.devices[name]
        part = Mos(self.drawing, device, width=device.w / 2, name=f"{name}.{self.serial()}", **options)
        part.flip = flip
        return part

    def dummy(self, name, flip=False):
        device = self.devices[name]
        part = Mos(self.drawing, device, width=device.w / 2, nets={"d": "vss", "g": "vss", "s": "vss"},
                   name=f"dummy.{self.serial()}", gate="back", tied=True, front=("s",))
        part.flip = flip
        return part

    def tap(self, kind):
        return Tap(self.drawing, kind, "vss" if kind == "ptap1" else "vdd", f"{kind}.{self.serial()}")

    def halves(self, name, **options):
        """A device drawn as two halves in parallel, mirror images about the axis."""
        return self.half(name, **options), self.half(name, flip=True, **options)

    def taps(self, kind):
        return self.tap(kind), self.tap(kind)

    def link(self, first, first_terminal, second, second_terminal):
        self.links.append(Link(first, first_terminal, second, second_terminal))

    @staticmethod
    def symmetric(pairs, centre):
        """Left parts from the edge inward, the centre, then the mirror images outward."""
        return [left for left, _ in pairs] + list(centre) + [right for _, right in reversed(pairs)]

    def rows(self):
        # tail current source, its switch and the bias diode over the bleed device; the switch stands near
        # the axis, and common rises through its drain from the bleed device below
        tail = self.mos("xtail", drain="left", front=("g", "s"), gate="top")
        switch = self.mos("xswitch", drain="left", front=("g",), back=("d",))
        self.link(switch, "s", tail, "d")
        # the bias capacitor on the left and an equal gap on the right keep the switch under common's riser
        capacitor = self.mos("xbiascap", gate="top")
        source = Row("tail", -1, [self.tap("ptap1"), capacitor, self.mos("xbiasdiode", drain="left", gate="top"),
                                  switch, tail, self.tap("ptap1"),
                                  Gap(capacitor.footprint(self.drawing).width(), "capacitor")])

        # input pair as a cross-quad, N P over P N seen from below, dummies at both ends; each row faces its
        # own channel with the drains toward the axis, and the gate contacts sit on the poly's far end, so the
        # gate wiring has the quad channel between the rows to itself
        def quad_row(name, face, left, right):
            options = dict(drain="left", front=("d", "s"), gate="back")
            return Row(name, face, [self.dummy("xinp"), self.half(left, flip=True, **options),
                                    Gap(CENTRE_GAP, "centre"), self.half(right, **options),
                                    self.dummy("xinp", flip=True)])
        pair_low = quad_row("pair_low", -1, "xinn", "xinp")
        pair_high = quad_row("pair_high", 1, "xinp", "xinn")

        # second stage: pull-downs and cascodes facing up, pull-ups facing down with top on a rail behind
        # them, and the clock buffer at both ends, each of its devices drawn as two mirrored halves. The
        # hold device's gate joins the cascode's drain beside it, so the integrating node reaches the
        # channel once, and the reset device's drain faces the axis, away from its gate.
        latch_n = self.pair("xlatchnp", front=("g", "s"))
        hold = self.pair("xholdp", drain="left", front=("d",), back=("s",), gate="top")
        cascode = self.pair("xcasp", flip=True, front=("d", "g"), back=("s",))
        for first, second, third in zip(latch_n, hold, cascode):
            self.link(first, "d", second, "d")
            self.gate_links.append((second, third))
        second_low = Row("second_low", 1, self.symmetric(
            [self.taps("ptap1"), self.halves("xclkbn"), self.halves("xclken"), self.pair("xsetn"), latch_n, hold,
             cascode], [Gap(MIDDLE_GAP, "middle")]))
        # the bias load stands in the pull-ups' well at the left end, an equal gap at the right keeps the row
        # centred
        latch_p = self.pair("xlatchpp", front=("d", "g"))
        top = self.mos("xtop", front=("g", "s"))
        load = self.mos("xbiasload")
        second_high = Row("second_high", -1, [load] + self.symmetric(
            [self.taps("ntap1"), self.halves("xclkbp"), self.halves("xclkep"), self.pair("xsetp"),
             latch_p, self.pair("xresp")], [Gap(TOP_GAP, "left"), top, Gap(TOP_GAP, "right")])
            + [Gap(load.footprint(self.drawing).width(), "load")],
            rail=("top", [(latch_p[0], "s"), (top, "d"), (latch_p[1], "s")]))

        # set-reset latch and output drivers; the set devices stand outermost, over the set inverters
        state_p = (self.pair("xstatep1"), self.pair("xstatep2", flip=True, front=("g", "s")))
        for first, second in zip(*state_p):
            self.link(first, "d", second, "d")
        latch_high = Row("latch_high", 1, self.symmetric(
            [self.taps("ntap1"), state_p[0], state_p[1], self.pair("xoutpp")], [Gap(1.0, "middle")]))
        state_n = (self.pair("xstaten1", drain="left", front=("d", "g")),
                   self.pair("xstaten2", flip=True, drain="right", front=("g", "s")))
        for first, second in zip(*state_n):
            self.link(first, "s", second, "d")
        latch_low = Row("latch_low", -1, self.symmetric(
            [self.taps("ptap1"), state_n[0], state_n[1], self.pair("xoutpn")], [Gap(1.0, "middle")]))

        # the gate tracks lie level with the gate contacts at the backs of the pair's rows, so the upper row's
        # pins keep their pads on the far side
        channels = {name: Channel(name, tracks) for name, tracks in TRACKS.items()}
        channels["quad"].margin = -(Mos.END_REACH - Mos.END_VIA)
        channels["pair_high"].pads_up = True
        stack = [channels["bank"], source, channels["pair_low"], pair_low, channels["quad"], pair_high,
                 channels["pair_high"], second_low, channels["second"], second_high, latch_high, channels["latch"],
                 latch_low]
        return stack, channels


def gate_resistors(drawing, devices, router, channels, rows):
    """Gate resistors, mirror images about the axis, hanging right beside the tail and pair rows with the
    gate end on the upper gate track and a dummy outside each. Returns the gate ends."""
    y = channels["quad"].y["gate.high"]
    reach = 0.0
    for row in rows:
        if row.name in ("tail", "pair_low", "pair_high"):
            for part in row.all_parts():
                placed = part.transform() * part.footprint(drawing)
                reach = max(reach, -placed.left, placed.right)
    gate = devices["xgatep"]
    outline = Resistor(drawing, gate.w, gate.l, "low", "high", "outline").cell.dbbox()
    centre = snap(reach + outline.width() / 2 + RESISTOR_MARGIN)

    ends = {}
    for side, name in ((-1, "xgatep"), (1, "xgaten")):
        device = devices[name]
        for offset, low, high in ((0, device.nodes[0], device.nodes[1]), (1, "vss", "vss")):
            part = Resistor(drawing, gate.w, gate.l, low, high, f"{name}.{offset}")
            head = part.heads["high"]
            part.flip = side < 0
            x = side * snap(centre + offset * RESISTOR_PITCH)
            part.shift = db.DVector(snap(x - (head.center().x if side > 0 else -head.center().x)),
                                    snap(y - head.center().y))
            part.place(drawing)
            low_end, high_end = part.head("low").center(), part.head("high").center()
            drawing.via1(high_end.x, high_end.y, high)
            if high == "vss":
                # dummy: both heads on vss through a strap along the body, which meets the vss track it passes
                drawing.via1(low_end.x, low_end.y, "vss")
                router.strap(low_end.x, low_end.y, high_end.y, "vss")
                router.pin(channels["pair_low"], "vss", high_end.x, None)
            else:
                ends[high] = high_end
                drawing.label(METAL1, low, low_end.x, low_end.y)
    return ends


def quad_gates(drawing, channel, rows, ends):
    """Gate wiring between the pair's rows, on Metal2 level with the gate contacts: a gate in the row below
    takes the lower track and one above the upper, so each net changes track at the axis. gatep steps
    down on Metal2 on the axis, gaten steps up around it on Metal3. Of the ways tried, this one left the
    smallest systematic offset."""
    low, high = channel.y["gate.low"], channel.y["gate.high"]
    middle = snap((low + high) / 2)
    gates = defaultdict(list)
    for row in rows:
        if row.name in ("pair_low", "pair_high"):
            for part in row.all_parts():
                if isinstance(part, Mos) and part.nets["g"] in ends:
                    point = part.gate_point()
                    if min(abs(point.y - low), abs(point.y - high)) > 1e-6:
                        raise LayoutError(f"the gate contact of {part.name} is off the gate tracks")
                    gates[part.nets["g"]].append(point.x)
    for net, end in ends.items():
        if abs(end.y - high) > 1e-6:
            raise LayoutError(f"the {net} resistor's gate end is off the upper gate track")

    half = WIRE / 2
    drawing.shape(METAL2, box(ends["gatep"].x - 0.145, high - half, half, high + half), "gatep")
    drawing.shape(METAL2, box(-half, low - half, half, high + half), "gatep")
    drawing.shape(METAL2, box(-half, low - half, max(gates["gatep"]) + 0.145, low + half), "gatep")
    drawing.shape(METAL2, box(min(gates["gaten"]) - 0.145, low - half, -HOP + 0.145, low + half), "gaten")
    drawing.shape(METAL2, box(HOP - 0.145, high - half, ends["gaten"].x + 0.145, high + half), "gaten")
    drawing.via2(-HOP, low, "gaten")
    drawing.via2(HOP, high, "gaten")
    drawing.shape(METAL3, box(-HOP - half, low - 0.145, -HOP + half, middle + half), "gaten")
    drawing.shape(METAL3, box(-HOP - half, middle - half, HOP + half, middle + half), "gaten")
    drawing.shape(METAL3, box(HOP - half, middle - half, HOP + half, high + 0.145), "gaten")


def bleed_device(drawing, devices, router, channels, switch_x):
    """The bleed device upright under the switch, hanging under the bank channel."""
    bank = channels["bank"]
    top = bank.bottom - BANK_GAP

    # the bleed device's drain stands right under the switch's drain, and common rises from it on Metal4 past
    # the bank channel and the switch to the channel over the tail row
    bleed = Upright(drawing, devices["xbleed"])
    drain = next(pin for pin in bleed.pins() if pin.net == bleed.nets["d"])
    bleed.shift = db.DVector(snap(switch_x - drain.x), snap(top - bleed.footprint(drawing).top))
    bleed.place(drawing)
    for pin in bleed.pins():
        if pin.net == bleed.nets["d"]:
            router.rise(pin.net, pin.x, pin.y, [channels["pair_low"]])
        else:
            router.pin(bank, pin.net, pin.x, pin.y)


def build():
    drawing = Drawing()
    devices = read_netlist(NETLIST, TOP)
    plan = Floorplan(drawing, devices)
    stack, channels = plan.rows()
    rows = [item for item in stack if isinstance(item, Row)]
    stack_up(stack, drawing)
    router = Router(drawing)

    # parts, their pins and links
    sources = []
    for row in rows:
        front, back = channels_of(stack, row)
        for part in row.all_parts():
            part.place(drawing)
            for pin in part.pins():
                if row.name == "pair_high" and pin.net == "common":
                    # the upper pair's sources reach common straight down over the lower pair's
                    sources.append(pin)
                    continue
                router.pin(front if pin.side == "front" else back, pin.net, pin.x, pin.y)
    for item in plan.links:
        link(drawing, item)
    for gate, strip in plan.gate_links:
        gate_link(drawing, gate, strip)
    for row in rows:
        row.draw_rail(drawing)

    # the drains rise from the lower pair row's channel to the upper one over the upper drain strips, on
    # Metal4 over the gate tracks, and common from there over the source strips of both rows
    for part in next(row for row in rows if row.name == "pair_high").all_parts():
        if isinstance(part, Mos) and part.nets["d"] in ("drainp", "drainn"):
            router.lift(part.nets["d"], part.strip("d").center().x, [channels["pair_low"], channels["pair_high"]])
    for pin in sources:
        router.drop(pin.net, pin.x, pin.y, channels["pair_low"])
    ends = gate_resistors(drawing, devices, router, channels, rows)
    quad_gates(drawing, channels["quad"], rows, ends)
    switch = next(part for row in rows for part in row.all_parts() if part.name == "xswitch")
    bleed_device(drawing, devices, router, channels, switch.strip("d").center().x)

    # risers beyond the rows they pass, outward of any earlier riser whose height they share
    taken = {-1: [], 1: []}
    for left, right, names in EDGE_RISERS:
        joined = [channels[name] for name in names]
        low, high = min(stack.index(item) for item in joined), max(stack.index(item) for item in joined)
        passed = [item for item in stack[low:high + 1] if isinstance(item, Row)]
        for side, net in ((-1, left), (1, right)):
            if net is None:
                continue
            reach = 0.0
            for row in passed:
                for part in row.all_parts():
                    placed = part.transform() * part.footprint(drawing)
                    reach = max(reach, placed.right if side > 0 else -placed.left)
            x = snap(reach + EDGE_MARGIN)
            for other, other_low, other_high in sorted(taken[side]):
                if other_low <= high and low <= other_high and x < other + RISER_PITCH:
                    x = snap(other + RISER_PITCH)
            taken[side].append((x, low, high))
            router.riser(net, side * x, joined)

    problems = router.conflicts()
    if problems:
        raise LayoutError("; ".join(problems))
    router.route()

    # one NWell over both rows of pull-ups
    well = db.DBox()
    for row in rows:
        if row.name in ("second_high", "latch_high"):
            for part in row.all_parts():
                well += part.transform() * part.footprint(drawing)
    drawing.shape(NWELL, well.enlarged(db.DVector(0.40, 0.40)))

    # labels
    for channel_name, nets in LABELS.items():
        channel = channels[channel_name]
        for net in nets:
            left, right = channel.spans[net]
            drawing.label(METAL3, net, (left + right) / 2, channel.track(net, (left + right) / 2))

    return drawing, rows, channels


def main():
    # a failed run leaves no drawing behind for later checks to read
    if os.path.exists(OUTPUT):
        os.remove(OUTPUT)
    try:
        drawing, rows, channels = build()
    except LayoutError as error:
        print(f"comparator layout: {error}", file=sys.stderr)
        return 1
    problems = check_wiring(drawing)
    for problem in problems:
        print(f"comparator layout: {problem}", file=sys.stderr)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    area = drawing.top.dbbox()
    print(f"comparator layout: {area.width():.2f} x {area.height():.2f} um written to {os.path.relpath(OUTPUT, ROOT)}")
    return 1 if problems else 0


if __name__ == "__main__":
    status = main()
    if status:
        sys.exit(status)

# Charge-pump core layout

import pya

OUTPUT = globals().get("out", "build/gds/cp_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# slot order of the mirrored rows (D dummy, R replica, 1 to 4 main units)
FAR_ROW = ["D", 1, 2, "R", 3, 4, "D"]
NEAR_ROW = ["D", 4, 3, "R", 2, 1, "D"]

WIRE = 0.3
PAD = 0.3
STACK_PAD = 0.4

# floorplan across
UP_PITCH, DOWN_PITCH = 8.0, 14.0
DOWN_X = 0.0
UP_X = DOWN_X + 3.5 * (DOWN_PITCH - UP_PITCH)
ARRAY_RIGHT = DOWN_X + 7 * DOWN_PITCH
RAIL_X = ARRAY_RIGHT + 1.5
COMMON_X = RAIL_X + 1.0
REPLICA_X = COMMON_X + 1.0
TIE_X = {+1: REPLICA_X + 1.0, -1: REPLICA_X + 2.0}
SWITCH_X = REPLICA_X + 3.0
RIGHT_EDGE = SWITCH_X + 8.0
UP_COLUMN = {"vdd": UP_X - 1.0, "vbp": UP_X - 2.0, "vcp": UP_X - 3.0}
DOWN_COLUMN = {"vss": DOWN_X - 1.0, "vbn0": DOWN_X - 2.0, "vbnf": DOWN_X - 3.0, "vbn": DOWN_X - 4.0, "vcn": DOWN_X - 5.0}
UP_LEFT = UP_X - 3.5
DOWN_LEFT = DOWN_X - 5.5

# Stop early without the kit's PCells, because every later step needs them.
if pya.Library.library_by_name("SG13_dev") is None:
    raise RuntimeError("the PCell library SG13_dev is not loaded: set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("cp_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
cells = {}


def box(name, x0, y0, x1, y1):
    top.shapes(index[name]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(name, text, x, y):
    top.shapes(layout.layer(*LABELS[name])).insert(pya.DText(text, x, y))


def horizontal_wire(name, x0, x1, y, width=WIRE):
    box(name, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)


def vertical_wire(name, x, y0, y1, width=WIRE):
    box(name, x - width / 2, min(y0, y1) - PAD / 2, x + width / 2, max(y0, y1) + PAD / 2)


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def stack(x, y):
    via1(x, y)
    via2(x, y)
    box("Metal2", x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2)


def pcell(kind, w, l, ng):
    key = (kind, w, l, ng)
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    return cells[key]


def merged_boxes(cell, name, shift):
    region = pya.Region(cell.begin_shapes_rec(index[name]))
    boxes = [shift * polygon.bbox().to_dtype(layout.dbu) for polygon in region.each_merged()]
    return sorted(boxes, key=lambda shape: shape.left)


def width_of(kind, w, l, ng):
    return pcell(kind, w, l, ng).dbbox_per_layer(index["Activ"]).width()


class Device:
    def __init__(self, kind, size, x, y):
        cell = pcell(kind, *size)
        shift = pya.DTrans(x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), shift))
        self.strips = merged_boxes(cell, "Metal1", shift)
        self.fingers = merged_boxes(cell, "GatPoly", shift)
        self.activ = merged_boxes(cell, "Activ", shift)[0]
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]

    def gate(self, up, dummy=False):
        sign = 1 if up else -1
        edge = self.activ.top if up else self.activ.bottom
        inner, outer = edge + sign * 0.30, edge + sign * 0.60
        centre = edge + sign * 0.45

        # strap the fingers in poly, one contact each
        for finger in self.fingers:
            box("GatPoly", finger.left, edge + sign * 0.10, finger.right, inner)
            x = finger.center().x
            box("Cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
        first, last = self.fingers[0].center().x, self.fingers[-1].center().x
        left = min(self.fingers[0].left, first - 0.15)
        right = max(self.fingers[-1].right, last + 0.15)
        box("GatPoly", left, inner, right, outer)

        # tie every strip of a dummy to its gate
        if dummy:
            left, right = self.strips[0].left, self.strips[-1].right
            for strip in self.strips:
                box("Metal1", strip.left, edge, strip.right, inner)
        box("Metal1", left, inner, right, outer)
        self.strap = (left, right, centre)
        return centre


def contacts(strips, y, count=1):
    reach = (count - 1) / 2 * 0.41
    for strip in strips:
        x = strip.center().x
        for n in range(count):
            via1(x, y + n * 0.41 - reach)

        # Cover a column of vias with one pad, because separate pads leave Metal1 notches (M1.b).
        box("Metal1", x - 0.105, y - reach - 0.145, x + 0.105, y + reach + 0.145)


def span(strips):
    return min(strip.center().x for strip in strips), max(strip.center().x for strip in strips)


class Block:
    """One half of the core, drawn in distance d from the centre line: y = sign * d."""

    def __init__(self, sign, prefix, pitch, x0, column, rail_net, rail_width, rail_count, channel, rows):
        self.sign, self.prefix = sign, prefix
        self.pitch, self.x0, self.column = pitch, x0, column
        self.rail_net, self.rail_width, self.rail_count = rail_net, rail_width, rail_count
        self.channel, self.rows = channel, rows

    def y(self, d):
        return self.sign * d

    def bottom(self, extent):
        return min(self.y(extent[0]), self.y(extent[1]))

    def up(self, toward):
        return self.sign * toward > 0


def local_net(block, role):
    return f"r{block.prefix}_s" if role == "R" else f"{block.prefix}_s{role}"


def draw_array(block, place_sources, place_cascode):
    channel = {}
    for row in block.rows:
        row["slots"] = []
        for slot, role in enumerate(row["roles"]):
            left = block.x0 + slot * block.pitch
            centre = left + block.pitch / 2
            dummy = role == "D"
            sources = place_sources(block, row, left)
            cascode = place_cascode(block, row, centre)
            row["slots"].append((role, sources, cascode))

            # connect the source halves to the rail and the local node
            if dummy:
                rails = drains = [strip for device in sources for strip in device.strips]
            else:
                rails = [strip for device in sources for strip in device.sources]
                drains = [strip for device in sources for strip in device.drains]
            contacts(rails, block.y(row["rail"]), block.rail_count)
            contacts(drains, block.y(row["drain"]))
            horizontal_wire("Metal2", *span(drains), block.y(row["drain"]))

            # connect the cascode half to the local node
            local_strips = cascode.strips if dummy else cascode.sources
            contacts(local_strips, block.y(row["local"]))
            low, high = span(local_strips)
            horizontal_wire("Metal2", low, high, block.y(row["local"]))

            # join the local node to the other half across the channel
            x = centre + row["m3"]
            assert low < x < high and span(drains)[0] < x < span(drains)[1]
            via2(x, block.y(row["local"]))
            via2(x, block.y(row["drain"]))
            if dummy:
                vertical_wire("Metal3", x, block.y(row["local"]), block.y(row["drain"]))
            else:
                track = block.y(block.channel[local_net(block, role)])
                via2(x, track)
                vertical_wire("Metal3", x, block.y(row["local"]), track)
                channel.setdefault(local_net(block, role), []).append(x)

        # collect the cascode drains
        main, replica = [], []
        for role, sources, cascode in row["slots"]:
            if role == "R":
                replica += cascode.drains
            elif role != "D":
                main += cascode.drains
        contacts(main, block.y(row["common"]))
        contacts(replica, block.y(row["replica"]))
        horizontal_wire("Metal2", span(main)[0], COMMON_X, block.y(row["common"]))
        horizontal_wire("Metal2", span(replica)[0], REPLICA_X, block.y(row["replica"]))
        via2(COMMON_X, block.y(row["common"]))
        via2(REPLICA_X, block.y(row["replica"]))

        # feed the rail from both sides
        rail = block.y(row["rail"])
        left = block.column[block.rail_net]
        for x in (left, RAIL_X):
            for n in range(block.rail_count):
                via2(x, rail + (n - (block.rail_count - 1) / 2) * 0.41)
        horizontal_wire("Metal2", left, RAIL_X, rail, block.rail_width)

    # run every channel track across the whole array, so that each unit sees the same wire
    low = min(x for xs in channel.values() for x in xs)
    high = max(x for xs in channel.values() for x in xs)
    for net in channel:
        horizontal_wire("Metal2", low, high, block.y(block.channel[net]))


def gate_line(block, devices, up, net):
    """Strap the gates of a row, join them in Metal1 and take them to the column on the left."""
    centre = None
    for device, dummy in devices:
        centre = device.gate(up, dummy)
    active = [device for device, dummy in devices if not dummy]
    start = active[0].activ.left - 0.25
    box("Metal1", start - 0.15, centre - 0.15, active[-1].activ.right, centre + 0.15)
    via1(start, centre)
    via2(block.column[net], centre)
    horizontal_wire("Metal2", block.column[net], start, centre)
    return centre


def column(block, net, ys):
    x = block.column[net]
    vertical_wire("Metal3", x, min(ys), max(ys))
    label("Metal3", net, x, min(ys, key=abs))


def draw_gates(block, source_net, cascode_net):
    ends = {source_net: [], cascode_net: []}
    for row in block.rows:
        up = block.up(row["toward"])
        slots = row["slots"]
        ends[source_net].append(gate_line(block, [(sources[0], role == "D") for role, sources, cascode in slots], up, source_net))
        ends[cascode_net].append(gate_line(block, [(cascode, role == "D") for role, sources, cascode in slots], up, cascode_net))
    for net, ys in ends.items():
        column(block, net, ys)


def draw_taps(block, tap, near, far, far_right):
    ys = []
    for extent, right in ((near, RIGHT_EDGE), (far, far_right)):
        left = UP_LEFT if block.sign > 0 else DOWN_LEFT
        cell = layout.create_cell(tap, "SG13_dev", {"w": f"{right - left:.2f}u", "l": f"{extent[1] - extent[0]:.2f}u"})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left, block.bottom(extent))))
        y = block.y((extent[0] + extent[1]) / 2)
        for x in (block.column[block.rail_net], RAIL_X):
            stack(x, y)
        ys.append(y)
    column(block, block.rail_net, ys)
    vertical_wire("Metal3", RAIL_X, *ys)
    return ys[0]


def draw_switches(block, kind, output_gate, dump_gate, tie_y):
    size = {"out": ("10u", "0.13u", "2"), "replica": ("5u", "0.13u", "1")}
    d0 = 3.0
    bottom = block.bottom((d0, d0 + 5.0))
    replica = Device(kind, size["replica"], SWITCH_X, bottom)
    output = Device(kind, size["out"], SWITCH_X + 1.5, bottom)
    dump = Device(kind, size["out"], SWITCH_X + 4.6, bottom)

    # take the drains to cpout, dump and rep
    drain_y = block.y(d0 + 0.8)
    ends = {}
    for net, device in (("cpout", output), ("dump", dump), ("rep", replica)):
        contacts(device.drains, drain_y)
        low, high = span(device.drains)
        horizontal_wire("Metal2", low - 0.3 * (low == high), high + 0.3 * (low == high), drain_y)
        x = (device.activ.left + device.activ.right) / 2 if low != high else low
        via2(x, drain_y)
        ends[net] = (x, drain_y)

    # feed the sources from the cascode drains
    common_y, replica_y = block.y(d0 + 2.5), block.y(d0 + 4.2)
    contacts(output.sources + dump.sources, common_y)
    horizontal_wire("Metal2", COMMON_X, span(dump.sources)[1], common_y)
    via2(COMMON_X, common_y)
    contacts(replica.sources, replica_y)
    horizontal_wire("Metal2", REPLICA_X, span(replica.sources)[1], replica_y)
    via2(REPLICA_X, replica_y)

    # strap the gates and hold the replica switch on from the other rail
    up = block.sign > 0
    for device, net in ((output, output_gate), (dump, dump_gate)):
        y = device.gate(up)
        label("Metal1", net, (device.activ.left + device.activ.right) / 2, y)
    y = replica.gate(up)
    tie = TIE_X[block.sign]
    box("Metal1", tie - 0.15, y - 0.15, replica.strap[0], y + 0.15)
    stack(tie, y)
    stack(tie, tie_y)
    vertical_wire("Metal3", tie, y, tie_y)
    return ends


def common_columns(block):
    for x, key in ((COMMON_X, "common"), (REPLICA_X, "replica")):
        ys = [block.y(row[key]) for row in block.rows]
        vertical_wire("Metal3", x, min(ys), max(ys))


# UP half, PMOS sources and cascodes
up = Block(+1, "up", UP_PITCH, UP_X, UP_COLUMN, "vdd", 0.8, 2,
           {"up_s1": 10.6, "up_s2": 11.2, "rup_s": 11.8, "up_s3": 12.4, "up_s4": 13.0}, [
               {"roles": NEAR_ROW, "m3": +0.6, "toward": +1, "source": (7.2, 10.2), "cascode": (3.0, 6.0),
                "rail": 8.0, "drain": 9.4, "local": 5.4, "common": 4.5, "replica": 3.6},
               {"roles": FAR_ROW, "m3": -0.6, "toward": -1, "source": (13.4, 16.4), "cascode": (17.6, 20.6),
                "rail": 15.6, "drain": 14.2, "local": 18.2, "common": 19.1, "replica": 20.0},
           ])
UP_SOURCE = ("15u", "1u", "5")
UP_CASCODE = ("15u", "0.3u", "5")


def cascode(kind, size):
    """Placer of a cascode half centred in its slot."""
    def place(block, row, centre):
        width = width_of(kind, *size)
        return Device(kind, size, centre - width / 2, block.bottom(row["cascode"]))
    return place


def up_sources(block, row, left):
    width = width_of("pmos", *UP_SOURCE)
    return [Device("pmos", UP_SOURCE, left + (block.pitch - width) / 2, block.bottom(row["source"]))]


# DN half, NMOS fixed and trim sources side by side in a slot
down = Block(-1, "dn", DOWN_PITCH, DOWN_X, DOWN_COLUMN, "vss", 0.6, 1,
             {"dn_s1": 10.2, "dn_s2": 10.8, "rdn_s": 11.4, "vbn": 12.0, "dn_s3": 12.6, "dn_s4": 13.2}, [
                 {"roles": NEAR_ROW, "m3": +0.6, "toward": +1, "source": (7.7, 9.7), "cascode": (3.0, 5.5),
                  "rail": 8.2, "drain": 9.25, "local": 5.0, "common": 4.25, "replica": 3.5},
                 {"roles": FAR_ROW, "m3": -0.6, "toward": -1, "source": (13.7, 15.7), "cascode": (17.9, 20.4),
                  "rail": 15.2, "drain": 14.15, "local": 18.4, "common": 19.15, "replica": 19.9},
             ])
DOWN_FIXED = ("8u", "2u", "4")
DOWN_TRIM = ("2u", "2u", "1")
DOWN_CASCODE = ("5u", "0.5u", "2")


def down_sources(block, row, left):
    fixed_width = width_of("nmos", *DOWN_FIXED)
    trim_width = width_of("nmos", *DOWN_TRIM)
    x = left + (block.pitch - fixed_width - 0.7 - trim_width) / 2
    y = block.bottom(row["source"])
    return [Device("nmos", DOWN_FIXED, x, y), Device("nmos", DOWN_TRIM, x + fixed_width + 0.7, y)]


def draw_trims(block):
    """Strap the trim gates on the far side from the fixed gates, vbnf on the main units and vbn on the replica."""
    stubs, x_replica = [], None
    for row in block.rows:
        up = not block.up(row["toward"])
        sign = 1 if up else -1
        for role, sources, cascode in row["slots"]:
            trim = sources[1]
            y = trim.gate(up, role == "D")
            if role == "D":
                continue
            x = trim.fingers[0].center().x
            if role == "R":
                stack(x, y)
                track = block.y(block.channel["vbn"])
                via2(x, track)
                vertical_wire("Metal3", x, y, track)
                x_replica = x
            else:
                edge = trim.activ.top if up else trim.activ.bottom
                via_y = edge + sign * 1.05
                box("Metal1", x - 0.15, y, x + 0.15, via_y)
                via1(x, via_y)
                stubs.append((x, via_y))
    wires = {}
    for x, y in stubs:
        wires.setdefault(y, []).append(x)
    for y, xs in wires.items():
        horizontal_wire("Metal2", block.column["vbnf"], max(xs), y)
        via2(block.column["vbnf"], y)
    column(block, "vbnf", list(wires))
    track = block.y(block.channel["vbn"])
    horizontal_wire("Metal2", block.column["vbn"], x_replica, track)
    via2(block.column["vbn"], track)
    vertical_wire("Metal3", block.column["vbn"], track - 0.5, track + 0.5)
    label("Metal3", "vbn", block.column["vbn"], track)


# draw the UP half
print("cp_core: UP sources and cascodes")
draw_array(up, up_sources, cascode("pmos", UP_CASCODE))
draw_gates(up, "vbp", "vcp")
common_columns(up)
vdd_tap = draw_taps(up, "ntap1", (1.0, 2.0), (21.6, 22.6), RAIL_X + 0.5)

# draw the DN half
print("cp_core: DN sources and cascodes")
draw_array(down, down_sources, cascode("nmos", DOWN_CASCODE))
draw_gates(down, "vbn0", "vcn")
draw_trims(down)
common_columns(down)
vss_tap = draw_taps(down, "ptap1", (1.0, 2.0), (21.4, 22.4), RAIL_X + 0.5)

# place the switches beside the output, UP and DN mirrored
print("cp_core: switches")
up_ends = draw_switches(up, "pmos", "sw_upb", "sw_up", vss_tap)
down_ends = draw_switches(down, "nmos", "sw_dn", "sw_dnb", vdd_tap)
for net, (x, y) in up_ends.items():
    vertical_wire("Metal3", x, y, down_ends[net][1])
    label("Metal3", net, x, 0.0)

# cover the UP half with one well
box("NWell", UP_LEFT - 0.6, 0.6, RIGHT_EDGE + 0.6, 23.0)

layout.write(OUTPUT)
extent = top.dbbox()
print(f"cp_core: {extent.width():.2f} um x {extent.height():.2f} um, wrote {OUTPUT}")

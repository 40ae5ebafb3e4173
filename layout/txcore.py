# txcore layout
#
# Run with $PYTHON_EXE layout/txcore.py [OUTPUT.gds]. Device sizes are read from
# cells/tx_driver.sp and cells/hybrid_rc.sp, so a resized schematic is drawn again
# by running the script. Lengths below are in um.

import os
import re
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK, os.path.join(PDK, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layers, number and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN_METAL3 = (30, 2)
TEXT_METAL3 = (30, 25)

# wiring plan
BUS_WIDTH = 0.5
BUS_GAP = 0.6
TRUNK_GAP = 1.2
WIDE_TRUNKS = {"vdd": 4.0, "vss": 4.0, "xdriver.outtail": 3.0, "xdriver.pretail": 2.0}
TRUNK_WIDTH = 1.0
UNIT_GAP = 0.6
ROW_GAP = 1.5

PORTS = ["vdd", "vss", "vbn", "txp", "txn", "xap", "xbp", "xan", "xbn", "ap", "bp", "an", "bn"]


def um(value):
    """Convert um to database units on the 5 nm drawing grid."""
    return 5 * int(round(value * 200))


def snap(value):
    """Round a length in um to the 5 nm grid."""
    return round(value * 200) / 200


def number(text):
    """Read a SPICE number such as 2.8u or 40u, in um for lengths."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    value = float(match.group(1))
    return value * scale.get(match.group(2).lower(), 1e6)


def read_cell(path, name):
    """Return the instances of one subcircuit as {name: (nets, model, params)}."""
    devices = {}
    inside = False
    with open(path) as deck:
        for line in deck:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt" and words[1] == name:
                inside = True
                continue
            if words[0].lower() == ".ends":
                inside = False
                continue
            if not inside:
                continue
            if words[0].lower().startswith("cwire"):
                continue
            if not words[0].lower().startswith("x"):
                raise SystemExit(f"txcore: {path} holds {words[0]}, which the layout cannot draw")
            params = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], params)
    return devices


def flatten():
    """Name every device and net as txcore sees them (xdriver.pp, np, ...)."""
    top = read_cell(os.path.join(ROOT, "cells", "txcore.sp"), "txcore")
    with open(os.path.join(ROOT, "cells", "txcore.sp")) as deck:
        ports = next(line.split()[2:] for line in deck if line.lower().startswith(".subckt"))
    assert ports == PORTS, f"txcore ports changed: {ports}"
    devices = {}
    for instance, (nets, model, _) in top.items():
        child = read_cell(os.path.join(ROOT, "cells", model + ".sp"), model)
        with open(os.path.join(ROOT, "cells", model + ".sp")) as deck:
            child_ports = next(line.split()[2:] for line in deck if line.lower().startswith(".subckt"))
        mapping = dict(zip(child_ports, nets))
        for name, (child_nets, child_model, params) in child.items():
            flat = [mapping.get(net, f"{instance}.{net}") for net in child_nets]
            devices[name] = (flat, child_model, params)
    return devices


class Drawing:
    """A top cell with the kit's PCells and the wiring between them."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.buses = []
        self.ties = []
        self.trunk_x = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def place(self, kind, params, x, y):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
        return cell

    def via1(self, x, y):
        """Via1 with Metal1 and Metal2 pads, long in y."""
        x, y = snap(x), snap(y)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.105, y - 0.15, x + 0.105, y + 0.15)
        self.box(METAL2, x - 0.15, y - 0.105, x + 0.15, y + 0.105)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.15, y - 0.105, x + 0.15, y + 0.105)
        self.box(METAL3, x - 0.105, y - 0.15, x + 0.105, y + 0.15)

    def bus(self, net, y, x_right, width=BUS_WIDTH):
        """Run a Metal2 bus from x_right to the net's trunk in the channel."""
        y = snap(y)
        self.buses.append((net, y, x_right, width))
        return y


class Rows:
    """Stack rows upward, each with its Metal2 buses below, inside and above."""

    def __init__(self, drawing, x0):
        self.drawing = drawing
        self.x0 = x0
        self.y = 0.0

    def bus_band(self, nets, x_right, width=BUS_WIDTH):
        """Lay one Metal2 bus per net, bottom up, and return their y."""
        place = {}
        for net in nets:
            y = self.y + BUS_GAP + width / 2
            place[net] = self.drawing.bus(net, y, x_right, width)
            self.y = y + width / 2
        self.y += BUS_GAP
        return place


def mos_unit(drawing, x, y, width, length, fingers):
    """Place an nmos of fingers x width and return its strip and gate geometry."""
    params = {"w": f"{width * fingers:.3f}u".replace(".000u", "u"), "l": f"{length:g}u", "ng": str(fingers)}
    drawing.place("nmos", params, x, y)
    pitch = length + 0.38
    strips = [x + 0.15 + k * pitch for k in range(fingers + 1)]
    left = x + 0.34
    right = x + 0.34 + (fingers - 1) * pitch + length
    return strips, (left, right), x + 0.3 + fingers * pitch


def gate_bar(drawing, left, right, y_top):
    """Join the unit's poly fingers above the active and contact them on Metal1."""
    drawing.box(GATPOLY, left, y_top + 0.10, right, y_top + 0.53)
    count = max(1, int((right - left - 0.14) // 0.36))
    span = (count - 1) * 0.36
    start = (left + right) / 2 - span / 2
    for k in range(count):
        cx = start + k * 0.36
        drawing.box(CONT, cx - 0.08, y_top + 0.25, cx + 0.08, y_top + 0.41)
    drawing.box(METAL1, start - 0.13, y_top + 0.20, start + span + 0.13, y_top + 0.46)
    return (left + right) / 2


def mos_row(drawing, rows, units, width, length, fingers, gate_nets, x_right_pad=2.0):
    """Draw one row of nmos units, each (source, drain, gate) in nets.

    Every unit has an even number of fingers, sources on its outer strips, so the
    units can be mirrored freely in a common-centroid order.
    """
    # put the sources between the drains, so the two drains of a pair never run side by side
    sources = []
    drains = []
    for source, drain, _ in units:
        if source not in sources:
            sources.append(source)
        if drain not in drains and drain not in sources:
            drains.append(drain)
    band_nets = drains[:1] + sources + drains[1:]
    y_device = snap(rows.y + 0.4)
    x = rows.x0
    geometry = []
    counts = fingers if isinstance(fingers, list) else [fingers] * len(units)
    for unit, count in zip(units, counts):
        strips, (left, right), x_next = mos_unit(drawing, x, y_device, width, length, count)
        geometry.append((unit, strips, left, right))
        x = x_next + UNIT_GAP
    x_right = x + x_right_pad

    # S/D buses across the active, one via on each strip of the bus's net
    room = width - 0.6
    bus_width = snap(min(2.0, (room - BUS_GAP * (len(band_nets) - 1)) / len(band_nets)) - 0.005)
    assert bus_width >= 0.3, f"fingers of {width} um hold no {len(band_nets)} buses"
    bus_y = {}
    for k, net in enumerate(band_nets):
        bus_y[net] = snap(y_device + 0.3 + bus_width / 2 + k * (bus_width + BUS_GAP))
        drawing.bus(net, bus_y[net], x_right, bus_width)
    for (source, drain, _), strips, _, _ in geometry:
        for k, strip in enumerate(strips):
            net = source if k % 2 == 0 else drain
            via_count = max(1, int((bus_width - 0.2) // 0.41))
            span = (via_count - 1) * 0.41
            for v in range(via_count):
                drawing.via1(strip, bus_y[net] - span / 2 + v * 0.41)
            drawing.box(METAL1, strip - 0.105, bus_y[net] - span / 2 - 0.15, strip + 0.105, bus_y[net] + span / 2 + 0.15)

    # gate buses above the row, joined by Metal1 stubs
    y_top = y_device + width
    rows.y = y_top + 0.6
    gate_y = rows.bus_band(gate_nets, x_right)
    for (_, _, gate), _, left, right in geometry:
        centre = gate_bar(drawing, left, right, y_top)
        drawing.box(METAL1, centre - 0.13, y_top + 0.20, centre + 0.13, gate_y[gate] + 0.15)
        drawing.via1(centre, gate_y[gate])
    return x_right


def finish(drawing):
    """Draw the channel's Metal3 trunks, run every bus into its trunk and label the ports."""
    nets = sorted({net for net, *_ in drawing.buses}, key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
    x = 0.0
    for net in nets:
        width = WIDE_TRUNKS.get(net, TRUNK_WIDTH)
        drawing.trunk_x[net] = (x, x + width)
        x += width + TRUNK_GAP
    shift = x + 1.0
    drawing.top.transform(pya.Trans(um(shift), 0))
    for net in nets:
        left, right = drawing.trunk_x[net]
        ys = [y for name, y, _, _ in drawing.buses if name == net]
        low = min(ys) - 1.0
        high = max(ys) + 1.0
        drawing.box(METAL3, left, low, right, high)
        if net in PORTS:
            drawing.box(PIN_METAL3, left, high - 1.0, right, high)
            drawing.top.shapes(drawing.layer(TEXT_METAL3)).insert(pya.Text(net, pya.Trans(um((left + right) / 2), um(high - 0.5))))
    for net, y, x_right, width in drawing.buses:
        left, right = drawing.trunk_x[net]
        drawing.box(METAL2, left, y - width / 2, x_right + shift, y + width / 2)
        # space the columns wider, which large via arrays need in one direction
        columns = max(1, int((right - left - 0.2) // 0.5))
        rows = max(1, int((width - 0.2) // 0.41))
        for c in range(columns):
            for r in range(rows):
                drawing.via2(left + 0.2 + 0.095 + c * 0.5, y + (r - (rows - 1) / 2) * 0.41)


def tie_row(drawing, rows):
    """Keep room for a ptap1 strip tied to vss, drawn once the widest row is known."""
    y = snap(rows.y + 0.4)
    drawing.ties.append(y)
    rows.y = y + 1.0


def draw_ties(drawing, x0, x_right):
    """Lay every ptap1 strip across the widest row, which keeps each N+ area within reach of LU.b."""
    length = snap(x_right - x0)
    for y in drawing.ties:
        drawing.place("ptap1", {"w": f"{length:g}u", "l": "1u"}, x0, y)
        drawing.bus("vss", y + 0.5, x_right)
        x = x0 + 0.5
        while x < x0 + length - 0.5:
            drawing.via1(x, y + 0.5)
            x += 1.0


def terminal_drop(drawing, x1, x2, y_strip, y_via2, y_bus):
    """Join a Metal1 terminal strip to a Metal2 bus through a Metal2 pad and Metal3 drops."""
    count = max(1, int((x2 - x1 - 0.3) // 0.5) + 1)
    span = (count - 1) * 0.5
    start = (x1 + x2) / 2 - span / 2
    for k in range(count):
        drawing.box(VIA1, snap(start + k * 0.5) - 0.095, y_strip - 0.095, snap(start + k * 0.5) + 0.095, y_strip + 0.095)
    drawing.box(METAL2, x1, min(y_strip, y_via2) - 0.15, x2, max(y_strip, y_via2) + 0.15)
    drops = max(1, int((x2 - x1) // 2.0))
    pitch = (x2 - x1) / drops
    for k in range(drops):
        x = snap(x1 + pitch * (k + 0.5))
        drawing.via2(x, y_via2)
        drawing.box(METAL3, x - 0.25, min(y_via2, y_bus) - 0.15, x + 0.25, max(y_via2, y_bus) + 0.15)
        drawing.via2(x, y_bus)


def resistor_row(drawing, rows, resistors, x_right_pad=2.0):
    """Draw rppd bodies upright, side by side, each given as (width, length, bottom net, top net)."""
    x_right = rows.x0
    for width, *_ in resistors:
        x_right += width + 1.6
    x_right += x_right_pad
    bottom_nets = []
    for _, _, bottom, _ in resistors:
        if bottom not in bottom_nets:
            bottom_nets.append(bottom)
    below = rows.bus_band(bottom_nets, x_right)
    y_body = snap(rows.y + 1.2 + 0.43)
    longest = max(length for _, length, _, _ in resistors)
    rows.y = snap(y_body + longest + 0.43 + 1.2)
    top_nets = []
    for _, _, _, top in resistors:
        if top not in top_nets:
            top_nets.append(top)
    above = rows.bus_band(top_nets, x_right)
    x = rows.x0
    for width, length, bottom, top in resistors:
        drawing.place("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"}, x, y_body)
        terminal_drop(drawing, x + 0.02, x + width - 0.02, y_body - 0.28, y_body - 0.9, below[bottom])
        terminal_drop(drawing, x + 0.02, x + width - 0.02, y_body + length + 0.28, y_body + length + 0.9, above[top])
        x = snap(x + width + 1.6)
    return x_right


def stack(drawing, bottom, top, x, y):
    """Place the kit's via stack between two metals, centred on x, y."""
    return drawing.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2,
                                       "vt1_columns": 1, "vt1_rows": 1}, x, y)


def cap_row(drawing, rows, caps, x_right_pad=2.0):
    """Draw cmim units in one row, each given as (side, top plate net, bottom plate net)."""
    side = max(size for size, _, _ in caps)
    x_right = rows.x0 + len(caps) * (side + 4.0) + x_right_pad
    below = rows.bus_band(sorted({bottom for _, _, bottom in caps}), x_right)
    y_cap = snap(rows.y + 3.5)
    rows.y = snap(y_cap + side + 3.5)
    above = rows.bus_band(sorted({top for _, top, _ in caps}), x_right)
    x = rows.x0 + 1.0
    for size, top, bottom in caps:
        drawing.place("cmim", {"w": f"{size:g}u", "l": f"{size:g}u"}, x, y_cap)
        centre = snap(x + size / 2)

        # bottom plate out on a Metal5 tab, down to Metal3
        drawing.box((67, 0), centre - 1.0, y_cap - 2.8, centre + 1.0, y_cap)
        stack(drawing, "Metal3", "Metal5", centre, y_cap - 2.2)
        drawing.box(METAL3, centre - 0.3, below[bottom] - 0.15, centre + 0.3, y_cap - 1.9)
        drawing.via2(centre, below[bottom])

        # top plate out on TopMetal1, clear of the bottom plate, down to Metal3
        drawing.box((126, 0), centre - 1.0, y_cap + size - 0.5, centre + 1.0, y_cap + size + 2.9)
        stack(drawing, "Metal3", "TopMetal1", centre, y_cap + size + 2.1)
        drawing.box(METAL3, centre - 0.3, y_cap + size + 1.8, centre + 0.3, above[top] + 0.15)
        drawing.via2(centre, above[top])
        x = snap(x + side + 4.0)
    return x_right


def split(fingers, unit=10):
    """Cut a large single device into units of ten fingers and one remainder."""
    units = [unit] * (fingers // unit)
    if fingers % unit:
        units.append(fingers % unit)
    return units


def pair_rows(devices, first, second, width_limit):
    """Order two matched devices' two-finger units as ABBA rows, each row mirrored from the last.

    Each row ends in a dummy on both sides and holds as many A units as B units, and
    the second row starts with B, so the pair shares one centroid in both directions.
    """
    nets_a, _, params = devices[first]
    nets_b, _, params_b = devices[second]
    assert params == params_b, f"{first} and {second} differ in size"
    fingers = int(params["ng"])
    length = number(params["l"])
    assert fingers % 2 == 0, f"{first} needs an even number of fingers"
    a = (nets_a[2], nets_a[0], nets_a[1])
    b = (nets_b[2], nets_b[0], nets_b[1])
    dummy = ("vss", "vss", "vss")
    total = fingers
    unit_width = 0.3 + 2 * (length + 0.38) + UNIT_GAP
    count = 1
    while total // count * unit_width > width_limit or total % (4 * count):
        count += 1
        assert count <= total // 4, f"{first} does not split into balanced rows"
    per_row = total // count
    rows = []
    for index in range(count):
        first_unit, second_unit = (a, b) if index % 2 == 0 else (b, a)
        units = [dummy] + [first_unit if k % 4 in (0, 3) else second_unit for k in range(per_row)] + [dummy]
        rows.append(units)
    return rows, number(params["w"]) / fingers, length


def single_units(devices, name):
    nets, _, params = devices[name]
    fingers = int(params["ng"])
    counts = split(fingers)
    return [(nets[2], nets[0], nets[1])] * len(counts), number(params["w"]) / fingers, number(params["l"]), counts


def rppd_size(devices, name):
    nets, model, params = devices[name]
    assert model == "rppd", name
    return number(params["w"]), number(params["l"]), nets[0], nets[1]


def main():
    devices = flatten()
    print(f"txcore: read {len(devices)} devices from the schematics")
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", "txcore.gds")
    drawing = Drawing("txcore")
    rows = Rows(drawing, 0.0)
    drawn = set()
    width_limit = 90.0

    # tails, split into rows of at most width_limit
    widest = 0.0
    for name in ("xmouttail", "xmpretail"):
        units, width, length, counts = single_units(devices, name)
        per_row = max(1, int(width_limit // (0.3 + counts[0] * (length + 0.38) + UNIT_GAP)))
        for start in range(0, len(units), per_row):
            tie_row(drawing, rows)
            widest = max(widest, mos_row(drawing, rows, units[start:start + per_row], width, length,
                                         counts[start:start + per_row], [units[0][2]]))
        drawn.add(name)
        print(f"txcore: drew {name}, {sum(counts)} fingers in {len(units)} units")

    # matched pairs, ABBA with dummies
    for first, second in (("xmoutp", "xmoutn"), ("xmprep", "xmpren")):
        pair, width, length = pair_rows(devices, first, second, width_limit)
        for units in pair:
            tie_row(drawing, rows)
            # shield the two gate buses from each other with the dummies' vss bus
            gates = [units[1][2], "vss", units[2][2]]
            widest = max(widest, mos_row(drawing, rows, units, width, length, 2, gates))
        drawn.update((first, second))
        print(f"txcore: drew {first} and {second} in {len(pair)} rows of {len(pair[0]) - 2} units between dummies")
    tie_row(drawing, rows)

    # driver resistors
    names = [name for name in ("xrtp", "xrtn", "xrshift", "xrprep", "xrpren") if name in devices]
    widest = max(widest, resistor_row(drawing, rows, [rppd_size(devices, name) for name in names]))
    drawn.update(names)

    # bridges, the two ratio arms of each interleaved in four segments with Rd and Rbal beside them
    for side in ("p", "n"):
        arm_a = rppd_size(devices, f"xraa{side}")
        arm_b = rppd_size(devices, f"xrab{side}")
        assert arm_a[:2] == arm_b[:2], "ratio arms differ in size"
        segment = (arm_a[0] / 4, arm_a[1])
        row = [rppd_size(devices, f"xrbal{side}")]
        for k in range(4):
            row.append(segment + arm_a[2:] if k % 2 == 0 else segment + arm_b[2:])
            row.append(segment + arm_b[2:] if k % 2 == 0 else segment + arm_a[2:])
        row.append(rppd_size(devices, f"xrd{side}"))
        widest = max(widest, resistor_row(drawing, rows, row))
        drawn.update((f"xraa{side}", f"xrab{side}", f"xrbal{side}", f"xrd{side}"))

    # balance capacitors in one array with a dummy at each end
    caps = []
    for name in ("xcbalp", "xcbaln"):
        nets, model, params = devices[name]
        assert model == "cap_cmim" and params["w"] == params["l"], name
        caps.append((number(params["w"]), nets[0], nets[1]))
        drawn.add(name)
    side = caps[0][0]
    widest = max(widest, cap_row(drawing, rows, [(side, "vss", "vss")] + caps + [(side, "vss", "vss")]))
    draw_ties(drawing, rows.x0, widest)

    missing = sorted(set(devices) - drawn)
    if missing:
        raise SystemExit(f"txcore: no place for {', '.join(missing)}")
    finish(drawing)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing.layout.write(output)
    print(f"txcore: wrote {output}")


if __name__ == "__main__":
    main()

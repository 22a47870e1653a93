import argparse
import sys
from pathlib import Path

import klayout.db as db

from fultune import array

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "spice/cap_array.spice"
GDS = ROOT / "build/gds/cap_array.gds"
CELL = "cap_array"

MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
CAPM = (89, 44)

NETS = ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n", "crp", "crn", "vss")

# Channel tracks from the top of a channel down. The vss tracks shield one
# group's bus from the next, whose coupling the ladder would see between nodes,
# and the outer ones take the coupling of the plates along the channel, which
# would otherwise land on whichever bus ran next to them.
TRACKS = ("vss", "c1p", "c1n", "vss", "c2p", "c2n", "vss", "c3p", "c3n", "vss", "crp", "crn", "vss")

# GEOMETRY, IN UM
#
# Every unit has its own bottom plate, so the capm gap between units is set by
# capm.2b and Magic's capm.11 rather than by capm.2a. The met3 tracks keep 1.4
# from every capm for the same reason.
GAP = 1.7                    # capm to capm between units
PLATE = 0.3                  # met3 around capm
VIA = 0.2
VIA_PITCH = 0.4
WIRE = 0.4                   # met4 strips, stubs, spines and met3 tracks
TRACK_PITCH = 0.8
TRACK_CLEARANCE = 1.4        # capm to the nearest track
TAB = 0.5                    # met3 tab past the capm edge under the bottom-plate via
SPINE_MARGIN = 1.5           # from the left capm edge to the nearest spine

CHANNEL = 2 * TRACK_CLEARANCE + (len(TRACKS) - 1) * TRACK_PITCH + WIRE


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def grid(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, side):
        # Stub centres of a unit facing north, a quarter of the side apart about
        # the middle, so the turned unit's stubs fall between them
        pitch = max(side / 4.0, WIRE + 0.4)
        self.top_slot = grid(side / 2.0 - 1.5 * pitch)
        self.bottom_slot = grid(side / 2.0 - 0.5 * pitch)
        if self.top_slot < 0.3:
            raise ValueError(f"a {side:g} um unit leaves no room for four stubs")
        self.side = side
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(CELL)
        self.layers = {layer: self.layout.layer(*layer) for layer in (MET3, VIA3, MET4, MET4_LABEL, CAPM)}

    def add(self, layer, shape):
        self.cell.shapes(self.layers[layer]).insert(shape)

    def via(self, x, y):
        self.add(VIA3, box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    # UNIT
    #
    # Drawn facing north, with its channel above it, in coordinates local to the
    # capm's lower left corner. A unit facing south is the same unit turned 180
    # degrees, so both rows of a channel see the same wiring.
    def unit_shapes(self, reach):
        side = self.side
        shapes = [
            (CAPM, box(0, 0, side, side)),
            (MET3, box(-PLATE, -PLATE, side + PLATE, side + PLATE)),
            (MET3, box(self.bottom_slot - WIRE / 2, side, self.bottom_slot + WIRE / 2, side + TAB)),

            (MET4, box(self.bottom_slot - WIRE / 2, side + 0.09, self.bottom_slot + WIRE / 2, side + reach)),
            (VIA3, box(self.bottom_slot - VIA / 2, side + 0.16, self.bottom_slot + VIA / 2, side + 0.16 + VIA)),
        ]

        # Top-plate contacts down the strip, centred on the capm and on a 5 nm grid
        count = int((side - 0.6 - VIA) / VIA_PITCH) + 1
        start = round((side - (count - 1) * VIA_PITCH - VIA) / 2 / 0.005) * 0.005
        shapes.append((MET4, box(self.top_slot - WIRE / 2, start - 0.1, self.top_slot + WIRE / 2, side + reach)))
        for index in range(count):
            y = start + index * VIA_PITCH
            shapes.append((VIA3, box(self.top_slot - VIA / 2, y, self.top_slot + VIA / 2, y + VIA)))
        return shapes

    def unit(self, x, y, north, reach):
        """Draw one unit with its capm's lower left at (x, y); return the global x of its two stubs."""
        side = self.side
        if north:
            transform = db.DCplxTrans(1.0, 0.0, False, x, y)
        else:
            transform = db.DCplxTrans(1.0, 180.0, False, x + side, y + side)
        for layer, shape in self.unit_shapes(reach):
            self.add(layer, transform * shape)
        top = transform * db.DPoint(self.top_slot, 0.0)
        bottom = transform * db.DPoint(self.bottom_slot, 0.0)
        return top.x, bottom.x


# ROWS AND CHANNELS
#
# Rows pair up across a channel: the upper row of a pair faces south, the
# lower one north. A last unpaired row gets a channel of its own below it.

def row_positions(rows, side):
    """Lower capm edge of every row, whether it faces north, and the top of every channel."""
    bottoms, north, channel_tops = [], [], []
    cursor = 0.0
    for row in range(rows):
        facing_north = row % 2 == 1
        bottoms.append(cursor - side)
        north.append(facing_north)
        cursor -= side
        if not facing_north:
            channel_tops.append(cursor)
            cursor -= CHANNEL
        else:
            cursor -= GAP
    return bottoms, north, channel_tops


def track_centre(channel_top, track):
    return channel_top - TRACK_CLEARANCE - track * TRACK_PITCH - WIRE / 2


def landing(net):
    """Track that a stub of this net lands on, the middle one for vss."""
    tracks = [index for index, name in enumerate(TRACKS) if name == net]
    return tracks[len(tracks) // 2]


# Spines from the array outwards, with a wider gap between groups
SPINES = (("vss",), ("crn", "crp"), ("c3n", "c3p"), ("c2n", "c2p"), ("c1n", "c1p"))
GROUP_GAP = 1.6


def spine_centre(net):
    x = -SPINE_MARGIN - WIRE / 2
    for group in SPINES:
        for name in group:
            if name == net:
                return x
            x -= TRACK_PITCH
        x -= GROUP_GAP - TRACK_PITCH
    raise KeyError(net)


def draw(matrix, side, halves):
    """Layout of a placement matrix: 0 is a dummy, k > 0 a unit of halves[k - 1] = (name, top, bottom, label)."""
    rows, cols = len(matrix), len(matrix[0])
    drawing = Drawing(side)
    bottoms, north, channel_tops = row_positions(rows, side)
    reach = CHANNEL - TRACK_CLEARANCE

    # UNITS AND THEIR STUBS
    used = set()             # (channel, net)
    right = 0.0
    for row in range(rows):
        channel = row // 2
        for col in range(cols):
            group = int(matrix[row][col])
            top_net, bottom_net = ("vss", "vss") if group == 0 else halves[group - 1][1:3]
            x = col * (side + GAP)
            top_x, bottom_x = drawing.unit(x, bottoms[row], north[row], reach)
            for net, stub_x in ((top_net, top_x), (bottom_net, bottom_x)):
                drawing.via(stub_x, track_centre(channel_tops[channel], landing(net)))
                used.add((channel, net))
                right = max(right, stub_x + WIRE / 2)

    # CHANNEL TRACKS
    # Every track runs from the outermost spine to the last unit, so each group's
    # bus has the same length.
    left = min(spine_centre(net) for net in NETS) - WIRE / 2
    lowest = {}
    for channel, top in enumerate(channel_tops):
        for track, net in enumerate(TRACKS):
            if net != "vss" and (channel, net) not in used:
                continue
            y = track_centre(top, track)
            x = spine_centre(net)
            drawing.add(MET3, box(left, y - WIRE / 2, right, y + WIRE / 2))
            drawing.via(x, y)
            lowest[net] = min(lowest.get(net, y), y)

    # SPINES AND PORT LABELS
    label_y = 1.0
    for net, y in lowest.items():
        x = spine_centre(net)
        drawing.add(MET4, box(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, label_y + WIRE / 2))
        drawing.add(MET4_LABEL, db.DText(net, x, label_y))
    return drawing.layout


# PLACEMENT FROM THE NETLIST

def read_placement(path):
    """Placement matrix, unit side and halves from the comment block and instances that fultune.array writes."""
    labels = {"--": 0}
    labels.update({half[3]: index for index, half in enumerate(array.HALVES, start=1)})
    matrix, side = [], None
    in_placement = False
    for line in Path(path).read_text().splitlines():
        if line.startswith("* Placement"):
            in_placement = True
        elif in_placement and line.startswith("*   "):
            matrix.append([labels[label] for label in line[1:].split()])
        elif line.startswith("x") and side is None:
            fields = dict(field.split("=") for field in line.split() if "=" in field)
            side = float(fields["w"])
    if not matrix or side is None:
        raise ValueError(f"{path}: no placement or no unit size")
    return matrix, side, array.HALVES


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


# The committed picture doc/cap_array.png is generated by this function
# (python3 -m fultune.layout --png doc/cap_array.png).
def write_png(path, gds, width=800, height=1000):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    colours = {"70/20": 0x4060ff, "71/20": 0xe04040, "89/44": 0x30b030, "70/44": 0x000000, "71/5": 0x000000}
    for properties in view.each_layer():
        colour = colours.get(f"{properties.source_layer}/{properties.source_datatype}")
        if colour is None:
            properties.visible = False
            continue
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5 if properties.source_layer == 70 and properties.source_datatype == 20 else 9
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(path), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fultune.layout",
                                     description="Draw the capacitor array from the placement in its netlist.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    arguments = parser.parse_args(argv)

    matrix, side, halves = read_placement(arguments.netlist)
    write(draw(matrix, side, halves), arguments.gds)
    print(f"wrote {arguments.gds}")
    if arguments.png:
        write_png(arguments.png, arguments.gds)
        print(f"wrote {arguments.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

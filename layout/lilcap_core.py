import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut between a metal and the next one up: name, size, space, enclosure below, enclosure above
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.1, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5, 0.5),
}
PAD = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal1": 1.64, "TopMetal2": 2.0}
AREA = {"Metal1": 0.09, "Metal2": 0.144, "Metal3": 0.144, "Metal4": 0.144, "Metal5": 0.144, "TopMetal1": 0, "TopMetal2": 0}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("lilcap_core")
target = [top]


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    target[-1].shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def cuts(layer, size, space, x1, y1, x2, y2):
    """An array of cuts centred in the box, as many as fit."""
    columns = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def via(bottom, upper, x1, y1, x2, y2, lone=True):
    """A via stack over the box, from one metal to another; each metal's pad grows to what its cuts and its
    minimum size need, and to the minimum area unless the via sits on lines that give it."""
    levels = METALS[METALS.index(bottom):METALS.index(upper) + 1]
    pads = []
    for index, metal in enumerate(levels):
        need = PAD[metal]
        if index > 0:
            _, size, _, _, above = CUTS[levels[index - 1]]
            need = max(need, size + 2 * above)
        if index < len(levels) - 1:
            _, size, _, below, _ = CUTS[metal]
            need = max(need, size + 2 * below)
        width, height = max(need, x2 - x1), max(need, y2 - y1)
        if lone and width * height < AREA[metal]:
            if width >= height:
                width = AREA[metal] / height
            else:
                height = AREA[metal] / width
        grow_x, grow_y = (width - (x2 - x1)) / 2, (height - (y2 - y1)) / 2
        pads.append((x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y))
        rect(metal, *pads[-1])
    for index, metal in enumerate(levels[:-1]):
        name, size, space, below, above = CUTS[metal]
        lower, higher = pads[index], pads[index + 1]
        cuts(name, size, space, max(lower[0] + below, higher[0] + above), max(lower[1] + below, higher[1] + above),
             min(lower[2] - below, higher[2] - above), min(lower[3] - below, higher[3] - above))


def via_at(bottom, upper, x, y, width=0.0, height=0.0, lone=True):
    via(bottom, upper, x - width / 2, y - height / 2, x + width / 2, y + height / 2, lone)


def pcell(name, x, y, **parameters):
    """One of the kit's devices, placed with its own origin at (x, y)."""
    cell = layout.create_cell(name, "SG13_dev", parameters)
    target[-1].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return cell


def mos(device, x, y, finger, length, stripes, gates, bands, bars, reach=(0.0, 0.0), ties=None, dummy=None):
    """A multi-finger kit device with its lower-left Activ corner at (x, y). stripes names the net of each
    source or drain stripe, gates that of each finger. Each stripe goes up to the Metal2 band of its net,
    bands being {net: (y1, y2)} from the device's origin; a band may lie beyond the fingers, and the stripe then
    runs out to it. bars is {gate net: (side, level)}: each finger of that net gets a contact on its poly beyond
    the Activ on that side, joined by a Metal1 bar at that level. The end fingers on the net dummy are tied each to
    its outer stripe. ties is {net: y}: those stripes run straight out to a tap at y from the device's origin.
    Returns each bar's box."""
    pitch = length + 0.38
    pcell(device, x, y, w=f"{finger * len(gates):.3f}u", l=f"{length:.3f}u", ng=str(len(gates)))
    left, right = x - reach[0], x + 0.3 + len(gates) * pitch + reach[1]
    for net, (y1, y2) in bands.items():
        rect("Metal2", left, y + y1, right, y + y2)
    for index, net in enumerate(stripes):
        if net not in bands:
            continue
        xs = x + 0.15 + index * pitch
        y1, y2 = bands[net]
        rect("Metal1", xs - 0.13, y + min(y1, 0), xs + 0.13, y + max(y2, finger))
        via("Metal1", "Metal2", xs - 0.13, y + y1, xs + 0.13, y + y2)
    for net, reach_y in (ties or {}).items():
        for index, stripe in enumerate(stripes):
            if stripe == net:
                xs = x + 0.15 + index * pitch
                rect("Metal1", xs - 0.08, y + min(reach_y, 0), xs + 0.08, y + max(reach_y, finger))
    found = {}
    for net, (side, level) in bars.items():
        yc = finger + 0.33 + level * 0.5 if side == "top" else -0.33 - level * 0.5
        indices = [index for index, gate in enumerate(gates) if gate == net]
        for index in indices:
            x1 = x + 0.34 + index * pitch
            rect("GatPoly", x1, y + (finger if side == "top" else 0), x1 + length,
                 y + yc + (0.15 if side == "top" else -0.15))
            cuts("Cont", 0.16, 0.18, x1 + 0.07, y + yc - 0.08, x1 + length - 0.07, y + yc + 0.08)
        spans = [(x + 0.36 + index * pitch, x + 0.32 + index * pitch + length) for index in indices]
        if net == dummy:
            spans = []
            for index in indices:
                xs = x + 0.15 + (0 if index == 0 else len(gates)) * pitch
                gate = x + 0.36 + index * pitch, x + 0.32 + index * pitch + length
                rect("Metal1", xs - 0.08, y + min(yc, finger), xs + 0.08, y + max(yc, 0))
                spans.append((min(xs - 0.08, gate[0]), max(xs + 0.08, gate[1])))
        else:
            spans = [(min(span[0] for span in spans), max(span[1] for span in spans))]
        for x1, x2 in spans:
            rect("Metal1", x1, y + yc - 0.13, x2, y + yc + 0.13)
        found[net] = (spans[0][0], y + yc - 0.13, spans[-1][1], y + yc + 0.13)
    return found


def tap(device, x, y, width, height):
    """A substrate or well tie of the kit, Activ from (x, y)."""
    pcell(device, x, y, w=f"{width:.3f}u", l=f"{height:.3f}u")


# main capacitor array
# F and G are Cf and Cg of the half on OUTP (SP, AP), f and g those of the half on OUTN, D a dummy on VSS
ARRAY = [
    "D D D D D D D D D D",
    "D G g g G G g g G D",
    "D G g g G G g g G D",
    "D F f f F F f f F D",
    "D G g g G G g g G D",
    "D G g g G G g g G D",
    "D D D D D D D D D D",
]
# columns leave room in their gaps for the summing nodes to drop; rows need only the plate spacing
PITCH, ROW_PITCH = 16.0, 14.7
UNIT = 12.86
PLATE = UNIT + 1.2
CENTRE = PLATE / 2
ROWS = len(ARRAY)
COLUMNS = len(ARRAY[0].split())
WIDTH = COLUMNS * PITCH - (PITCH - PLATE)
MIDDLE_ROW = ROWS // 2
# in each pair of Cg rows the plate-A chain of a half runs through its units of one row, and its units of the other
# row join the unit beside them across the gap. AP takes the inner rows, where its longer chains get the shorter riser
CHAIN_ROWS = {"P": (2, ROWS - 3), "N": (1, ROWS - 2)}
# plate-A Vmim from the MIM edge, each 0.36 um inside it and 0.42 um from the next
PLATE_VIAS = (0.57, 1.41)


def kind(column, row):
    return ARRAY[ROWS - 1 - row].split()[column]


def unit_origin(column, row):
    return column * PITCH, row * ROW_PITCH


def mim(x, y, vias, unit=UNIT):
    """A unit capacitor, its Metal5 plate at (x, y). The top plate takes TopMetal1 only over the vias given."""
    rect("Metal5", x, y, x + unit + 1.2, y + unit + 1.2)
    rect("MIM", x + 0.6, y + 0.6, x + 0.6 + unit, y + 0.6 + unit)
    for vx, vy in vias:
        vmim(x + vx, y + vy)


def vmim(x, y):
    rect("Vmim", x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def centre_patch(x, y, unit=UNIT):
    """The top plate's TopMetal1 is kept to the middle of the unit, well inside the MIM edge, so it has almost
    no fringe to the bottom plate's Metal5 rim; over the whole plate it would add about 1 fF per unit."""
    c = unit / 2 + 0.6
    mim(x, y, [(c + i * 1.26, c + j * 1.26) for i in (-1, 0, 1) for j in (-1, 0, 1)], unit)
    rect("TopMetal1", x + c - 1.89, y + c - 1.89, x + c + 1.89, y + c + 1.89)


def dummy(x, y, side, unit=UNIT, along=3.0):
    """A dummy unit; its top plate is tied to its own Metal5 plate beyond the MIM edge on the side given, at a
    distance along that edge."""
    edge, plate = 0.6 + unit, unit + 1.2
    spots = [(along + i * 1.26, edge - 0.76 - j * 1.26) for i in (-0.5, 0.5) for j in (0, 1)]
    tab = (along - 1.0, edge - 2.65, along + 1.0, plate + 1.45)
    via_spot = (along, plate + 0.8)
    turn = {"top": lambda px, py: (px, py), "bottom": lambda px, py: (px, plate - py),
            "left": lambda px, py: (plate - py, px), "right": lambda px, py: (py, plate - px)}[side]
    mim(x, y, [turn(*spot) for spot in spots], unit)
    (ax, ay), (bx, by) = turn(tab[0], tab[1]), turn(tab[2], tab[3])
    rect("TopMetal1", x + ax, y + ay, x + bx, y + by)
    vx, vy = turn(*via_spot)
    rect("Metal5", x + min(ax, bx), y + min(ay, by), x + max(ax, bx), y + max(ay, by))
    via_at("Metal5", "TopMetal1", x + vx, y + vy)


def chain_row(half, row):
    """The row whose units carry the plate-A chain of a half, in the pair of Cg rows that holds a row."""
    return CHAIN_ROWS[half][0 if row < MIDDLE_ROW else 1]


def chain_y(half, row):
    """Height of that chain. It runs 1.5 um off the unit centre, away from the middle row, so that the inner
    chains stay beyond Magic's 8 um side halo from the Cf row and the summing-node tracks."""
    row = chain_row(half, row)
    return row * ROW_PITCH + CENTRE + (1.5 if row > MIDDLE_ROW else -1.5)


def partner(row):
    """The other row of a pair of Cg rows."""
    return {1: 2, 2: 1, ROWS - 3: ROWS - 2, ROWS - 2: ROWS - 3}[row]


def chains():
    """Each plate-A chain from its switches outward, {(half, chain height): [(column, near gap, far gap)]}. A unit
    of the chain row lands in the column gap toward the switches and, unless it ends the chain, in the gap beyond,
    its own top plate carrying the chain between the two; neighbours of one half share the gap between them."""
    found = {}
    for row in range(1, ROWS - 1):
        for half in "PN":
            if row == MIDDLE_ROW or chain_row(half, row) != row:
                continue
            columns = [column for column in range(COLUMNS) if kind(column, row) in ("G" if half == "P" else "g")]
            columns.sort(reverse=half == "N")
            stops = []
            for index, column in enumerate(columns):
                near, far = gap_centre(column - 1), gap_centre(column)
                if half == "N":
                    near, far = far, near
                stops.append((column, near, far if index < len(columns) - 1 else None))
            found[half, chain_y(half, row)] = stops
    return found


def main_array():
    c = CENTRE
    middle = MIDDLE_ROW * ROW_PITCH
    track = {"SP": middle + c + 4.5, "SN": middle + c - 4.5, "OUTP": middle + c - 3.5, "OUTN": middle + c + 3.5}
    landings = chains()
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = unit_origin(column, row)
            unit = kind(column, row)
            if unit == "D":
                side = "top" if row == ROWS - 1 else "bottom" if row == 0 else "left" if column == 0 else "right"
                dummy(x, y, side, along=PLATE - 3.0 if side in ("top", "bottom") else 3.0)
                continue
            half = "P" if unit in "FG" else "N"
            if unit in "Ff":
                # top plate up to its summing-node track from a via in the middle of the unit, where the via has
                # no fringe to the rim of the bottom plate; bottom plate down to its output track
                centre_patch(x, y)
                via_at("TopMetal1", "TopMetal2", x + c, y + c)
                rect("TopMetal2", x + c - 1.0, y + c, x + c + 1.0, track["S" + half])
                via("Metal4", "Metal5", x + c - 3, track["OUT" + half] - 0.5, x + c + 3, track["OUT" + half] + 0.5)
                continue
            via("Metal4", "Metal5", x + c - 3, y + c - 0.5, x + c + 3, y + c + 0.5)
            if chain_row(half, row) == row:
                # a TopMetal1 tab from each landing gap to two Vmim inside the plate
                level = chain_y(half, row)
                _, near, far = next(stop for stop in landings[half, level] if stop[0] == column)
                spots = []
                for gap in (near, far) if far else (near,):
                    inward = 1 if gap < x + c else -1
                    edge = x + c - inward * UNIT / 2
                    spots += [(edge + inward * step - x, level - y) for step in PLATE_VIAS]
                    end = edge + inward * (PLATE_VIAS[-1] + 0.63)
                    rect("TopMetal1", min(gap, end), level - 0.82, max(gap, end), level + 0.82)
                mim(x, y, spots)
                continue
            # the bridge over the gap to the unit of the chain row, two Vmim on each side
            toward = 1 if partner(row) > row else -1
            edge = y + c + toward * UNIT / 2
            other = edge + toward * (ROW_PITCH - UNIT)
            mim(x, y, [(c, edge - toward * step - y) for step in PLATE_VIAS])
            for step in PLATE_VIAS:
                vmim(x + c, other + toward * step)
            ends = (edge - toward * (PLATE_VIAS[-1] + 0.63), other + toward * (PLATE_VIAS[-1] + 0.63))
            rect("TopMetal1", x + c - 0.82, min(ends), x + c + 0.82, max(ends))

    # dummy ring, one Metal5 sheet
    top_edge = (ROWS - 1) * ROW_PITCH
    rect("Metal5", 0, 0, WIDTH, PLATE)
    rect("Metal5", 0, top_edge, WIDTH, top_edge + PLATE)
    rect("Metal5", 0, 0, PLATE, top_edge + PLATE)
    rect("Metal5", WIDTH - PLATE, 0, WIDTH, top_edge + PLATE)

    # plate-A chains on TopMetal2, landing in the column gaps
    # over a MIM, Magic reads about 0.3 fF from a TopVia2 to the bottom plate, so no landing lies on a plate
    for (half, level), stops in landings.items():
        last = X_A if half == "P" else mirror(X_A)
        for gap in sorted({gap for stop in stops for gap in stop[1:] if gap}):
            via_at("TopMetal1", "TopMetal2", gap, level)
        for _, near, far in stops:
            if near != last:
                rect("TopMetal2", min(last, near) - 1, level - 1, max(last, near) + 1, level + 1)
            last = far

    # at the switches, the riser that joins the two chains of a half
    for half in "PN":
        levels = [level for name, level in landings if name == half]
        end = X_A if half == "P" else mirror(X_A)
        rect("TopMetal2", end - 1, min(levels) - 1, end + 1, max(levels) + 1)

    # summing-node tracks on TopMetal2, output and VCM tracks on Metal4
    rect("TopMetal2", X_S, track["SP"] - 1, column_centre(8) + 1, track["SP"] + 1)
    rect("TopMetal2", column_centre(2) - 1, track["SN"] - 1, mirror(X_S), track["SN"] + 1)
    rect("Metal4", -0.6, track["OUTP"] - 0.5, column_centre(8) + 3, track["OUTP"] + 0.5)
    rect("Metal4", column_centre(2) - 3, track["OUTN"] - 0.5, mirror(-0.6), track["OUTN"] + 0.5)
    # at the switches the summing node comes down to Metal4 and the output to Metal3, so their verticals differ
    for x, name in ((X_S, "SP"), (mirror(X_S), "SN")):
        via_at("Metal4", "TopMetal2", x, track[name], 0.4, 0.4)
    for x, name in ((-0.4, "OUTP"), (mirror(-0.4), "OUTN")):
        via_at("Metal3", "Metal4", x, track[name], 0.4, 1.0)
        rect("Metal3", min(x, mirror(X_OUT) if x > XC else X_OUT), track[name] - 0.2,
             max(x, mirror(X_OUT) if x > XC else X_OUT), track[name] + 0.2)
    for row in range(1, ROWS - 1):
        if row != MIDDLE_ROW:
            y = row * ROW_PITCH + c
            rect("Metal4", column_centre(0) - 0.5, y - 0.5, column_centre(8) + 3, y + 0.5)
            via_at("Metal3", "Metal4", column_centre(0), y, 0.4, 1.0)
    rect("Metal3", column_centre(0) - 0.2, Y_CAPS - 1.3, column_centre(0) + 0.2, (ROWS - 2) * ROW_PITCH + c + 0.5)

    # the dummy ring to VSS
    via_at("Metal3", "Metal5", 2.0, 2.0, 1.0, 1.0)
    rect("Metal3", 1.8, Y_VSS, 2.2, 2.0)

    # each summing node leaves through a gap between units of the other half, down to the input pair
    for name, gap in (("SP", 2), ("SN", 4)):
        x = gap_centre(gap)
        via_at("TopMetal1", "TopMetal2", x, track[name])
        rect("TopMetal1", x - 0.95, track[name], x + 0.95, middle + c)
        via_at("Metal3", "TopMetal1", x, middle + c)
        rect("Metal3", x - 0.2, -OTA_GAP, x + 0.2, middle + c)


def column_centre(column):
    return column * PITCH + CENTRE


def gap_centre(column):
    """Middle of the gap to the right of a column."""
    return column * PITCH + PLATE + (PITCH - PLATE) / 2


OTA_GAP = 4.0


# switches beside each side of the array, drawn for the OUTP side and mirrored for the other
Y_MIDDLE = MIDDLE_ROW * ROW_PITCH + CENTRE
SWITCHES = [  # name, row, gate, inverse gate, net of the band above the devices, net of the band below
    ("cgi", Y_MIDDLE + 7.97, "P4", "P4B", "A", "S"),
    ("rst1", Y_MIDDLE + 2.37, "P1", "P1B", "S", "OUT"),
    ("rst3", Y_MIDDLE - 3.23, "P3", "P3B", "S", "OUT"),
    ("cgo", Y_MIDDLE - 8.83, "P2", "P2B", "A", "OUT"),
]
# a VSS shield between every two control lines: unshielded, neighbours coupled 70 fF and a fast edge kicked
# the line beside it 0.4 V past its rail
SIGNALS = ["P1", "P1B", "P2", "P2B", "P3", "P3B", "P4", "P4B"]
LINES = [name for index, signal in enumerate(SIGNALS) for name in (signal, f"shield{index}")][:-1] + ["VDRV"]
SHIELDS = [name for name in LINES if name.startswith("shield")]
X_A, X_LINES, X_NTAP, X_PMOS, X_NMOS, X_PTAP, X_OUT, X_S = -22.5, -20.7, -12.3, -10.4, -7.6, -5.7, -4.5, -1.2
X_VSS = -7.5
Y_CAPS, Y_DEV, Y_BUS, Y_VSS = -48.5, -54.5, -66.2, -67.7


def line_x(name):
    return X_LINES + 0.5 * LINES.index(name)


def line_y(name):
    return Y_BUS + 0.6 * LINES.index(name)


def switch_column():
    """Four transmission gates with their n-well on VDRV, the control lines and the verticals of the half. The
    two sides of each gate leave on bands above and below the devices, so they stay 3 um apart."""
    x_out = {"A": X_A, "S": X_S, "OUT": X_OUT}
    reach = {"VDRV": SWITCHES[-1][1] - 2.4}
    for name, y, gate, inverse, above, below in SWITCHES:
        bands = {above: (2.4, 2.8), below: (-0.8, -0.4)}
        mos("pmosHV", X_PMOS, y, 2.0, 0.6, [above, below], [inverse], bands, {inverse: ("top", 2)})
        mos("nmosHV", X_NMOS, y, 2.0, 0.6, [above, below], [gate], bands, {gate: ("bottom", 2)})
        for net, (y1, y2) in bands.items():
            end = x_out[net]
            rect("Metal2", min(end, X_PMOS), y + y1, max(end, X_NMOS + 1.28), y + y2)
            if net == "A":
                via("Metal2", "TopMetal2", X_A - 0.95, y + y1, X_A + 0.95, y + y2)
            else:
                via("Metal2", "Metal4" if net == "S" else "Metal3", end - 0.2, y + y1, end + 0.2, y + y2)
        for net, gate_x, yc in ((inverse, X_PMOS + 0.64, y + 3.33), (gate, X_NMOS + 0.64, y - 1.33)):
            via_at("Metal1", "Metal2", gate_x, yc)
            rect("Metal2", line_x(net) - 0.13, yc - 0.2, gate_x + 0.2, yc + 0.2)
            via_at("Metal2", "Metal3", line_x(net), yc, 0.26, 0.4)
            reach[net] = yc + 0.2

    # wells and ties
    bottom, top_row = SWITCHES[-1][1], SWITCHES[0][1]
    rect("NWell", X_NTAP - 0.24, bottom - 3.44, X_PMOS + 1.9, top_row + 2.62)
    rect("ThickGateOx", X_PMOS - 0.62, bottom - 0.62, X_NMOS + 1.55, top_row + 2.62)
    tap("ntap1", X_NTAP, bottom - 3.2, 1.0, top_row - bottom + 5.5)
    tap("ptap1", X_PTAP, bottom - 3.2, 1.0, top_row - bottom + 5.5)
    via_at("Metal1", "Metal2", X_NTAP + 0.5, bottom - 2.7, 0.6, 0.6)
    rect("Metal2", line_x("VDRV") - 0.13, bottom - 3.0, X_NTAP + 0.8, bottom - 2.4)
    via_at("Metal2", "Metal3", line_x("VDRV"), bottom - 2.7, 0.26, 0.6)
    via_at("Metal1", "Metal2", X_PTAP + 0.5, bottom - 2.7, 0.6, 0.6)
    rect("Metal2", X_VSS - 0.2, bottom - 3.0, X_PTAP + 0.8, bottom - 2.4)
    via_at("Metal2", "Metal3", X_VSS, bottom - 2.7, 0.4, 0.6)

    # verticals: control lines, supplies, the output down to the amplifier
    for name in SHIELDS:
        reach[name] = top_row + 3.6
    for name in LINES:
        low = Y_VSS if name in SHIELDS else line_y(name) - 0.15
        rect("Metal3", line_x(name) - 0.13, low, line_x(name) + 0.13, reach[name])
        via_at("Metal2", "Metal3", line_x(name), line_y(name), 0.26, 0.26, lone=False)
        if name in SHIELDS:
            via_at("Metal2", "Metal3", line_x(name), Y_VSS, 0.26, 0.26, lone=False)
    rect("Metal3", X_VSS - 0.2, Y_VSS, X_VSS + 0.2, bottom - 2.4)
    via_at("Metal2", "Metal3", X_VSS, Y_VSS, 0.4, 1.0)
    rect("Metal3", X_OUT - 0.2, Y_OUT_LINK - 0.5, X_OUT + 0.2, SWITCHES[1][1] + 1.6)
    via_at("Metal3", "Metal4", X_OUT, Y_OUT_LINK, 0.4, 1.0)
    rect("Metal4", X_S - 0.2, Y_MIDDLE - 5.0, X_S + 0.2, top_row - 0.4)


# amplifier, below the array and mirrored about its centre line
XC = WIDTH / 2
YA, YB, YC = -13.5, -26.5, -34.7
Y_OUT_LINK = YC - 3.0

# each row from the centre line outward: device, gap before its Activ, Activ width; the right half mirrors it
ROW_P = [("tail", 0.0, 12.05), ("load", 1.0, 7.44), ("cascode", 1.0, 4.44), ("clamp", 3.24, 5.82),
         ("reference", 3.24, 1.68)]
ROW_N = [("source", 0.5, 19.34), ("cascode", 1.0, 4.44), ("low clamp", 1.0, 3.06), ("bias", 1.0, 8.68)]

# verticals, as distances from the centre line
FOLD, OUT_LINE, LOW_CLAMP_VDD, CLAMP_VSS, VCLH_LINE = 10.03, 27.13, 28.73, 33.83, 29.97


def mirror(x):
    return 2 * XC - x


def inner_edge(row, name):
    """Distance from the centre line to the inner Activ edge of a device of a row."""
    distance = 0.0
    for device, gap, width in row:
        if device == name:
            return distance + gap
        distance += gap + width
    raise KeyError(name)


def place(row, name, side):
    """Left Activ edge of a device, on the left (side -1) or right (side 1) of the centre line."""
    width = dict((device, width) for device, _, width in row)[name]
    inner = inner_edge(row, name)
    return XC + inner if side > 0 else XC - inner - width


def amplifier():
    # input pair: two dummies and ABBA in pairs of fingers, in its own n-well on TAIL
    drain, gate = {"A": "FOLDP", "B": "FOLDN"}, {"A": "SP", "B": "SN"}
    stripes, gates = ["TAIL", "TAIL"], ["TAIL"]
    for unit in "ABBAABBA":
        stripes += [drain[unit], "TAIL"]
        gates += [gate[unit]] * 2
    stripes.append("TAIL")
    gates.append("TAIL")
    width = 0.3 + len(gates) * 0.88
    x0 = XC - width / 2
    bands = {"FOLDP": (0.2, 3.1), "TAIL": (3.5, 6.5), "FOLDN": (6.9, 9.8)}
    bars = mos("pmosHV", x0, YA, 10.0, 0.5, stripes, gates, bands,
               {"SP": ("top", 0), "SN": ("top", 1), "TAIL": ("top", 0)}, dummy="TAIL")
    for side in (x0 - 2.0, x0 + width + 1.0):
        tap("ntap1", side, YA, 1.0, 10.0)
        via("Metal1", "Metal2", side + 0.2, YA + 3.5, side + 0.8, YA + 6.5)
    rect("NWell", x0 - 2.24, YA - 0.62, x0 + width + 2.24, YA + 10.62)
    rect("Metal2", x0 - 2.0, YA + 3.5, x0 + width + 2.0, YA + 6.5)
    rect("Metal2", XC - FOLD - 0.2, YA + 0.2, x0, YA + 3.1)
    rect("Metal2", x0 + width, YA + 6.9, XC + FOLD + 0.2, YA + 9.8)
    for net, end, toward in (("SP", gap_centre(2), 0), ("SN", gap_centre(4), 2)):
        x1, y1, x2, y2 = bars[net]
        xv = x1 + 0.15 if toward == 0 else x2 - 0.15
        via_at("Metal1", "Metal2", xv, (y1 + y2) / 2)
        rect("Metal2", min(xv, end) - 0.2, (y1 + y2) / 2 - 0.2, max(xv, end) + 0.2, (y1 + y2) / 2 + 0.2)
        via_at("Metal2", "Metal3", end, (y1 + y2) / 2, 0.4, 0.4)
        rect("Metal3", end - 0.2, (y1 + y2) / 2 - 0.2, end + 0.2, -OTA_GAP)

    # tail, loads and p cascodes on VDD, the high clamps each in a well on its own output, the clamp reference
    tie = 9.5
    mos("pmosHV", XC - 12.05, YB, 8.0, 2.0, ["VDD", "TAIL"] * 5 + ["VDD"], ["VBP"] * 10, {"TAIL": (0.5, 7.5)},
        {"VBP": ("bottom", 0)}, ties={"VDD": tie})
    for side in (-1, 1):
        p = side < 0
        load, out = ("LOADP", "OUTP") if p else ("LOADN", "OUTN")
        x_load, x_cascode, clamp = (place(ROW_P, name, side) for name in ("load", "cascode", "clamp"))
        mos("pmosHV", x_load, YB, 8.0, 2.0, ["VDD", load] * 2 if p else [load, "VDD"] * 2, ["VBP"] * 3,
            {load: (0.5, 7.5)}, {"VBP": ("bottom", 0)}, ties={"VDD": tie})
        mos("pmosHV", x_cascode, YB, 6.0, 1.0, [out, load] * 2 if p else [load, out] * 2, ["VBPC"] * 3,
            {out: (0.2, 2.8), load: (3.2, 5.8)}, {"VBPC": ("bottom", 1)})
        if p:
            rect("Metal2", x_cascode + 4.4, YB + 3.2, x_load + 0.1, YB + 5.8)
        else:
            rect("Metal2", x_load + 7.3, YB + 3.2, x_cascode + 0.1, YB + 5.8)
        mos("pmosHV", clamp, YB, 8.0, 1.0, [out, "VSS", out, "VSS", out], ["VCLH"] * 4, {"VSS": (0.5, 7.5)},
            {"VCLH": ("bottom", 2)}, ties={out: tie})
        tap("ntap1", clamp, YB + 9.0, 5.82, 1.0)
        rect("NWell", clamp - 0.62, YB - 0.62, clamp + 6.44, YB + 10.24)
        x_out = XC + side * OUT_LINE
        rect("Metal1", min(clamp + 5.7, x_out), YB + 9.08, max(clamp + 0.12, x_out), YB + 9.92)
        via_at("Metal1", "Metal3", x_out, YB + 9.5, 0.4, 0.6)
        band_end = x_cascode if p else x_cascode + 4.44
        rect("Metal2", min(band_end, x_out - 0.2), YB + 0.2, max(band_end, x_out + 0.2), YB + 2.8)
        via_at("Metal2", "Metal3", x_out, YB + 1.5, 0.4, 2.0)
        x_vss = XC + side * CLAMP_VSS
        via_at("Metal2", "Metal3", x_vss, YB + 4.0, 0.4, 2.0)
        rect("Metal3", x_vss - 0.2, Y_VSS, x_vss + 0.2, YB + 5.0)
        via_at("Metal2", "Metal3", x_vss, Y_VSS, 0.4, 1.0)
        via_at("Metal1", "Metal3", x_vss, YC - 1.0, 0.4, 0.6)
    edge = inner_edge(ROW_P, "clamp") - 3.24
    tap("ntap1", XC - edge, YB + 9.0, 2 * edge, 1.0)
    rect("NWell", XC - edge - 0.62, YB - 0.62, XC + edge + 0.62, YB + 10.24)
    x12 = place(ROW_P, "reference", 1)
    mos("pmosHV", x12, YB, 8.0, 1.0, ["VDRV", "VCLH"], ["VCLH"], {}, {"VCLH": ("bottom", 2)}, ties={"VDRV": tie})
    rect("Metal1", x12 + 0.36, YB - 1.46, x12 + 1.61, YB - 1.20)
    rect("Metal1", x12 + 1.45, YB - 1.46, x12 + 1.61, YB)
    tap("ntap1", x12, YB + 9.0, 1.68, 1.0)
    rect("NWell", x12 - 0.62, YB - 0.62, x12 + 2.3, YB + 10.24)
    rect("Metal1", XC - 20.2, YB - 0.46, XC + 20.2, YB - 0.20)
    rect("Metal1", XC - 25.6, YB - 0.96, XC + 25.6, YB - 0.70)
    rect("Metal1", place(ROW_P, "clamp", -1) + 0.26, YB - 1.46, x12 + 1.0, YB - 1.20)
    for x in (XC - 4.0, XC + 4.0):
        via_at("Metal2", "Metal3", x, YA + 5.0, 1.0, 2.6)
        via_at("Metal2", "Metal3", x, YB + 4.0, 1.0, 6.6)
        rect("Metal3", x - 0.5, YB + 1.0, x + 0.5, YA + 6.0)

    # n folding sources, n cascodes and low clamps, the clamp reference's bias
    for side in (-1, 1):
        p = side < 0
        fold, out = ("FOLDP", "OUTP") if p else ("FOLDN", "OUTN")
        x_source, x_cascode, x_low = (place(ROW_N, name, side) for name in ("source", "cascode", "low clamp"))
        mos("nmosHV", x_source, YC, 4.0, 2.0, ["VSS", fold] * 4 + ["VSS"], ["CMFB"] * 8, {fold: (2.2, 3.8)},
            {"CMFB": ("top", 0)}, ties={"VSS": -1.0})
        mos("nmosHV", x_cascode, YC, 6.0, 1.0, [out, fold] * 2 if p else [fold, out] * 2, ["VBNC"] * 3,
            {out: (0.2, 1.8), fold: (2.2, 3.8)}, {"VBNC": ("top", 0)})
        mos("nmosHV", x_low, YC, 4.0, 1.0, [out, "VDD", out], ["VBNC"] * 2, {out: (0.2, 1.8), "VDD": (2.2, 3.8)},
            {"VBNC": ("top", 4)})
        if p:
            rect("Metal2", x_cascode + 4.3, YC + 2.2, x_source + 0.2, YC + 3.8)
            rect("Metal2", x_low + 2.9, YC + 0.2, x_cascode + 0.2, YC + 1.8)
        else:
            rect("Metal2", x_source + 19.2, YC + 2.2, x_cascode + 0.2, YC + 3.8)
            rect("Metal2", x_cascode + 4.3, YC + 0.2, x_low + 0.2, YC + 1.8)
        x_fold = XC + side * FOLD
        y_pair = YA + 1.65 if p else YA + 8.35
        via_at("Metal2", "Metal3", x_fold, y_pair, 0.4, 2.9)
        via_at("Metal2", "Metal3", x_fold, YC + 3.0, 0.4, 1.6)
        rect("Metal3", x_fold - 0.2, YC + 2.5, x_fold + 0.2, y_pair)
        x_out = XC + side * OUT_LINE
        via_at("Metal2", "Metal3", x_out, YC + 1.0, 0.4, 1.6)
        rect("Metal3", x_out - 0.2, Y_DEV + 2.6, x_out + 0.2, YB + 9.8)
        via_at("Metal3", "Metal4", x_out, Y_OUT_LINK, 0.4, 1.0)
        x_switches = X_OUT if p else mirror(X_OUT)
        rect("Metal4", min(x_out, x_switches), Y_OUT_LINK - 0.5, max(x_out, x_switches), Y_OUT_LINK + 0.5)
        x_vdd = XC + side * LOW_CLAMP_VDD
        via_at("Metal2", "Metal3", x_vdd, YC + 3.0, 0.4, 1.6)
        # VDD for the low clamp climbs over the output's tap link
        x_tap = XC + side * 25.5
        rect("Metal3", x_vdd - 0.2, Y_DEV - 0.1, x_vdd + 0.2, YB + 10.7)
        via_at("Metal2", "Metal3", x_vdd, YB + 10.5, 0.4, 0.4)
        via_at("Metal1", "Metal2", x_tap, YB + 9.5, 0.4, 0.6)
        rect("Metal2", x_tap - 0.2, YB + 9.2, x_tap + 0.2, YB + 10.7)
        rect("Metal2", min(x_vdd, x_tap) - 0.2, YB + 10.3, max(x_vdd, x_tap) + 0.2, YB + 10.7)
    rect("Metal1", XC - 19.5, YC + 4.2, XC + 19.5, YC + 4.46)
    low = place(ROW_N, "low clamp", -1)
    rect("Metal1", low + 0.31, YC + 6.2, mirror(low + 0.31), YC + 6.46)
    x13 = place(ROW_N, "bias", 1)
    mos("nmosHV", x13, YC, 1.0, 8.0, ["VCLH", "VSS"], ["VBN"], {"VCLH": (0.2, 0.8)}, {"VBN": ("top", 0)},
        reach=(0.6, 0.0), ties={"VSS": -1.0})
    x_vclh = XC + VCLH_LINE
    via_at("Metal2", "Metal3", x_vclh, YC + 0.5, 0.4, 0.6)
    rect("Metal3", x_vclh - 0.2, YC + 0.3, x_vclh + 0.2, YB - 1.0)
    via_at("Metal1", "Metal3", x_vclh, YB - 1.33, 0.4, 0.26)
    tap("ptap1", XC - CLAMP_VSS - 1.2, YC - 1.5, x13 + 8.68 - XC + CLAMP_VSS + 1.2, 1.0)
    rect("ThickGateOx", low - 0.27, YC - 0.52, x13 + 8.68 + 0.27, YC + 6.52)
    rect("ThickGateOx", XC - edge - 0.62, YB - 0.62, XC + edge + 0.62, YB + 8.62)


# common-mode feedback: its capacitors in a row with end dummies, its switches in a row below
CMFB_UNIT, CMFB_PITCH = 8.11, 11.5
CMFB_ROW = ["D", "CcP", "CcN", "CsP", "CsN", "CcN", "CcP", "D"]
CMFB_PLATES = {"CcP": ("CMFB", "OUTP"), "CcN": ("CMFB", "OUTN"), "CsP": ("SBP", "SAP"), "CsN": ("SBN", "SAN")}
CMFB_SWITCHES = [  # from the centre outward: device, gate, the two nets, for the OUTP side; the other is mirrored
    ("nmosHV", "P1", "SB", "CMFB"), ("nmosHV", "P3", "SB", "CMFB"), ("nmosHV", "P2", "SB", "VBN"),
    ("nmosHV", "P4", "SB", "VBN"), ("nmosHV", "P1", "SA", "OUT"), ("nmosHV", "P3", "SA", "OUT"),
    ("nmosHV", "P2", "SA", "VCM"), ("nmosHV", "P4", "SA", "VCM"), ("pmosHV", "P1B", "SA", "OUT"),
    ("pmosHV", "P3B", "SA", "OUT"), ("pmosHV", "P2B", "SA", "VCM"), ("pmosHV", "P4B", "SA", "VCM"),
]
BANDS = {"SB": (1.0, 1.4), "VBN": (1.8, 2.2), "CMFB": (2.6, 3.0), "SA": (1.0, 1.4), "VCM": (1.8, 2.2), "OUT": (2.6, 3.0)}


def switch_offset(index):
    """Distance from the centre line to the inner Activ edge of a switch of the row."""
    return 2.36 + 2.0 * index + (0.88 if index >= 8 else 0.0)


def cmfb():
    plate = CMFB_UNIT + 1.2
    c = plate / 2
    left = XC - (7 * CMFB_PITCH + plate) / 2
    drop = Y_CAPS + c
    for index, unit in enumerate(CMFB_ROW):
        x = left + index * CMFB_PITCH
        if unit == "D":
            dummy(x, Y_CAPS, "left" if index == 0 else "right", CMFB_UNIT)
            x_via = x + plate - 0.9 if index == 0 else x + 0.9
            x_vss = XC - CLAMP_VSS if index == 0 else XC + CLAMP_VSS
            via_at("Metal3", "Metal5", x_via, Y_CAPS + 8.0, 0.6, 0.6)
            rect("Metal3", min(x_via, x_vss), Y_CAPS + 7.8, max(x_via, x_vss), Y_CAPS + 8.2)
            continue
        centre_patch(x, Y_CAPS, CMFB_UNIT)
        top_net, bottom_net = CMFB_PLATES[unit]
        if top_net == "CMFB":
            via_at("TopMetal1", "TopMetal2", x + c, drop)
        else:
            # the sampling plate's top leaves through the gap on its outer side
            gap = x - (CMFB_PITCH - plate) / 2 if unit == "CsP" else x + plate + (CMFB_PITCH - plate) / 2
            rect("TopMetal1", min(gap, x + c), drop - 0.82, max(gap, x + c), drop + 0.82)
            via_at("Metal4", "TopMetal1", gap, drop)
            target = XC - 6.0 if unit == "CsP" else XC + 6.0
            rect("Metal4", min(gap, target) - 0.2, drop - 0.2, max(gap, target) + 0.2, drop + 0.2)
            via_at("Metal3", "Metal4", target, drop, 0.4, 0.4)
            rect("Metal3", target - 0.2, Y_DEV + 1.0, target + 0.2, drop)
            via_at("Metal2", "Metal3", target, Y_DEV + 1.2, 0.4, 0.4)
        y_bottom = {"OUTP": 1.5, "OUTN": 3.5, "SAP": 5.5, "SAN": 5.5}[bottom_net]
        via("Metal4", "Metal5", x + c - 2.0, Y_CAPS + y_bottom - 0.4, x + c + 2.0, Y_CAPS + y_bottom + 0.4)
        if bottom_net.startswith("SA"):
            target = XC - 14.0 if unit == "CsP" else XC + 14.0
            rect("Metal4", min(x + c, target) - 0.2, Y_CAPS + 5.2, max(x + c, target) + 0.2, Y_CAPS + 5.8)
            via_at("Metal3", "Metal4", target, Y_CAPS + 5.5, 0.4, 0.6)
            rect("Metal3", target - 0.2, Y_DEV + 1.0, target + 0.2, Y_CAPS + 5.5)
            via_at("Metal2", "Metal3", target, Y_DEV + 1.2, 0.4, 0.4)
    first, last = left + CMFB_PITCH + c, left + 6 * CMFB_PITCH + c
    rect("TopMetal2", first - 1.0, drop - 1.0, last + 1.0, drop + 1.0)
    rect("Metal4", first - 3.0, Y_CAPS + 1.0, last + 3.0, Y_CAPS + 2.0)
    rect("Metal4", XC - OUT_LINE + 1.0, Y_CAPS + 3.0, XC + OUT_LINE + 0.3, Y_CAPS + 4.0)
    via_at("Metal3", "Metal4", XC - OUT_LINE, Y_CAPS + 1.5, 0.4, 1.0)
    via_at("Metal3", "Metal4", XC + OUT_LINE, Y_CAPS + 3.5, 0.4, 1.0)
    via_at("Metal3", "TopMetal2", XC, drop, 0.4, 0.4)
    rect("Metal3", XC - 0.2, Y_DEV + 2.6, XC + 0.2, YC + 4.33)
    via_at("Metal1", "Metal3", XC, YC + 4.33, 0.4, 0.26)
    via_at("Metal2", "Metal3", XC, Y_DEV + 2.8, 0.4, 0.4)

    # switches, the outer four of each side being the p halves of the gates to VCM and the output
    for side in (-1, 1):
        half = "P" if side < 0 else "N"
        for index, (device, gate, first_net, second_net) in enumerate(CMFB_SWITCHES):
            nets = [net + half if net in ("SB", "SA", "OUT") else net for net in (first_net, second_net)]
            inner = XC + side * switch_offset(index)
            x = inner if side > 0 else inner - 1.28
            mos(device, x, Y_DEV, 0.5, 0.6, nets, [gate], {net: BANDS[raw] for net, raw in
                zip(nets, (first_net, second_net))}, {gate: ("bottom", 0)})
            via_at("Metal1", "Metal3", x + 0.64, Y_DEV - 0.33, 0.26, 0.26)
            rect("Metal3", x + 0.51, line_y(gate), x + 0.77, Y_DEV - 0.33)
            via_at("Metal2", "Metal3", x + 0.64, line_y(gate), 0.26, 0.26, lone=False)
        for raw, (y1, y2) in BANDS.items():
            net = raw + half if raw in ("SB", "SA", "OUT") else raw
            if raw in ("SB", "VBN", "CMFB"):
                span = (switch_offset(0), switch_offset(3) + 1.28)
            else:
                span = (switch_offset(4), switch_offset(11) + 1.28)
            x1, x2 = XC + side * span[0], XC + side * span[1]
            if raw == "OUT":
                x2 = XC + side * (OUT_LINE + 0.2)
            if raw in ("VBN", "CMFB"):
                x1 = XC
            rect("Metal2", x1, Y_DEV + y1, x2, Y_DEV + y2)
        via_at("Metal2", "Metal3", XC + side * OUT_LINE, Y_DEV + 2.8, 0.4, 0.4)
        x_vcm = XC + side * 16.0
        via_at("Metal2", "Metal4", x_vcm, Y_DEV + 2.0, 0.4, 0.4)
        rect("Metal3", x_vcm - 0.2, Y_DEV + 2.0, x_vcm + 0.2, Y_CAPS - 1.0)
        via_at("Metal3", "Metal4", x_vcm, Y_CAPS - 1.0, 0.4, 0.6)
        ntap = XC + side * 28.7
        tap("ntap1", ntap - 0.5, Y_DEV - 0.5, 1.0, 1.5)
        rect("NWell", XC + side * 29.44, Y_DEV - 0.74, XC + side * (switch_offset(8) - 0.62), Y_DEV + 1.24)
        via_at("Metal1", "Metal3", XC + side * LOW_CLAMP_VDD, Y_DEV + 0.25, 0.4, 0.6)

    # the middle pair: dummy switches on CMFB that take back its charge
    for x, gate in ((XC - 1.64, "P1B"), (XC + 0.36, "P3B")):
        mos("nmosHV", x, Y_DEV, 0.5, 0.6, ["CMFB", "CMFB"], [gate], {"CMFB": BANDS["CMFB"]}, {gate: ("bottom", 0)})
        via_at("Metal1", "Metal3", x + 0.64, Y_DEV - 0.33, 0.26, 0.26)
        rect("Metal3", x + 0.51, line_y(gate), x + 0.77, Y_DEV - 0.33)
        via_at("Metal2", "Metal3", x + 0.64, line_y(gate), 0.26, 0.26, lone=False)
    rect("ThickGateOx", XC - switch_offset(11) - 1.9, Y_DEV - 0.62, XC + switch_offset(11) + 1.9, Y_DEV + 1.12)
    tap("ptap1", XC - switch_offset(7) - 1.28, Y_DEV - 2.0, 2 * (switch_offset(7) + 1.28), 1.0)
    via_at("Metal1", "Metal3", XC, Y_DEV - 1.5, 0.4, 0.6)
    rect("Metal3", XC - 0.2, Y_VSS, XC + 0.2, Y_DEV - 1.5)
    via_at("Metal2", "Metal3", XC, Y_VSS, 0.4, 1.0)

    # bias lines to the amplifier: VCM from the array, VBN to the clamp reference
    rect("Metal4", column_centre(0) - 0.3, Y_CAPS - 1.3, XC + 16.2, Y_CAPS - 0.7)
    via_at("Metal3", "Metal4", column_centre(0), Y_CAPS - 1.0, 0.4, 0.6)
    via_at("Metal2", "Metal4", XC + 4.0, Y_DEV + 2.0, 0.4, 0.4)
    rect("Metal3", XC + 3.8, Y_DEV + 2.0, XC + 4.2, Y_CAPS - 2.2)
    via_at("Metal3", "Metal4", XC + 4.0, Y_CAPS - 2.2, 0.4, 0.6)
    x_vbn = place(ROW_N, "bias", 1) + 7.63
    rect("Metal4", XC + 3.8, Y_CAPS - 2.5, x_vbn + 0.2, Y_CAPS - 1.9)
    via_at("Metal3", "Metal4", x_vbn, Y_CAPS - 2.2, 0.4, 0.6)
    rect("Metal3", x_vbn - 0.2, Y_CAPS - 2.2, x_vbn + 0.2, YC + 1.33)
    via_at("Metal1", "Metal3", x_vbn, YC + 1.33, 0.4, 0.26)


def control_bus():
    for name in LINES:
        rect("Metal2", X_LINES - 0.2, line_y(name) - 0.15, mirror(X_LINES) + 0.2, line_y(name) + 0.15)
    rect("Metal2", X_VSS - 0.3, Y_VSS - 0.5, mirror(X_VSS) + 0.3, Y_VSS + 0.5)
    rect("Metal2", X_LINES - 0.3, Y_VSS - 0.25, mirror(X_LINES) + 0.3, Y_VSS + 0.25)
    via_at("Metal2", "Metal3", 2.0, Y_VSS, 0.4, 1.0)
    # VDRV up to the clamp reference's well
    x_vdrv = place(ROW_P, "reference", 1) + 1.24
    via_at("Metal2", "Metal3", x_vdrv, line_y("VDRV"), 0.4, 0.26, lone=False)
    rect("Metal3", x_vdrv - 0.2, line_y("VDRV"), x_vdrv + 0.2, YB + 9.5)
    via_at("Metal1", "Metal3", x_vdrv, YB + 9.5, 0.4, 0.6)


PORTS = [  # name, layer, x, y
    ("VDD", "Metal1", XC, YB + 9.5), ("VSS", "Metal2", XC, Y_VSS), ("VDRV", "Metal2", XC, line_y("VDRV")),
    ("SP", "Metal3", gap_centre(2), -3.8), ("SN", "Metal3", gap_centre(4), -3.8),
    ("OUTP", "Metal3", X_OUT, 0.0), ("OUTN", "Metal3", mirror(X_OUT), 0.0),
    ("AP", "TopMetal2", X_A, Y_MIDDLE), ("AN", "TopMetal2", mirror(X_A), Y_MIDDLE),
    ("VCM", "Metal3", column_centre(0), -10.0),
    ("VBP", "Metal1", XC, YB - 0.33), ("VBPC", "Metal1", XC, YB - 0.83), ("VBNC", "Metal1", XC, YC + 6.33),
    ("VBN", "Metal1", place(ROW_N, "bias", 1) + 3.6, YC + 1.33),
] + [(name, "Metal2", XC, line_y(name)) for name in SIGNALS]


def main():
    main_array()
    column = layout.create_cell("lilcap_switches")
    target.append(column)
    switch_column()
    target.pop()
    top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(pya.DTrans.M90, WIDTH, 0)))
    amplifier()
    cmfb()
    control_bus()
    for name, layer, x, y in PORTS:
        label(layer, name, x, y)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/lilcap_core.gds")


if __name__ == "__main__":
    main()

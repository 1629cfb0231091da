import sys
from pathlib import Path

import klayout.db as db

CELL = "sar_cdac_array"

# LAYERS
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABEL = {MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# GRID
# Sites are counted from the dummy ring: rows 0 and 69 and columns 0 and 33 are dummies.
ROWS, COLUMNS = 68, 32
SIDE = 1.5  # capm square of the unit
PITCH_X = 3.35
PITCH_Y = 3.0

# Every capm must keep 1.34 um from any met3 of another plate (Magic's capm.11). The bottom
# plate therefore grows only by the 0.14 um enclosure, plus a 0.46 um tab on the right that
# carries the via2 of the bottom plate (or the via3 that ties a dummy's plates to VSS).
PLATE = (-0.14, -0.14, SIDE + 0.46, SIDE + 0.14)
TAB_VIA_X = SIDE + 0.16
CENTRE = SIDE / 2

# Five met2 tracks run under each row of plates, within reach of a via2 in the tab.
TRACKS = [CENTRE + 0.35 * k for k in (-2, -1, 0, 1, 2)]
TRACK_ORDER = (1, 3, 2, 0, 4)

# Top-plate strip: two via3 on each capm, met4 only over the middle of the capm.
STRIP = (CENTRE - 0.2, CENTRE + 0.2)
BUS_PITCH, BUS_WIDTH = 0.8, 0.4
LINE_PITCH = 0.35


def site(row, column):
    """Lower left of the capm at a site of the full grid, dummies included."""
    return column * PITCH_X, row * PITCH_Y


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def via2(cell, x, y):
    """via2 with its met2 landing, longer along x for the two-edge enclosure."""
    square(cell, VIA2, x, y, 0.1)
    box(cell, MET2, x - 0.185, y - 0.14, x + 0.185, y + 0.14)


# GROUPS
# One side's groups in units. Bits 9 to 0 and E are sampled; T5 to T0 and D are trim and dither.
SIZES = {"9": 512, "8": 256, "7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "E": 1,
         "T5": 32, "T4": 16, "T3": 8, "T2": 4, "T1": 2, "T0": 1, "D": 1}
PARTNER = {"E": "0", "D": "T0"}  # single units placed point-symmetric to each other

# The 16 P sites of the rows next to the centre, left to right. The N sites of a row take the
# mirror image, so each half row holds five groups of the two sides, one for each track.
LSB_ROW = ["4"] * 8 + ["E", "3", "2", "3", "1", "3", "2", "3"]
TRIM_ROW = ["T4"] * 8 + ["D", "T3", "T2", "T3", "T1", "T3", "T2", "T3"]


def side_of(column):
    """Columns go P N N P in every group of four, so both sides have their centroid in the middle."""
    return "P" if column % 4 in (0, 3) else "N"


def n_column(column):
    """The N site that takes the group of the P site in this column, mirrored across the array."""
    return COLUMNS - 1 - (column + 1 if column % 4 == 0 else column - 1)


def big_group(index):
    """Whole row pairs outward from the centre, interleaved so that each bit spreads over the radius.

    T5 takes the outermost pair, next to the met5 buses, because calibration absorbs its error.
    """
    for group, period, phase in (("9", 2, 0), ("8", 4, 1), ("7", 8, 3), ("6", 16, 7)):
        if index % period == phase:
            return group
    return "5" if index == 15 else "T5"


def placement():
    """{(row, column): port} for the active sites, common centroid by point symmetry."""
    p_columns = [column for column in range(COLUMNS) if side_of(column) == "P"]
    groups = {}
    for distance in range(ROWS // 2):
        upper, lower = ROWS // 2 + distance, ROWS // 2 - 1 - distance
        row = {0: LSB_ROW, 1: TRIM_ROW}.get(distance) or [big_group(distance - 2)] * len(p_columns)
        for column, group in zip(p_columns, row):
            groups[upper, column] = group
            groups[lower, COLUMNS - 1 - column] = PARTNER.get(group, group)
    ports = {}
    for (row, column), group in groups.items():
        ports[row, column] = f"BP{group}"
        ports[row, n_column(column)] = f"BN{group}"
    return ports


def check_counts(ports):
    for side in "PN":
        for group, size in SIZES.items():
            found = sum(port == f"B{side}{group}" for port in ports.values())
            if found != size:
                raise SystemExit(f"cdac_array: B{side}{group} has {found} units, not {size}")
        for group in SIZES:
            units = [(row, column) for (row, column), port in ports.items() if port == f"B{side}{group}"]
            if SIZES[group] > 1:
                centre = [sum(axis) / len(units) for axis in zip(*units)]
                if max(abs(centre[0] - (ROWS - 1) / 2), abs(centre[1] - (COLUMNS - 1) / 2)) > 1e-9:
                    raise SystemExit(f"cdac_array: B{side}{group} is off the centroid at {centre}")


# TRACKS
def exit_side(port, columns):
    """Whole-row groups leave on their own side's edge, the small groups on the edge of their half."""
    if max(columns) < COLUMNS // 2:
        return "left"
    if min(columns) >= COLUMNS // 2:
        return "right"
    return "left" if port.startswith("BP") else "right"


def route_rows(ports):
    """{row: [(port, track, side, columns)]}, at most one left and one right run on a track."""
    routes = {}
    for row in range(ROWS):
        columns = {}
        for (unit_row, column), port in sorted(ports.items()):
            if unit_row == row:
                columns.setdefault(port, []).append(column)
        taken = {track: [None, None] for track in TRACK_ORDER}
        found = []
        for port, used in sorted(columns.items()):
            side = exit_side(port, used)
            for track in TRACK_ORDER:
                left, right = taken[track]
                if side == "left" and left is None and (right is None or max(used) < right):
                    taken[track][0] = max(used)
                    break
                if side == "right" and right is None and (left is None or min(used) > left):
                    taken[track][1] = min(used)
                    break
            else:
                raise SystemExit(f"cdac_array: row {row} needs more than {len(TRACKS)} tracks")
            found.append((port, track, side, used))
        routes[row] = found
    return routes


# CELLS
def unit_cell(layout):
    cell = layout.create_cell("sar_cdac_unit")
    box(cell, CAPM, 0, 0, SIDE, SIDE)
    box(cell, MET3, *PLATE)
    for y in (CENTRE - 0.2, CENTRE + 0.2):
        square(cell, VIA3, CENTRE, y, 0.1)
    return cell


def dummy_cell(layout, unit, tied):
    """A unit with both plates on VSS: a via3 in the tab joins the met3 plate to the ring."""
    cell = layout.create_cell("sar_cdac_dummy_tied" if tied else "sar_cdac_dummy")
    cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
    square(cell, VIA3, TAB_VIA_X + 0.1, CENTRE, 0.1)
    if tied:
        # The rows above and below the array carry no tracks, so they also reach the met1 shield.
        via2(cell, TAB_VIA_X + 0.1, 0.2)
        square(cell, VIA1, TAB_VIA_X + 0.1, 0.2, 0.075)
    return cell


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    unit = unit_cell(layout)
    dummies = {tied: dummy_cell(layout, unit, tied) for tied in (False, True)}
    ports = placement()
    check_counts(ports)
    routes = route_rows(ports)

    # UNITS AND DUMMY RING
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            ring = row in (0, ROWS + 1) or column in (0, COLUMNS + 1)
            cell = dummies[row in (0, ROWS + 1)] if ring else unit
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*site(row, column))))

    left_edge, _ = site(0, 0)
    right_edge, top_edge = site(ROWS + 1, COLUMNS + 1)
    right_edge += SIDE
    top_edge += SIDE

    # VSS RING
    # met4 over the dummies, wide enough to reach each dummy's tab via
    low, high = CENTRE - 0.37, CENTRE + 0.37
    for row in (0, ROWS + 1):
        _, y = site(row, 0)
        box(top, MET4, left_edge + STRIP[0], y + low, right_edge + 0.43, y + high)
    for column in (0, COLUMNS + 1):
        x, _ = site(0, column)
        box(top, MET4, x + STRIP[0], low, x + SIDE + 0.43, top_edge - SIDE + high)

    # TOP PLATES
    # One met4 strip per column, over the capm centres only, so each unit adds the same strip
    # coupling to its own plate and the group ratios hold. P strips end in a via4 in the gap above
    # the last row and N strips in the gap below the first, where no bottom plate lies under the pad.
    bottom_gap = site(1, 0)[1] - (PITCH_Y - SIDE) / 2
    top_gap = site(ROWS, 0)[1] + SIDE + (PITCH_Y - SIDE) / 2
    for column in range(COLUMNS):
        x, y = site(1, column + 1)
        _, y_last = site(ROWS, column + 1)
        gap = top_gap if side_of(column) == "P" else bottom_gap
        box(top, MET4, x + STRIP[0], min(y, gap), x + STRIP[1], max(y_last + SIDE, gap))
        square(top, MET4, x + CENTRE, gap, 0.59)
        square(top, VIA4, x + CENTRE, gap, 0.4)
    # met5 buses over the two gaps, ending over the left dummy column where the ports are labelled
    last_x, _ = site(0, COLUMNS)
    for name, gap in (("TOPP", top_gap), ("TOPN", bottom_gap)):
        box(top, MET5, left_edge, gap - 0.9, last_x + SIDE, gap + 0.9)
        top.shapes(layout.layer(*LABEL[MET5])).insert(db.DText(name, left_edge + 0.9, gap))

    # BOTTOM PLATES
    # Each row's plates drop by via2 onto met2 tracks that run under the plates, so the met3 plates
    # shield them from the top-plate strips. Tracks leave the array to met3 buses on either side.
    sides = {"left": [], "right": []}
    for row_routes in routes.values():
        for port, _, side, _ in row_routes:
            if port not in sides[side]:
                sides[side].append(port)
    order = sorted(SIZES, key=lambda group: -SIZES[group])
    for side in sides:
        sides[side].sort(key=lambda port: (order.index(port[2:]), port[1]))
    bus_x = {("left", port): left_edge - 1.7 - BUS_PITCH * k for k, port in enumerate(sides["left"])}
    bus_x |= {("right", port): right_edge + 1.7 + BUS_PITCH * k for k, port in enumerate(sides["right"])}

    highest = {}
    for row, row_routes in routes.items():
        for port, track, side, used in row_routes:
            _, y = site(row + 1, 0)
            y += TRACKS[track]
            pads = [site(row + 1, column + 1)[0] + TAB_VIA_X + 0.1 for column in used]
            for x in pads:
                via2(top, x, y)
            end = bus_x[side, port]
            x0, x1 = (end, max(pads)) if side == "left" else (min(pads), end)
            box(top, MET2, x0, y - 0.07, x1, y + 0.07)
            via2(top, end, y)
            highest[side, port] = max(highest.get((side, port), y), y)

    # Groups with buses on both sides are joined by met2 lines below the array.
    both = [port for port in sides["left"] if port in sides["right"]]
    line_y = {port: -2.0 - LINE_PITCH * k for k, port in enumerate(both)}
    bottom = -2.0 - LINE_PITCH * len(both) - 1.0
    for port, y in line_y.items():
        box(top, MET2, bus_x["left", port], y - 0.07, bus_x["right", port], y + 0.07)
        via2(top, bus_x["left", port], y)
        via2(top, bus_x["right", port], y)
    labelled = set()
    for (side, port), x in bus_x.items():
        box(top, MET3, x - BUS_WIDTH / 2, bottom, x + BUS_WIDTH / 2, highest[side, port] + 0.2)
        if port not in labelled:
            top.shapes(layout.layer(*LABEL[MET3])).insert(db.DText(port, x, bottom + 0.3))
            labelled.add(port)

    # SHIELD
    # A met1 plane on VSS under the whole block keeps substrate noise off the top plates (about 6 fF
    # of each top plate still reaches the substrate, against 56 fF without it), at the cost of about
    # 40 fF more from each top plate to VSS. It is tied through the dummies above and below the array.
    xs = list(bus_x.values())
    box(top, MET1, min(xs) - 1.0, bottom, max(xs) + 1.0, top_edge + 0.5)
    top.shapes(layout.layer(*LABEL[MET4])).insert(db.DText("VSS", left_edge + 1.0, CENTRE))
    box(top, BOUNDARY, min(xs) - 1.0, bottom, max(xs) + 1.0, top_edge + 0.5)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


# PICTURE
COLOURS = {MET1: 0xc8c8ff, MET2: 0xd040d0, MET3: 0x40b0b0, CAPM: 0xf0a000, MET4: 0x30c030, MET5: 0xe04040}


def picture(gds, png):
    """The whole array, layers drawn bottom up, for the documentation."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (number, purpose), colour in COLOURS.items():
        layer = lay.LayerProperties()
        layer.source = f"{number}/{purpose}@1"
        layer.fill_color = layer.frame_color = colour
        layer.dither_pattern = 0
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), 560, 800)


if __name__ == "__main__":
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sar_cdac_array.gds")
    build(gds)
    if len(sys.argv) > 2:
        picture(gds, Path(sys.argv[2]))

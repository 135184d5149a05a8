# Substrate tie distance (LU.b) over every part of every N+ area

import argparse
import math
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)


def parse_arguments():
    parser = argparse.ArgumentParser(
        description="Distance from every point of N+ Activ outside NWell to the nearest "
        "substrate tie (p+ Activ outside NWell)")
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=20.0, help="um (default 20)")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--netlist", help="the layout's extracted netlist, whose NMOS are counted "
                        "against the N+ areas found")
    return parser.parse_args()


def fail(message):
    print(f"lub: {message}", file=sys.stderr)
    sys.exit(2)


# Read the flattened layers of the top cell
def read_layers(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"cannot read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            fail(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one with --cell")
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout, top, {name: region(layer) for name, layer in
                         (("activ", ACTIV), ("nsd", NSD), ("psd", PSD), ("nwell", NWELL))}


# Cover every point within distance of the ties
# The disc is a 128-gon with its corners on the circle, so coverage errs short by 0.03%
# and a distance never reads low.
def covered(ties, distance):
    steps = 128
    disc = db.Polygon([db.Point(round(distance * math.cos(2 * math.pi * k / steps)),
                                round(distance * math.sin(2 * math.pi * k / steps)))
                       for k in range(steps)])
    return ties.minkowski_sum(disc).merged()


def main():
    arguments = parse_arguments()
    layout, top, layers = read_layers(arguments.gds, arguments.cell)
    dbu = layout.dbu

    # Split Activ into N+ areas and substrate ties
    activ = layers["activ"]
    nplus = ((activ & layers["nsd"]) + (activ - layers["psd"])).merged() - layers["nwell"]
    ties = (activ & layers["psd"]) - layers["nsd"] - layers["nwell"]
    areas = list(nplus.each_merged())
    print(f"lub: {arguments.gds} cell {top.name}: {len(areas)} N+ areas, "
          f"{ties.count()} substrate ties")
    if not areas:
        fail("no N+ area outside NWell, so nothing was measured")

    # Check the layout against its extracted netlist
    if arguments.netlist:
        try:
            with open(arguments.netlist) as netlist:
                nmos = sum(1 for line in netlist if re.search(r"\bsg13_lv_nmos\b", line)
                           and line[:1].lower() == "x")
        except OSError as error:
            fail(f"cannot read {arguments.netlist}: {error}")
        print(f"nmos = {nmos}")
        if nmos == 0:
            fail(f"{arguments.netlist} has no NMOS, so it is not this layout's netlist")
    if ties.is_empty():
        print("worst_um = 1e6")
        print(f"beyond = {len(areas)}")
        return

    # Count the areas with any point beyond the limit
    limit = round(arguments.limit / dbu)
    reach = covered(ties, limit)
    beyond = [area for area in areas if not (db.Region(area) - reach).is_empty()]
    for area in beyond:
        box = area.bbox()
        print(f"lub: N+ area at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to "
              f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) reaches beyond {arguments.limit} um")

    # Bisect for the distance that covers every N+ point
    low = 0
    high = max(top.bbox().width(), top.bbox().height()) * 2
    while high - low > max(1, round(0.001 / dbu)):
        middle = (low + high) // 2
        if (nplus - covered(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    print(f"worst_um = {high * dbu:.3f}")
    print(f"beyond = {len(beyond)}")


if __name__ == "__main__":
    main()

"""Space beside wide lines on Metal1 to Metal5 of an SG13G2 GDS: rules M1.e, M1.f, Mn.e, Mn.f.

Each rule asks a least space between two lines where at least one is wider than a given width
and the two run side by side for more than a given length. The kit's KLayout deck checks each
as a separation between the metal and the metal's own wide part. KLayout's two-layer check
shields by default, and shielded it reports nothing between two lines that are both wide: on
two straps 0.68 um wide and 0.22 um apart it gave no pair, and two pairs with shielding off.
`signoff run signoff/core_bg3.toml` runs that deck. This script checks the same rules from the
edges, without shielding, and exits 1 on any hit and 2 when it cannot run.

The values come from the kit's rule file, sg13g2_tech_default.json, under $PDK_ROOT.

    python wide_space.py core.gds     prints one line a rule and layer, then every hit
"""

import json
import os
import sys

import klayout.db as db

RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# layer and datatype of each metal's drawing, as the kit's layers_def.drc gives them
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def rule_values(path):
    """(name, layer, space, width, run) in um for each rule and metal, from the kit's file."""
    with open(path) as handle:
        values = json.load(handle)["drc_rules"]
    rules = []
    for metal, layer in METALS.items():
        prefix = "M1" if metal == "Metal1" else "Mn"
        number = metal[-1]
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            name = f"M{number}.{letter}"
            rules.append((name, layer, values[key], values[key + "_w"], values[key + "_cr"]))
    return rules


def hits(region, space, width, run, dbu):
    """Edge pairs closer than space, with a projection longer than run, beside a line wider than width."""
    half = int(round(width / 2 / dbu))
    metal = region.merged()
    edges = metal.edges()
    # a line survives shrinking and regrowing by half the width only where it is wider than that
    wide = edges & metal.sized(-half).sized(half).edges()
    return edges.separation_check(
        wide, int(round(space / dbu)), False, db.Metrics.Projection, None, int(round(run / dbu)) + 1, None
    )


def main(argv):
    if len(argv) != 1:
        raise ValueError("one GDS file is expected")
    rules_path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULES)
    rules = rule_values(rules_path)
    layout = db.Layout()
    layout.read(argv[0])
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{argv[0]}: {len(tops)} top cells, expected one")
    top = tops[0]
    dbu = layout.dbu
    failed = 0
    for name, (number, datatype), space, width, run in rules:
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found = hits(region, space, width, run, dbu)
        # the check runs both ways where both lines are wide, so one place can give two pairs
        places = sorted({(pair.bbox().center().x, pair.bbox().center().y) for pair in found.each()})
        print(f"{name}: {len(places)} places below {space} um beside lines wider than {width} um "
              f"over more than {run} um ({region.count()} shapes on {number}/{datatype})")
        for x, y in places:
            print(f"  {name} at ({x * dbu:.3f}, {y * dbu:.3f})")
        failed += len(places)
    if failed:
        print(f"{argv[0]}: {failed} places break the wide-line space rules")
        return 1
    return 0


if __name__ == "__main__":
    # a hit exits 1; a file that cannot be read, or anything else that stops the check, exits 2
    try:
        status = main(sys.argv[1:])
    except Exception as error:
        print(f"wide_space.py: {error}", file=sys.stderr)
        status = 2
    sys.exit(status)

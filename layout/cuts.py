import sys

import klayout.db as db

CUT_LAYERS = {"licon": (66, 44), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}


def main():
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    cuts = {}
    for name, (number, datatype) in CUT_LAYERS.items():
        index = layout.find_layer(number, datatype)
        cuts[name] = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        cuts[name].merged_semantics = False
    for window in sys.argv[2:]:
        name, layer, *corners = window.split(",")
        box = db.DBox(*map(float, corners)).to_itype(layout.dbu)
        inside = cuts[layer].interacting(db.Region(box))
        print(f"{name} {layer} {inside.count()}")


if __name__ == "__main__":
    main()

import os
import sys

import klayout.db as db


def count(layout, cell, index):
    return sum(1 for _ in cell.begin_shapes_rec(index).each())


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: merge.py DEF OUT_GDS TECH_LEF LEF... -- CELL_GDS...")
    arguments = sys.argv[1:]
    if "--" not in arguments:
        sys.exit("merge.py: no '--' before the cell GDS files")
    split = arguments.index("--")
    def_path, out_path, *lef_paths = arguments[:split]
    gds_paths = arguments[split + 1:]
    for path in [def_path, *lef_paths, *gds_paths]:
        if not os.path.isfile(path):
            sys.exit(f"merge.py: {path}: file missing")
    if not gds_paths:
        sys.exit("merge.py: no cell GDS")

    # CELL LAYOUTS
    macros = []
    for path in gds_paths:
        macro = db.Layout()
        macro.read(path)
        macros.append(macro)

    # LEF AND DEF WITH THE KIT'S LAYER MAP
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.map")
    # KLayout finds relative LEF paths from the DEF's folder
    config.lef_files = [os.path.abspath(path) for path in lef_paths]
    config.read_lef_with_def = False
    config.macro_layouts = macros
    config.produce_cell_outlines = False

    layout = db.Layout()
    layout.read(def_path, options)

    # Every placed cell must come from its GDS, never from the LEF abstract
    with_gds = {macro.top_cell().name for macro in macros}
    for path in lef_paths:
        for line in open(path):
            words = line.split()
            if len(words) == 2 and words[0] == "MACRO" and layout.cell(words[1]) and words[1] not in with_gds:
                sys.exit(f"merge.py: {words[1]} is placed and has no GDS")
    layers = {(info.layer, info.datatype): index for index, info in zip(layout.layer_indexes(), layout.layer_infos())}
    for macro in macros:
        cell = layout.cell(macro.top_cell().name)
        if cell is None:
            continue
        for index, info in zip(macro.layer_indexes(), macro.layer_infos()):
            expected = count(macro, macro.top_cell(), index)
            key = (info.layer, info.datatype)
            found = count(layout, cell, layers[key]) if key in layers else 0
            if found != expected:
                sys.exit(f"merge.py: {cell.name} holds {found} shapes on {key[0]}/{key[1]}, its GDS {expected}")

    layout.write(out_path)


if __name__ == "__main__":
    main()

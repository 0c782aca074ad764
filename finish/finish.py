import re
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "psd": (14, 0),
    "thickgateox": (44, 0),
    "boundary": (189, 0),
}
TEMPLATE_KEYS = ("height", "psd_bottom")
PSD_TO_NPLUS = 0.03


def read_template(path):
    pattern = re.compile(r"^set row\(([A-Za-z0-9_]+)\) +([0-9]+(\.[0-9]+)?)$")
    values = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        sys.exit(f"{path}: file missing or unreadable ({error.strerror})")
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = pattern.match(line)
        if not match:
            sys.exit(f"{path}:{number}: expected 'set row(NAME) NUMBER', got '{line}'")
        values[match.group(1)] = float(match.group(2))
    for key in TEMPLATE_KEYS:
        if key not in values:
            sys.exit(f"{path}: row({key}) is missing")
    return values


def read_width(path):
    try:
        text = open(path).read()
    except OSError as error:
        sys.exit(f"{path}: file missing or unreadable ({error.strerror})")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.M)
    if not match:
        sys.exit(f"{path}: no SIZE line")
    return float(match.group(1))


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: finish.py TEMPLATE RAW_GDS LEF OUT_GDS")
    template_path, raw_path, lef_path, out_path = sys.argv[1:]
    row = read_template(template_path)
    width = read_width(lef_path)

    layout = db.Layout()
    try:
        layout.read(raw_path)
    except RuntimeError as error:
        sys.exit(f"{raw_path}: cannot read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{raw_path}: expected one top cell, found {len(tops)}")
    top = tops[0]
    dbu = layout.dbu

    def layer(name):
        return layout.layer(*LAYERS[name])

    def box(x1, y1, x2, y2):
        return db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))

    height = row["height"]
    outline = box(0, 0, width, height)
    band = db.Region(box(0, row["psd_bottom"], width, height))

    # N+ TIES IN THE BAND
    activ = db.Region(top.begin_shapes_rec(layer("activ")))
    own_psd = db.Region(top.begin_shapes_rec(layer("psd")))
    nplus = (activ - own_psd) & band
    holes = db.Region()
    grow = round(PSD_TO_NPLUS / dbu)
    for polygon in nplus.each_merged():
        tie = polygon.bbox()
        holes.insert(db.Box(0, tie.bottom - grow, outline.right, tie.top + grow))

    # BANDS AND BOUNDARY
    top.shapes(layer("thickgateox")).insert(outline)
    top.shapes(layer("psd")).insert(band - holes)
    top.shapes(layer("boundary")).insert(outline)
    layout.write(out_path)


if __name__ == "__main__":
    main()

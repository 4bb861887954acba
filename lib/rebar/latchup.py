# klayout -b -r lib/rebar/latchup.py -rd gds=FOLDER -rd cells="rebar:drc:cascode_l sink4:drc:sink4" -rd report=FILE \
#     [-rd bare="cmim_array_s ..."]
# Each entry of cells names a check, and its last field after a colon is the
# cell, read from FOLDER/CELL.gds. The check is named ENTRY/LU.b. A cell
# named in bare is drawn without diffusion and may hold no Activ.
import os
import sys

import pya

RULE = "Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um"

# growth in nm
REACH = 20000
STEP = 500
FINE_STEP = 100
GIVE_UP = 500000

# KLayout's sizing mode 1 is the octagon limit (octagon_limit in a DRC deck)
OCTAGON = 1

LAYERS = {
    "activ": (1, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "digisub": (60, 0),
}


def microns(value):
    return str(round(value, 4) + 0.0)


def read(path, name):
    if not os.path.isfile(path):
        raise ValueError("no file %s" % path)
    with open(path, "rb") as stream:
        start = stream.read(4)
    # a GDS file opens with its HEADER record; KLayout would read other formats too
    if start != b"\x00\x06\x00\x02":
        raise ValueError("%s is no GDS file" % path)
    layout = pya.Layout()
    layout.read(path)
    # the growth is counted in nm
    if abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError("%s has a database unit of %g um, not 0.001 um" % (path, layout.dbu))
    cell = layout.cell(name)
    if cell is None or not cell.is_top():
        raise ValueError("no top cell %s in %s" % (name, path))
    layers = {}
    for key, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        layers[key] = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    # the regions read the layout lazily, so it is kept with them
    return layout, cell, layers


# the kit's derivations of pwell, ptap and nact_fet
def derive(cell, layers):
    chip = pya.Region(cell.bbox())
    digisub = layers["digisub"]
    digisub_gap = digisub - digisub.sized(-1)
    pwell = chip - layers["pwell_block"] - layers["nwell"] - digisub_gap
    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    pactiv = layers["activ"] & layers["psd"]
    return pactiv & pwell, nactiv & pwell


# Grows the ties in the kit's 0.5 um steps and returns what is left outside
# 20 um with the growth, in nm, that leaves nothing (None past 500 um).
# Past the last 0.5 um step that leaves something, the growth goes on in
# 0.1 um steps.
def grow(ties, devices):
    zone = ties
    left = devices - zone
    growth = 0
    while not left.is_empty() and growth < REACH:
        larger = zone.sized(STEP, OCTAGON)
        if (left - larger).is_empty():
            # five fine steps can round off otherwise than one coarse step
            extra = refine(zone, left, STEP - FINE_STEP)
            return pya.Region(), growth + (STEP if extra is None else extra)
        zone = larger
        left = left - zone
        growth += STEP
    extra = refine(zone, left, GIVE_UP - growth)
    return left, None if extra is None else growth + extra


def refine(zone, left, limit):
    growth = 0
    while not left.is_empty():
        if growth >= limit:
            return None
        zone = zone.sized(FINE_STEP, OCTAGON)
        left = left - zone
        growth += FINE_STEP
    return growth


def judge(path, cell_name, bare):
    layout, cell, layers = read(path, cell_name)
    if layers["activ"].is_empty():
        if cell_name in bare:
            return True, "pass, no Activ in a cell drawn without diffusion"
        raise ValueError("no Activ (1/0) in %s" % cell_name)
    ties, devices = derive(cell, layers)
    if devices.is_empty():
        return True, "pass, no N+ active in PWell"
    if ties.is_empty():
        return False, "no substrate tie for the N+ active in PWell"
    outside, farthest = grow(ties, devices)
    reach = "over %d um" % (GIVE_UP // 1000) if farthest is None else "%.1f um" % (farthest / 1000)
    if outside.is_empty():
        return True, "pass, farthest %s" % reach
    dbu = layout.dbu
    centres = sorted(
        ((box.bottom + box.top) / 2 * dbu, (box.left + box.right) / 2 * dbu)
        for box in (polygon.bbox() for polygon in outside.merged().each())
    )
    places = ", ".join("(%s, %s)" % (microns(x), microns(y)) for y, x in centres[:3])
    more = " and %d more" % (len(centres) - 3) if len(centres) > 3 else ""
    return False, "%d of '%s' at %s%s; farthest %s" % (len(centres), RULE, places, more, reach)


def main():
    for variable in ("gds", "cells", "report"):
        if not globals().get(variable):
            print("latch-up check: -rd %s=... is not given" % variable)
            return 1
    entries = cells.split()
    bare = set((globals().get("bare") or "").split())
    if not entries:
        print("latch-up check: no cells given")
        return 1
    passed = 0
    with open(report, "w") as output:
        for entry in entries:
            name = entry + "/LU.b"
            cell_name = entry.split(":")[-1]
            try:
                verdict, text = judge(os.path.join(gds, cell_name + ".gds"), cell_name, bare)
            except Exception as problem:
                verdict, text = False, "cannot be checked: %s" % problem
            passed += verdict
            line = "%s: %s" % (name, text)
            print(line)
            output.write(line + "\n")
        line = "latch-up check: %d cells, %d passed, %d failed" % (len(entries), passed, len(entries) - passed)
        print(line)
        output.write(line + "\n")
    return 0 if passed == len(entries) else 1


sys.exit(main())

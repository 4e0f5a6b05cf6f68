# Rule script tests

import os
import subprocess
import sys

import pya

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)
sys.path.insert(0, os.path.join(root, "layout"))
import rules  # noqa: E402

scratch = os.path.join(root, "build", "tests", "rules")
os.makedirs(scratch, exist_ok=True)
layers = rules.kit_layers()
passed, failed = 0, 0


def check(name, condition, detail):
    global passed, failed
    if condition:
        passed += 1
        print("pass  " + name)
    else:
        failed += 1
        print("FAIL  %s: %s" % (name, detail))


def expect_error(name, action, words):
    try:
        result = action()
    except RuntimeError as error:
        check(name, words in str(error), "wrong error: %s" % error)
    else:
        check(name, False, "no error, returned %s" % (result,))


# Draw a test cell: boxes in um on named layers, with a substrate tie and a
# Metal1 square far away unless told otherwise
def cell_with(boxes, base=True, drop=()):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if base:
        boxes = boxes + [("Activ", -500, -500, -499, -499), ("pSD", -500.1, -500.1, -498.9, -498.9),
                         ("Metal1", -500, -500, -499, -499)]
    for name, x0, y0, x1, y1 in boxes:
        if name not in drop:
            top.shapes(layout.layer(*layers[name])).insert(pya.DBox(x0, y0, x1, y1))
    return layout, top


def measure(boxes, **options):
    layout, top = cell_with(boxes, **options)
    shapes = rules.regions(layout, top, layers)
    return rules.beyond_tie_reach(shapes, layout.dbu).count(), len(rules.wide_spacing(shapes, layout.dbu))


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1), ("Metal1", x, y, x + 1, y + 1)]


# N+ whose far end lies a given distance from the tie's edge
print("tie reach")
for distance, expected in ((19.5, 0), (20.5, 1)):
    far, close = measure(tie(0, 0) + [("Activ", 0.7 + distance, 0.2, 1 + distance, 0.8)], base=False)
    check("N+ %.1f um from a tie" % distance, far == expected, "%d pieces" % far)

# one end within reach is not enough
far, close = measure(tie(0, 0) + [("Activ", 2, 0.2, 25, 0.8)], base=False)
check("long N+ with its far end out of reach", far == 1, "%d pieces" % far)

# diagonal reach is Euclidean: 14 um each way is 19.8 um, 15 um is 21.2 um
for offset, expected in ((14.0, 0), (15.0, 1)):
    far, close = measure(tie(0, 0) + [("Activ", 0.7 + offset, 0.7 + offset, 1 + offset, 1 + offset)], base=False)
    check("N+ %g um diagonally" % offset, far == expected, "%d pieces" % far)

# the nearer of two ties counts, in both orders
for left, right in ((-40.0, 19.5), (-19.2, 40.0)):
    far, close = measure(tie(left - 1, 0) + tie(right, 0) + [("Activ", 0, 0.2, 0.3, 0.8)], base=False)
    check("N+ between ties at %g and %g um" % (left, right), far == 0, "%d pieces" % far)
far, close = measure(tie(-22, 0) + tie(22.3, 0) + [("Activ", 0, 0.2, 0.3, 0.8)], base=False)
check("N+ between two far ties", far == 1, "%d pieces" % far)

# N+ in a well and P+ outside one are not N+ in the substrate
far, close = measure(tie(0, 0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)], base=False)
check("N+ tap in a well", far == 0, "%d pieces" % far)
far, close = measure(tie(0, 0) + [("Activ", 40, 0, 41, 1), ("pSD", 39.9, -0.1, 41.1, 1.1)], base=False)
check("P+ far from the tie", far == 0, "%d pieces" % far)

# substrate with no tie at all
far, close = measure([("Activ", 0, 0, 1, 1), ("pSD", 50, 50, 51, 51), ("Metal1", 0, 0, 1, 1)], base=False)
check("N+ with no tie", far == 1, "%d pieces" % far)


# A wide line of a given width and a narrow one beside it
def pair(name, width, space, run, length=None, narrow=0.2, side=1):
    length = length or run + 2
    wide = (name, 0, 0, width, length)
    x = width + space if side > 0 else -space - narrow
    return [wide, (name, x, 1, x + narrow, 1 + run)]


print("wide metal")
cases = [
    ("Metal1", 0.4, 0.21, 5, 1), ("Metal1", 0.4, 0.23, 5, 0), ("Metal1", 0.3, 0.19, 5, 0),
    ("Metal1", 0.4, 0.21, 0.9, 0), ("Metal1", 0.4, 0.21, 1.1, 1),
    ("Metal2", 0.4, 0.23, 5, 1), ("Metal2", 0.4, 0.25, 5, 0), ("Metal2", 0.39, 0.22, 5, 0),
    ("Metal3", 0.4, 0.23, 5, 1), ("Metal4", 0.4, 0.23, 5, 1), ("Metal5", 0.4, 0.23, 5, 1), ("Metal5", 0.4, 0.25, 5, 0),
    ("Metal4", 10.5, 0.55, 12, 1), ("Metal4", 10.5, 0.65, 12, 0), ("Metal4", 10.5, 0.55, 9, 0),
    ("Metal4", 9.5, 0.55, 12, 0), ("Metal1", 10.5, 0.55, 12, 1), ("Metal1", 10.5, 0.65, 12, 0),
    ("TopMetal2", 6, 4.9, 55, 1), ("TopMetal2", 6, 5.1, 55, 0), ("TopMetal2", 4.9, 4.9, 55, 0),
    ("TopMetal2", 6, 4.9, 45, 0),
]
for name, width, space, run, expected in cases:
    for side in (1, -1):
        far, close = measure(pair(name, width, space, run, side=side))
        check("%s %g wide, %g apart over %g, %s" % (name, width, space, run, "right" if side > 0 else "left"),
              close == expected, "%d places" % close)

# two wide lines give one place, and a notch in one line counts too
far, close = measure([("Metal5", 0, 0, 10.5, 12), ("Metal5", 11.05, 0, 21.55, 12)])
check("two wide lines 0.55 apart", close == 1, "%d places" % close)
far, close = measure([("Metal5", 0, 0, 10.5, 12), ("Metal5", 11.05, 0, 21.55, 12), ("Metal5", 0, -2, 21.55, 0)])
check("wide notch 0.55 across", close == 1, "%d places" % close)
far, close = measure([("Metal5", 0, 0, 10.5, 12), ("Metal5", 11.15, 0, 21.65, 12)])
check("two wide lines 0.65 apart", close == 0, "%d places" % close)

print("inputs")
layout, top = cell_with(tie(0, 0) + [("Activ", 25, 0, 26, 1)], base=False)
good = os.path.join(scratch, "case.gds")
layout.write(good)
expect_error("missing file", lambda: rules.check(os.path.join(scratch, "none.gds"), "case"), "no layout")
expect_error("missing cell", lambda: rules.check(good, "other"), "no cell")
expect_error("missing layer table", lambda: rules.check(good, "case", os.path.join(scratch, "none.lyp")), "no layer table")
for name in rules.REQUIRED:
    layout, top = cell_with(tie(0, 0) + [("Activ", 5, 0, 6, 1)], drop=(name,))
    path = os.path.join(scratch, "without_%s.gds" % name)
    layout.write(path)
    expect_error("missing %s" % name, lambda: rules.check(path, "case"), "holds no " + name)

# labels against the netlist's ports
layout, top = cell_with(tie(0, 0) + [("Activ", 25, 0, 26, 1)], base=False)
top.shapes(layout.layer(*layers["Metal1"])).insert(pya.DText("vss", 0.5, 0.5))
labelled = os.path.join(scratch, "labelled.gds")
layout.write(labelled)
netlist = os.path.join(scratch, "case.spice")
with open(netlist, "w") as handle:
    handle.write("* case\n.subckt case vss\n+ out\n.ends\n")
expect_error("port without a label", lambda: rules.check(labelled, "case", netlist=netlist), "ports out")
with open(netlist, "w") as handle:
    handle.write("* case\n.subckt case vss\n.ends\n")
far, close, dbu = rules.check(labelled, "case", netlist=netlist)
check("every port labelled", far.count() == 1 and not close, "%d pieces, %d pairs" % (far.count(), len(close)))
other = os.path.join(scratch, "other.spice")
with open(other, "w") as handle:
    handle.write("* other\n.subckt other vss\n.ends\n")
expect_error("netlist without the cell", lambda: rules.check(labelled, "case", netlist=other), "no subcircuit case")
expect_error("missing netlist", lambda: rules.check(labelled, "case", netlist=os.path.join(scratch, "none.spice")), "no netlist")

# run the script as the bench does
command = ["klayout", "-zz", "-rd", "gds=" + labelled, "-rd", "cell=case", "-rd", "netlist=" + netlist,
           "-r", os.path.join(root, "layout", "rules.py")]
run = subprocess.run(command, capture_output=True, text=True)
check("script prints its counts", run.returncode == 0 and "n_active_beyond_tie_reach = 1" in run.stdout
      and "wide_metal_too_close = 0" in run.stdout, run.stdout + run.stderr)
command[4] = "gds=" + os.path.join(scratch, "none.gds")
run = subprocess.run(command, capture_output=True, text=True)
check("script fails on a missing file", run.returncode != 0 and "_reach =" not in run.stdout, run.stdout + run.stderr)

print("%d passed, %d failed" % (passed, failed))
sys.exit(1 if failed else 0)

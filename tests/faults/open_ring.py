# Deliberate test bug: removes the right side of a cell's guard ring so that the ring check must fail.
# It rewrites the GDS in place, so run it on a copy only.
import sys

import klayout.db as db

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)


def um(value, dbu):
    return f"{value * dbu:g}"


def main():
    if len(sys.argv) != 2:
        print("usage: open_ring.py CELL.gds", file=sys.stderr)
        return 2
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"open_ring.py: {path} has {len(tops)} top cells, not 1", file=sys.stderr)
        return 1
    top = tops[0]

    # the right side is the tall tap strip at the largest x
    tap = layout.find_layer(*TAP)
    boxes = [] if tap is None else [shape.bbox() for shape in top.shapes(tap).each()]
    if not boxes:
        print(f"open_ring.py: {path} has no tap", file=sys.stderr)
        return 1
    right = max(box.right for box in boxes)
    sides = [box for box in boxes if box.right == right and box.height() > box.width()]
    if len(sides) != 1:
        print(f"open_ring.py: {len(sides)} tap strips on the right edge, not 1", file=sys.stderr)
        return 1
    side = sides[0]

    # the strip on tap, li and met1, and every contact inside it
    removed = []
    for name, layer, whole in [("tap", TAP, True), ("li", LI, True), ("met1", MET1, True),
                               ("licon", LICON, False), ("mcon", MCON, False)]:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = top.shapes(index)
        doomed = [shape for shape in shapes.each()
                  if (shape.bbox() == side if whole else shape.bbox().inside(side))]
        for shape in doomed:
            shapes.erase(shape)
        removed.append(f"{len(doomed)} {name}")

    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    dbu = layout.dbu
    print(f"open_ring.py: removed the right side of the ring of {top.name}, "
          f"x {um(side.left, dbu)} to {um(side.right, dbu)} um, "
          f"y {um(side.bottom, dbu)} to {um(side.top, dbu)} um: {', '.join(removed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

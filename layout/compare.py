# Drawn cell comparison
import os
import sys

import klayout.db as db

if len(sys.argv) != 4:
    sys.exit("usage: compare.py BEFORE.gds AFTER.gds CELL")
before_path, after_path, cell_name = sys.argv[1:]


def load(path):
    if not os.path.isfile(path):
        print(f"compare: no GDS at {path}")
        sys.exit(2)
    layout = db.Layout()
    layout.read(path)
    if not layout.has_cell(cell_name):
        print(f"compare: {path} holds no cell {cell_name}")
        sys.exit(2)
    return layout, layout.cell(cell_name)


def layers(layout):
    return {(info.layer, info.datatype): index for index, info in
            ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def texts(layout, cell, index):
    found = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append((text.string, text.x, text.y))
        shapes.next()
    return sorted(found)


# Load both drawings flat, on one database unit
before, before_cell = load(before_path)
after, after_cell = load(after_path)
if before.dbu != after.dbu:
    print(f"compare: database units differ ({before.dbu} against {after.dbu} um)")
    sys.exit(1)
before_layers = layers(before)
after_layers = layers(after)

# XOR every layer and compare its labels
differ = 0
checked = 0
for key in sorted(set(before_layers) | set(after_layers)):
    left = db.Region(before_cell.begin_shapes_rec(before_layers[key])) if key in before_layers else db.Region()
    right = db.Region(after_cell.begin_shapes_rec(after_layers[key])) if key in after_layers else db.Region()
    left_texts = texts(before, before_cell, before_layers[key]) if key in before_layers else []
    right_texts = texts(after, after_cell, after_layers[key]) if key in after_layers else []
    if left.is_empty() and right.is_empty() and not left_texts and not right_texts:
        continue
    checked += 1
    xor = left ^ right
    if not xor.is_empty():
        differ += 1
        print(f"compare: layer {key[0]}/{key[1]} differs over {xor.area() * before.dbu ** 2:.4f} um^2, "
              f"first at {xor.bbox().to_dtype(before.dbu)}")
    if left_texts != right_texts:
        differ += 1
        print(f"compare: labels of layer {key[0]}/{key[1]} differ "
              f"({len(left_texts)} against {len(right_texts)})")

if checked == 0:
    print(f"compare: {cell_name} holds no shapes")
    sys.exit(2)
if differ:
    print(f"compare: {cell_name} differs on {differ} of {checked} layers")
    sys.exit(1)
print(f"compare: {cell_name} is the same on all {checked} layers")

"""Write a test layout: each line of a case file is 'layer x0 y0 x1 y1' in um, '#' starts a comment.

Run with a Python that has KLayout's module: boxes_to_gds.py CASE.txt OUT.gds
"""

import sys

import klayout.db as db

LAYERS = {'activ': (1, 0), 'psd': (14, 0), 'nwell': (31, 0)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('case')
with open(sys.argv[1]) as handle:
    for line in handle:
        words = line.split('#')[0].split()
        if not words:
            continue
        name, numbers = words[0], [float(word) for word in words[1:]]
        if name not in LAYERS or len(numbers) != 4:
            sys.exit(f'{sys.argv[1]}: bad line: {line.strip()}')
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*numbers))
layout.write(sys.argv[2])

#!/usr/bin/env python3
"""Draws a small PNG of a drawn block from build/layout/CELL.gds with the kit's layer colours.

Usage, from the project root, with KLayout's Python ($PYTHON_EXE has the klayout module):
    $PYTHON_EXE docs/layout_png.py trim_array            # -> docs/img/layout_trim_array.png
    $PYTHON_EXE docs/layout_png.py bias_core --width 900 --out /tmp/b.png
    $PYTHON_EXE docs/layout_png.py trim_array --window x0,y0,x1,y1   # a region, in um
CELL is one of the drawn blocks (bias_core, trim_array, mirror_tree) or any cell whose GDS is
in build/layout/. The image is indexed to 64 colours so it stays small.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
# layers shown (GDS layer/datatype): wells, diffusion, poly, contacts, li and metals 1-3
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (125, 44), (93, 44), (94, 20)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split('\n')[0])
    ap.add_argument('cell')
    ap.add_argument('--gds', help='default build/layout/CELL.gds')
    ap.add_argument('--out', help='default docs/img/layout_CELL.png')
    ap.add_argument('--width', type=int, default=800, help='image width in pixels')
    ap.add_argument('--window', help='x0,y0,x1,y1 in um (default: the whole cell)')
    a = ap.parse_args(argv)
    gds = a.gds or os.path.join('build', 'layout', a.cell + '.gds')
    out = a.out or os.path.join('docs', 'img', 'layout_%s.png' % a.cell)
    if not os.path.isfile(gds):
        sys.exit('no layout: %s (run make layout)' % gds)

    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.set_config('default-text-size', '1.0')
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    cv = view.active_cellview()
    names = [c.name for c in cv.layout().top_cells()]
    if a.cell not in names:
        sys.exit('%s has no top cell %s (top cells: %s)' % (gds, a.cell, ', '.join(names)))
    cv.cell = cv.layout().cell(a.cell)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    bbox = cv.cell.dbbox()
    if a.window:
        x0, y0, x1, y1 = (float(v) for v in a.window.split(','))
        bbox = db.DBox(x0, y0, x1, y1)
    view.zoom_box(bbox.enlarged(bbox.width() * 0.02, bbox.height() * 0.02))
    height = max(1, int(a.width * bbox.height() / max(bbox.width(), 1e-9)))
    img = view.get_pixels_with_options(a.width, height, 0, 1, 0.0, db.DBox())
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    img.write_png(out)
    try:            # indexed colours keep the file small; plain PNG if Pillow is missing
        from PIL import Image
        Image.open(out).convert('RGB').quantize(64).save(out, optimize=True)
    except ImportError:
        pass
    print('%s: %.1f x %.1f um -> %s (%d bytes)' % (a.cell, cv.cell.dbbox().width(),
                                                   cv.cell.dbbox().height(), out, os.path.getsize(out)))


if __name__ == '__main__':
    main()

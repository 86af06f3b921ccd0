#!/usr/bin/env python3
"""Picture of the drawn array: klayout -zz -r layout/plot.py -rd gds=FILE.gds -rd output=FILE.png"""

import os

import pya

WIDTH = 1600
MARGIN = 0.02
DETAIL_HEIGHT = 420

# Devices, Metal1, the Metal2 straps, the Metal4 gate lines and the Metal5 tracks; the
# TopMetal2 mesh would hide the rest
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (50, 0), (67, 0), (31, 0)}

# Detail of the binary slot next to the centre, with its cascodes in its channel and the unary
# cells above and below it
DETAIL = (491.0, 29.0, 616.0, 62.0)


def main():
    source = globals().get("gds") or "build/layout/isa_unary_array.gds"
    target = globals().get("output") or "doc/isa_unary_array.png"
    if not os.path.isfile(source):
        raise RuntimeError(f"no layout at {source}: run make gds first")

    view = pya.LayoutView()
    view.load_layout(source, False)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        raise RuntimeError(f"no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()

    # keep only the layers that tell the placement
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # whole array above, the binary slot below
    box = view.cellview(0).cell.dbbox().enlarged(0, 0)
    box = box.enlarged(box.width() * MARGIN, box.height() * MARGIN)
    height = int(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    whole = view.get_pixels(WIDTH, height)
    view.zoom_box(pya.DBox(*DETAIL))
    detail = view.get_pixels(WIDTH, DETAIL_HEIGHT)

    picture = pya.PixelBuffer(WIDTH, height + DETAIL_HEIGHT)
    picture.fill(0xffffffff)
    for y in range(height):
        for x in range(WIDTH):
            picture.set_pixel(x, y, whole.pixel(x, y))
    for y in range(DETAIL_HEIGHT):
        for x in range(WIDTH):
            picture.set_pixel(x, height + y, detail.pixel(x, y))
    picture.write_png(target)
    print(f"wrote {target}, {WIDTH} by {height + DETAIL_HEIGHT} pixels")


main()

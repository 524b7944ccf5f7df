"""Generates doc/layout_core.png, the four drawn cells of the reflective core at one scale, from build/gds."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
# cell, and where its lower left corner goes, in um
PLACES = [("circulator", 0, 0), ("varactor", 300, 100), ("ota", 300, 0), ("negative_conductance", 360, 0)]


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for name, x, y in PLACES:
        part = db.Layout()
        part.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    # the PCells' own annotations would crowd the picture; the port labels stay
    kept = {name for name, _, _ in PLACES}
    for cell in layout.each_cell():
        if cell.name not in kept:
            for index in layout.layer_indexes():
                for text in list(cell.shapes(index).each(db.Shapes.STexts)):
                    cell.shapes(index).erase(text)
    for name, x, y in PLACES:
        # cell names on a layer that no cell uses
        label = db.DText(name, x, y - 14)
        label.size = 8
        top.shapes(layout.layer(63, 0)).insert(label)
    path = ROOT / "build" / "picture" / "core.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))

    view = lay.LayoutView()
    view.load_layout(str(path), True)
    view.load_layer_props(str(PROPERTIES))
    view.add_missing_layers()
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-color", "#000000")
    view.zoom_box(top.dbbox().enlarged(8, 12))
    view.save_image(str(ROOT / "doc" / "layout_core.png"), 1600, 800)


if __name__ == "__main__":
    main()

"""Generator of doc/piert_cdac_array.png: renders the built array layout with KLayout."""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYOUT = pathlib.Path("build/layout/piert_cdac_array.gds")
PICTURE = pathlib.Path("doc/piert_cdac_array.png")
WIDTH = 760

# GDS layer, datatype, colour, KLayout dither pattern; later layers are drawn over earlier ones
LAYERS = [
    ("met3", 70, 20, 0xA8DCB0, 0),
    ("capm", 89, 44, 0xF0C868, 0),
    ("met2", 69, 20, 0x2050E0, 0),
    ("met4", 71, 20, 0xC03030, 5),
    ("met5", 72, 20, 0x8040B0, 1),
]


def render(layout_path, picture_path, width):
    if not layout_path.is_file():
        raise SystemExit(f"plot_layout: {layout_path} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = 0xFF000000 | colour
        properties.frame_color = 0xFF000000 | colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    picture_path.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(picture_path), width, height, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    render(LAYOUT, pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else PICTURE, WIDTH)

"""Generator of doc/piert_cdac_array.png and doc/piert_comparator.png: renders a built layout with KLayout."""

import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

DEFAULT_CELL = "piert_cdac_array"

# picture width in pixels, then GDS layer, datatype, colour and KLayout dither pattern of each
# layer shown; later layers are drawn over earlier ones
VIEWS = {
    "piert_cdac_array": (760, [
        ("met3", 70, 20, 0xA8DCB0, 0),
        ("capm", 89, 44, 0xF0C868, 0),
        ("met2", 69, 20, 0x2050E0, 0),
        ("met4", 71, 20, 0xC03030, 5),
        ("met5", 72, 20, 0x8040B0, 1),
    ]),
    "piert_comparator": (1600, [
        ("nwell", 64, 20, 0xF2E6B8, 0),
        ("diff", 65, 20, 0x58B060, 0),
        ("tap", 65, 44, 0x58B060, 0),
        ("poly", 66, 20, 0xD04040, 0),
        ("li", 67, 20, 0xA080E0, 5),
        ("met1", 68, 20, 0x3070E0, 9),
        ("met2", 69, 20, 0xE08A20, 10),
        ("met3", 70, 20, 0x20A8A8, 11),
        ("capm", 89, 44, 0xF0C868, 0),
        ("met4", 71, 20, 0xC03030, 5),
    ]),
}


def render(layout_path, picture_path, width, layers):
    if not layout_path.is_file():
        raise SystemExit(f"plot_layout: {layout_path} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(layout_path), True)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in layers:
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
    cell = sys.argv[1] if len(sys.argv) > 1 else DEFAULT_CELL
    if cell not in VIEWS:
        raise SystemExit(f"plot_layout: no view of {cell}; the cells drawn are {', '.join(VIEWS)}")
    width, layers = VIEWS[cell]
    render(pathlib.Path(f"build/layout/{cell}.gds"), pathlib.Path(f"doc/{cell}.png"), width, layers)

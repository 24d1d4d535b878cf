import argparse
import os
import sys
from pathlib import Path

import pya

LONG_SIDE_PX = 800


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def read_layout(gds):
    if not gds.is_file():
        raise ValueError(f"{gds}: no such file")
    layout = pya.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot be read ({error})") from error
    tops = layout.top_cells()
    if not tops:
        raise ValueError(f"{gds}: holds no cell")
    return layout, tops


def choose_top(tops, gds):
    if len(tops) == 1:
        return tops[0]
    for cell in tops:
        if cell.name == gds.stem:
            return cell
    names = ", ".join(cell.name for cell in tops)
    raise ValueError(f"{gds}: several top cells ({names}) and none is named {gds.stem}")


def label_frame(layout, top, box, text_size):
    # Labels of size zero are drawn at text_size, left-aligned from their point,
    # so the frame is widened to keep a port name at the edge inside the picture.
    frame = pya.DBox(box)
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            text = shape.dtext
            size = text.size if text.size > 0 else text_size
            corner = pya.DPoint(text.x + 0.6 * size * len(text.string), text.y + size)
            frame += pya.DBox(text.x, text.y, corner.x, corner.y)
    return frame


def draw(gds, png):
    layout, tops = read_layout(gds)
    top = choose_top(tops, gds)
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{gds}: top cell {top.name} is empty")

    text_size = max(box.width(), box.height()) / 60
    frame = label_frame(layout, top, box, text_size)
    margin = 0.03 * max(frame.width(), frame.height())
    frame = frame.enlarged(margin, margin)

    if frame.width() >= frame.height():
        width = LONG_SIDE_PX
        height = max(1, round(LONG_SIDE_PX * frame.height() / frame.width()))
    else:
        height = LONG_SIDE_PX
        width = max(1, round(LONG_SIDE_PX * frame.width() / frame.height()))

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", str(text_size))
    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = top.name
    properties = layer_properties()
    if properties is not None:
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_box(frame)

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw the top cell of a GDS file as a PNG picture.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()
    try:
        draw(args.gds, args.png)
    except ValueError as error:
        print(f"layout_picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Renders the drawn core (build/layout/rb_opamp.gds) to the PNG in doc/, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
TEXT_SIZE = 13
PAD = 2
GAP = 3
STEPS = (4, 14, 26, 40, 56, 74)


def overlaps(one, other, gap=0):
    return (one[0] < other[2] + gap and other[0] < one[2] + gap
            and one[1] < other[3] + gap and other[1] < one[3] + gap)


def place_labels(pins, measure, width, height):
    """A box for each label beside its pin, clear of the other labels and pins and inside the image.

    pins are (name, x, y) in pixels and measure(name) gives a label's (width, height). A label goes out from the
    middle of the image where it can, so it covers little of the drawing. Returns (name, x, y, box) in the order
    given, or raises ValueError when a label finds no room.
    """
    taken = [(x - 2, y - 2, x + 3, y + 3) for _, x, y in pins]
    placed = []
    for index, (name, x, y) in enumerate(pins):
        w, h = measure(name)
        w, h = w + 2 * PAD, h + 2 * PAD
        own = taken[index]
        outward = (x - width / 2, y - height / 2)
        directions = sorted([(1, 0), (-1, 0), (0, -1), (0, 1)],
                            key=lambda way: -(way[0] * outward[0] + way[1] * outward[1]))
        candidates = []
        for rank, (dx, dy) in enumerate(directions):
            for step in STEPS:
                left = x + step if dx > 0 else x - step - w if dx < 0 else x - w / 2
                top = y + step if dy > 0 else y - step - h if dy < 0 else y - h / 2
                candidates.append((step + (0, 12, 40, 80)[rank], left, top))
        for _, left, top in sorted(candidates):
            box = (round(left), round(top), round(left) + w, round(top) + h)
            inside = box[0] >= 0 and box[1] >= 0 and box[2] <= width and box[3] <= height
            if inside and not any(overlaps(box, other, GAP) for other in taken if other is not own):
                taken.append(box)
                placed.append((name, x, y, box))
                break
        else:
            raise ValueError(f"no room for the label {name}")
    return placed


def port_labels(layout):
    """The top cell's own labels as (name, x, y) in um; labels inside subcells are not ports."""
    top = layout.top_cell()
    labels = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.position()
                labels.append((shape.text_string, position.x, position.y))
    return sorted(labels)


def draw_labels(png, placed):
    from PIL import Image, ImageDraw, ImageFont

    image = Image.open(png).convert("RGB")
    draw = ImageDraw.Draw(image)
    font = ImageFont.load_default(size=TEXT_SIZE)
    for name, x, y, box in placed:
        centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        edge = (min(max(x, box[0]), box[2]), min(max(y, box[1]), box[3]))
        if edge != (x, y):
            draw.line([(x, y), edge if edge != centre else centre], fill="white", width=1)
        draw.ellipse([x - 2, y - 2, x + 2, y + 2], fill="white")
        draw.rectangle(box, fill="black", outline="white")
        left, top, _, _ = font.getbbox(name)
        draw.text((box[0] + PAD - left, box[1] + PAD - top), name, fill="white", font=font)
    image.save(png, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    try:
        import klayout.db as db
        import klayout.lay as lay
        from PIL import ImageFont
    except ImportError as error:
        print(f"layout_png: this Python lacks {error.name}", file=sys.stderr)
        return 2
    if not args.gds.is_file():
        print(f"layout_png: {args.gds} is missing: run 'make layout-gds' first", file=sys.stderr)
        return 2
    layers = Path(os.environ.get("PDK_ROOT", "")) / LAYERS
    if not layers.is_file():
        print(f"layout_png: the kit's layer properties are not at $PDK_ROOT/{LAYERS}", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers))
    view.set_config("text-visible", "false")
    view.max_hier()

    # The drawing fills the image less a margin for the labels, so every pin maps to a known pixel.
    bounds = view.cellview(0).layout().top_cell().dbbox()
    scale = max(bounds.width() / (args.width - 80), bounds.height() / (args.height - 80))
    target = db.DBox(bounds.center().x - scale * args.width / 2, bounds.center().y - scale * args.height / 2,
                     bounds.center().x + scale * args.width / 2, bounds.center().y + scale * args.height / 2)
    view.save_image_with_options(str(args.png), args.width, args.height, 0, 0, 0, target, False)

    font = ImageFont.load_default(size=TEXT_SIZE)

    def measure(name):
        left, top, right, bottom = font.getbbox(name)
        return right - left, bottom - top

    pins = [(name, round((x - target.left) / scale), round((target.top - y) / scale))
            for name, x, y in port_labels(view.cellview(0).layout())]
    pins.sort(key=lambda pin: (pin[2], pin[1]))
    try:
        placed = place_labels(pins, measure, args.width, args.height)
    except ValueError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    draw_labels(args.png, placed)
    print(f"layout_png: wrote {args.png} with {len(placed)} port labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())

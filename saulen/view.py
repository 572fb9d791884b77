"""python -m saulen.view CELL PNG: a picture of a built layout for the documents."""

import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 1200, 800


def render(gds, png):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2 or not Path(args[0]).is_file():
        print("usage: python -m saulen.view LAYOUT.gds PICTURE.png (the layout must exist)", file=sys.stderr)
        return 2
    render(*args)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Render a routed GDS to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=700, help="width and height in pixels")
    args = parser.parse_args()

    if not args.gds.is_file():
        sys.exit(f"layout_png: {args.gds} not found")

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.size, args.size)
    if not args.png.is_file():
        sys.exit(f"layout_png: {args.png} was not written")


if __name__ == "__main__":
    main()

"""Layout snapshot as PNG"""

import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, int(width * 0.75))
    print(f"snapshot: {png}")


if __name__ == "__main__":
    main()

"""PNG of a drawn cell, all levels shown, for the documents."""

import sys

import klayout.lay as lay


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main(*sys.argv[1:3])

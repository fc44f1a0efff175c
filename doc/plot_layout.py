# Core layout plot

import os
import sys

import klayout.db
import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # load the layout with the kit's layer colours
    print(f"plot_layout: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # write a small image
    view.set_config("background-color", "#ffffff")
    view.save_image_with_options(png, 1000, 400, 0, 0, 0, klayout.db.DBox(), False)
    print(f"plot_layout: wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main()

# Layout picture
import os
import sys

import pya


def stop(message):
    """End the script with a message and a failing exit status: KLayout takes SystemExit("text") as success."""
    print(f"picture: {message}", file=sys.stderr)
    raise SystemExit(1)


cell = globals().get("cell") or os.environ.get("CELL")
if not cell:
    stop("give the cell with -rd cell=NAME")
gds = f"build/gds/{cell}.gds"
png = f"docs/layout-{cell}.png"
if not os.path.exists(gds):
    stop(f"{gds} is missing; run make layout first")

# draw every layer in the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()

# keep the picture small: 800 px on its long side
box = view.active_cellview().cell.dbbox()
width, height = (800, max(200, int(800 * box.height() / box.width()))) if box.width() >= box.height() \
    else (max(200, int(800 * box.width() / box.height())), 800)
view.save_image(png, width, height)
print(f"picture: wrote {png} ({width} x {height})")

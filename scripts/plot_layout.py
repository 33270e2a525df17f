"""Routed block plot"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("dq_ctrl", "lane_rx")
PIXELS = 600
# fill, decap and tap cells hide the routing in a picture of this size
HIDDEN_CELLS = ("FILLER", "DECAP", "TAPCELL")
# metal layers of the ASAP7 GDS, lowest first, with their colours
METALS = (("M1", 19, "#9e9e9e"), ("M2", 20, "#1f77b4"), ("M3", 30, "#2ca02c"), ("M4", 40, "#d62728"),
          ("M5", 50, "#9467bd"), ("M6", 60, "#ff7f0e"), ("M7", 70, "#17becf"))
OUTLINE = (255, 0)


def say(text):
    print(f"plot_layout: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--work", help="run folder of flow/run.sh (default build/flow/BLOCK)")
    parser.add_argument("--out", help="PNG to write (default doc/img/BLOCK_layout.png)")
    args = parser.parse_args()

    work = Path(args.work) if args.work else ROOT / "build" / "flow" / args.block
    gds = work / "results" / "asap7" / args.block / "base" / "6_final.gds"
    out = Path(args.out) if args.out else ROOT / "doc" / "img" / f"{args.block}_layout.png"
    if not gds.is_file():
        say(f"no final GDS at {gds}")
        return 1

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        say("the klayout module is missing; run this with $PYTHON_EXE")
        return 1

    # Read the layout, drop the physical-only cells and flatten the rest, so that no cell
    # frame is drawn
    say(f"reading {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    hidden = [cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(HIDDEN_CELLS)]
    for index in hidden:
        layout.prune_cell(index, -1)
    die = top.bbox()
    top.flatten(True)

    # Keep the die outline on a layer of its own, since every cell brings a boundary
    top.shapes(layout.layer(*OUTLINE)).insert(die)
    say(f"top cell {top.name}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
        f"{len(hidden)} physical-only cell masters left out")

    # Show the metals and the die outline alone
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.clear_layers()
    for name, layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 0
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{OUTLINE[0]}/{OUTLINE[1]}@1"
    node.frame_color = 0
    node.dither_pattern = 1
    node.width = 2
    view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Draw the whole block
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("bitmap-oversampling", "2")
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), PIXELS, PIXELS)
    if not out.is_file() or out.stat().st_size == 0:
        say(f"no image written to {out}")
        return 1
    say(f"wrote {out} ({out.stat().st_size // 1024} KiB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

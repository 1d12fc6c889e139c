"""Generates the layout PNGs in doc/: `python3 tools/layout_png.py CELL` writes doc/layout_CELL.png.

It makes build/layout/CELL.mag from layout/CELL.tcl when that is out of date, has Magic write
build/layout/CELL.gds, and renders the GDS with KLayout in batch mode in the kit's layer colours.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIDTH = 800


def render(gds, png, layer_properties):
    # runs inside `klayout -zz -r`, which supplies pya and the -rd variables
    import pya

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


def main(cell):
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A")
    mag = f"build/layout/{cell}.mag"
    gds = f"build/layout/{cell}.gds"
    png = f"doc/layout_{cell}.png"
    subprocess.run(["make", "-s", mag], cwd=ROOT, check=True)

    # GDS FROM MAGIC
    script = f"build/layout/{cell}_gds.tcl"
    with open(os.path.join(ROOT, script), "w") as handle:
        handle.write(f"addpath build/layout\nload {cell}\ngds write {gds}\nquit -noprompt\n")
    if os.path.exists(os.path.join(ROOT, gds)):
        os.remove(os.path.join(ROOT, gds))
    rcfile = os.path.join(kit, "libs.tech/magic/sky130A.magicrc")
    log = os.path.join(ROOT, f"build/layout/{cell}_gds.log")
    with open(log, "w") as handle:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, script],
                       cwd=ROOT, stdin=subprocess.DEVNULL, stdout=handle,
                       stderr=subprocess.STDOUT, check=True)
    if not os.path.isfile(os.path.join(ROOT, gds)):
        sys.exit(f"layout_png: Magic wrote no {gds} (see {log})")

    # PNG FROM KLAYOUT
    os.makedirs(os.path.join(ROOT, "doc"), exist_ok=True)
    if os.path.exists(os.path.join(ROOT, png)):
        os.remove(os.path.join(ROOT, png))
    layer_properties = os.path.join(kit, "libs.tech/klayout/tech/sky130A.lyp")
    subprocess.run(["klayout", "-zz", "-r", os.path.abspath(__file__),
                    "-rd", f"gds={gds}", "-rd", f"png={png}",
                    "-rd", f"layer_properties={layer_properties}"],
                   cwd=ROOT, check=True)
    if not os.path.isfile(os.path.join(ROOT, png)):
        sys.exit(f"layout_png: KLayout wrote no {png}")
    print(png)


if __name__ == "__main__":
    if "png" in globals():
        render(gds, png, layer_properties)  # noqa: F821 (set by klayout -rd)
    elif len(sys.argv) == 2:
        main(sys.argv[1])
    else:
        sys.exit("usage: python3 tools/layout_png.py CELL")

"""Routed layout of the control logic, from one flow run.

    build/venv/bin/python3 scripts/flow_layout.py RUN_DIR OUT_PNG "RUN NAME"

RUN_DIR is the flow bench's folder (build/run/flow, or the bench's folder of
a sign-off run), whose final GDS KLayout draws, metal layers M1 to M6 only.
KLayout's Python module lives in the interpreter named by PYTHON_EXE, so this
script runs itself there to draw the layout and frames the picture here with
matplotlib. RUN NAME is put on the plot.
"""

import os
import pathlib
import subprocess
import sys

STAGE = pathlib.Path("results", "asap7", "quasip_ctrl", "base")
PIXELS = 600

# Metal layers drawn, lowest first: name, GDS layer, colour, KLayout dither
# pattern (0 solid, 5 and 9 hatched)
METALS = [
    ("M1", 19, "#c8c8c8", 0),
    ("M2", 20, "#3060d0", 5),
    ("M3", 30, "#20a040", 9),
    ("M4", 40, "#d03030", 5),
    ("M5", 50, "#e09000", 9),
    ("M6", 60, "#9040c0", 5),
]


class LayoutError(Exception):
    pass


def render(gds, png):
    # Runs under KLayout's interpreter: draw the metals through every level
    # and print the box in um
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-show-ruler", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.clear_layers()
    for name, layer, colour, dither in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.name = name
        node.fill_color = int(colour[1:], 16)
        node.frame_color = int(colour[1:], 16)
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    view.save_image_with_options(str(png), PIXELS, PIXELS, 0, 0, 0, box, False)
    print(box.left, box.bottom, box.right, box.top)


def draw(run_dir, out, name):
    gds = pathlib.Path(run_dir) / STAGE / "6_final.gds"
    if not gds.is_file():
        raise LayoutError(f"missing {gds}: run the flow bench first")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise LayoutError("PYTHON_EXE is not set (the interpreter with KLayout's module)")
    raw = pathlib.Path(run_dir) / "layout_raw.png"
    raw.unlink(missing_ok=True)
    print(f"flow_layout: drawing {gds}")
    result = subprocess.run([python, __file__, "--render", str(gds), str(raw)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LayoutError(f"KLayout failed on {gds}: {result.stderr.strip()}")
    try:
        left, bottom, right, top = (float(value) for value in result.stdout.split())
    except ValueError:
        raise LayoutError(f"KLayout printed no box: {result.stdout.strip()}") from None
    if not raw.is_file():
        raise LayoutError(f"KLayout wrote no {raw}")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.patches
    import matplotlib.pyplot as plt

    # Frame the picture in um and name the run
    figure, axis = plt.subplots(figsize=(6.0, 5.6))
    axis.imshow(plt.imread(raw), extent=(left, right, bottom, top))
    axis.legend(handles=[matplotlib.patches.Patch(color=colour, label=name) for name, _, colour, _ in METALS],
                loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=8, frameon=False)
    axis.set_xlabel("x (um)")
    axis.set_ylabel("y (um)")
    axis.set_title(f"quasip_ctrl, routed layout, OpenROAD flow on asap7\n"
                   f"{right - left:.1f} x {top - bottom:.1f} um die\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)

    # Keep the file small with a palette of 64 colours
    from PIL import Image

    with Image.open(out) as image:
        image.convert("RGB").quantize(64).save(out, optimize=True)
    print(f"flow_layout: wrote {out}")


def main(arguments):
    if arguments[:1] == ["--render"] and len(arguments) == 3:
        render(*arguments[1:])
        return 0
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        draw(*arguments)
    except LayoutError as error:
        print(f"flow_layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

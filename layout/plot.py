#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot.py         picture of the drawn DCO parts
# -----------------------------------------------------------------------------
"""Writes doc/plots/dco_core-layout.png from the dco_core that `make layout`
leaves in build/layout. Run with the Python that has the klayout module:

    $PYTHON_EXE layout/plot.py build/layout doc/plots/dco_core-layout.png
"""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS   = ("dco_core",)
WIDTH   = 1600
PDK     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MAGICRC = PDK / "magic" / "sky130A.magicrc"
LAYERS  = PDK / "klayout" / "tech" / "sky130A.lyp"


def write_gds(folder):
    """GDS of every cell, written by Magic next to its .mag."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as script:
        for cell in CELLS:
            script.write(f"load {cell}\ngds write {cell}.gds\n")
        script.write("quit -noprompt\n")
    try:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                       cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                       stderr=subprocess.STDOUT, check=True)
    finally:
        os.unlink(script.name)
    missing = [cell for cell in CELLS if not (folder / f"{cell}.gds").is_file()]
    if missing:
        raise RuntimeError(f"Magic wrote no GDS for {', '.join(missing)}")


def compose(folder):
    """The core as Magic wrote it."""
    layout = db.Layout()
    layout.read(str(folder / f"{CELLS[0]}.gds"))
    return layout, layout.cell(CELLS[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plot.py", description="picture of the drawn DCO parts")
    parser.add_argument("folder", type=Path, help="build/layout after make layout")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args(argv)

    try:
        write_gds(options.folder)
        layout, top = compose(options.folder)
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        print(f"plot.py: {error}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(str(options.output), WIDTH, height)
    print(f"plot.py: wrote {options.output} ({WIDTH} x {height} px)")
    return 0 if index >= 0 else 1


if __name__ == "__main__":
    sys.exit(main())

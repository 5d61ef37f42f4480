# ==============================================================================
# build.py  cell layouts from the primitives through Magic
# ==============================================================================

import argparse
import importlib
import pathlib
import shutil
import sys

from vernal_tick import magic

CELLS = ["osc_a_stage", "long_buffer"]


def build_cell(name, root):
    module = importlib.import_module(f"vernal_tick.blocks.{name}")
    layout = module.layout(cache=root / "footprints")
    gds = (root / "gds" / f"{name}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    # Magic loads a .mag left by an earlier build and paints over it, so the folder is emptied first
    folder = root / "mag" / name
    if folder.exists():
        shutil.rmtree(folder)
    magic.run(layout.tcl(str(gds)), folder)
    if not gds.is_file():
        raise magic.MagicError(f"Magic wrote no GDS for {name}")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.build")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--root", default="build", type=pathlib.Path)
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}; cells are {', '.join(CELLS)}")
        print(f"built {build_cell(name, args.root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

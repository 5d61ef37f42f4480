# ==============================================================================
# build.py  cell layouts from the primitives through Magic
# ==============================================================================

import argparse
import importlib
import pathlib
import shutil
import sys

from vernal_tick import magic

# children before the blocks that place them
CELLS = ["osc_a_stage", "osc_b_stage", "noheader_stage", "long_buffer", "schmitt_buffer", "rise_latch", "mim_tile",
         "osc_a", "osc_b", "osc_noheader", "osc_latch", "wake_osc", "wake_osc_b", "wake_osc_noheader",
         "wake_osc_schmitt", "wake_osc_latch"]


def module(name):
    return importlib.import_module(f"vernal_tick.blocks.{name}")


def cell_layout(name, root, done=None):
    """The layout of a cell, with the layouts of the cells it places worked out first."""
    done = {} if done is None else done
    if name not in done:
        children = getattr(module(name), "CHILDREN", ())
        if children:
            placed = {child: cell_layout(child, root, done) for child in children}
            done[name] = module(name).layout(placed)
        else:
            done[name] = module(name).layout(cache=root / "footprints")
    return done[name]


def descendants(name):
    found = []
    for child in getattr(module(name), "CHILDREN", ()):
        found += descendants(child) + [child]
    return found


def build_cell(name, root, done=None):
    layout = cell_layout(name, root, done)
    paths = [(root / "mag" / child).resolve() for child in dict.fromkeys(descendants(name))]
    missing = [path for path in paths if not path.is_dir()]
    if missing:
        raise magic.MagicError(f"{name} places cells not built yet: {', '.join(map(str, missing))}")
    gds = (root / "gds" / f"{name}.gds").resolve()
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()

    # Magic loads a .mag left by an earlier build and paints over it, so the folder is emptied first
    folder = root / "mag" / name
    if folder.exists():
        shutil.rmtree(folder)
    magic.run(layout.tcl(str(gds), paths), folder)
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

    # a block is built after the cells it places
    wanted = set(args.cells)
    for name in args.cells:
        wanted.update(descendants(name))
    done = {}
    for name in [cell for cell in CELLS if cell in wanted]:
        print(f"built {build_cell(name, args.root, done)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# __main__.py  layout check of the library's built cells
# ==============================================================================

import argparse
import pathlib
import sys

from vernal_tick.layout_check import report

CONFIG = "signoff/wake_osc.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vernal_tick.layout_check")
    parser.add_argument("cells", nargs="*", help="cells of the library to check, every one if none")
    parser.add_argument("--root", default=".", type=pathlib.Path)
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)

    try:
        from vernal_tick.layout_check import extract
    except ImportError as error:
        print(f"layout-check: FAIL, KLayout's Python module is missing ({error})")
        return 1

    paths = report.library(args.root, args.config)
    unknown = [cell for cell in args.cells if cell not in paths]
    if unknown:
        parser.error(f"not in the library: {', '.join(unknown)}")
    chosen = args.cells or list(paths)

    failed, devices = [], 0
    for name in chosen:
        path = paths[name]
        if not path.is_file():
            print(f"layout-check: {name}: no GDS at {path}")
            failed.append(name)
            continue
        try:
            cell = extract.read(path, name)
        except extract.ReadError as error:
            print(f"layout-check: {name}: {error}")
            failed.append(name)
            continue
        if not cell.shapes:
            print(f"layout-check: {name}: the cell is empty")
            failed.append(name)
            continue
        lines = report.findings(cell)
        for line in lines:
            print(f"layout-check: {line}")
        if lines:
            failed.append(name)
        devices += len(cell.devices)
        long = sum(device.long for device in cell.devices)
        state = "fail" if lines else "pass"
        gates = f"{len(cell.devices)} gate" + ("s" if len(cell.devices) != 1 else "")
        detail = f"{gates}, {long} long" if cell.devices else "no MOS device, nothing to check"
        print(f"layout-check: {name}: {detail}, {state}")

    if not devices and not failed:
        print("layout-check: FAIL, no MOS device was found in any cell")
        return 1
    if failed:
        print(f"layout-check: FAIL in {len(failed)} of {len(chosen)} cells: {', '.join(failed)}")
        return 1
    print(f"layout-check: PASS, {len(chosen)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Write the GDS of every signed-off primitive"""

import argparse
import pathlib
import sys

from cerise_shift.cells import CELLS, build


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out_dir", type=pathlib.Path)
    parser.add_argument("cells", nargs="*", help="cell names, all by default")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    args.out_dir.mkdir(parents=True, exist_ok=True)
    for name in names:
        layout, cell = build(name)
        path = args.out_dir / f"{name}.gds"
        layout.write(str(path))
        print(f"wrote {path} ({cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

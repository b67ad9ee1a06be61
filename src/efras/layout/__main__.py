"""Write each cell's Magic Tcl and, with --build, run Magic on it."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..kit import KitError, load_kit
from ..magic import MagicError, emit_tcl, run_magic
from . import GENERATORS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m efras.layout")
    parser.add_argument("cells", nargs="*", help="cell names (default: every cell)")
    parser.add_argument("--out", default="cells", help="folder for NAME/NAME.tcl (default: cells)")
    parser.add_argument("--build", metavar="FOLDER", help="run Magic, one run folder per cell, and leave NAME.gds and NAME.lef here")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        parser.error(f"unknown cell: {' '.join(unknown)}")
    try:
        kit = load_kit()
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Write Tcl
    scripts = {}
    for name in names:
        cell = GENERATORS[name](kit)
        path = Path(args.out) / name / f"{name}.tcl"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(emit_tcl(cell, f"python -m efras.layout {name}"))
        scripts[name] = path
        print(f"layout: wrote {path}")
    if not args.build:
        return 0

    # Run Magic
    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)

    def run(name):
        folder = run_magic(scripts[name], build / "run" / name, kit.magicrc)
        for suffix in (".gds", ".lef"):
            produced = folder / f"{name}{suffix}"
            if not produced.is_file():
                raise MagicError(f"magic wrote no {produced.name} for {name} (see {folder / 'magic.log'})")
            produced.replace(build / produced.name)
        return name

    failed = False
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {name: pool.submit(run, name) for name in names}
        for name, future in futures.items():
            try:
                future.result()
                print(f"layout: built {build / name}.gds and .lef")
            except MagicError as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

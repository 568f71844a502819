#!/usr/bin/env python3
"""Copy the plots of a signoff run folder into docs/plots (used by `make run`).

    python3 benches/collect_plots.py RUN_FOLDER DEST NAME.png [NAME.png ...]

Copies each named plot that the run wrote (the newest, if several). A plot that the run did not
write is an error: the bench wrote nothing, so there is nothing to commit.
"""
import glob
import os
import shutil
import sys

def main(src, dest, wanted):
    os.makedirs(dest, exist_ok=True)
    missing = []
    for name in wanted:
        found = sorted(glob.glob(os.path.join(src, "**", name), recursive=True))
        if not found:
            missing.append(name)
            continue
        shutil.copy(found[-1], os.path.join(dest, name))
        print(f"{found[-1]} -> {dest}/{name}")
    if missing:
        sys.exit(f"collect_plots: the run in {src} wrote no {', '.join(missing)}")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])

#!/usr/bin/env python3
# ============================================================================
# make_divider.py  Generator of the wrdata reader cases
# ============================================================================
# Made divider_multi.txt, divider_single.txt and divider_named.txt in this
# folder by running "ngspice -b divider.sp" here.

import subprocess
import sys
from pathlib import Path

HERE    = Path(__file__).resolve().parent
OUTPUTS = ("divider_multi.txt", "divider_single.txt", "divider_named.txt")


def main():
    for name in OUTPUTS:
        (HERE / name).unlink(missing_ok=True)

    # ngspice can exit 0 after a failed run, so check every output exists
    subprocess.run(["ngspice", "-b", "divider.sp"], cwd=HERE, check=True,
                   stdout=subprocess.DEVNULL)
    missing = [name for name in OUTPUTS if not (HERE / name).is_file()]
    if missing:
        sys.exit(f"ngspice did not write {', '.join(missing)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Fails a run whose operating point fell back to a transient one."""

import argparse
import os
import sys

FALLBACK = "Transient op started"


def fallbacks(text):
    return text.count(FALLBACK)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv)
    try:
        with open(args.log, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        print(f"opcheck: cannot read {args.log}: {error}", file=sys.stderr)
        return 2
    if "Doing analysis" not in text:
        print(f"opcheck: {args.log} shows no analysis", file=sys.stderr)
        return 2
    count = fallbacks(text)
    if count:
        print(f"opcheck: {count} operating points fell back to a transient one; the run is void", file=sys.stderr)
        return 1
    print("every operating point converged by Newton, gmin or source stepping")
    return 0


if __name__ == "__main__":
    sys.exit(main())

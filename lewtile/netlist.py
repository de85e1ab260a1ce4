"""Reference netlists of the primitive sweep"""

import argparse
import os
import sys


def main(argv=None):
    from .kit import Kit
    from .sweep import SWEEP, names, reference

    parser = argparse.ArgumentParser(description="Write the reference netlists of the primitive sweep.")
    parser.add_argument("--out", default="build/netlist")
    arguments = parser.parse_args(argv)
    os.makedirs(arguments.out, exist_ok=True)
    kit = Kit()
    for entry in SWEEP:
        path = os.path.join(arguments.out, names(entry, kit)[1] + ".spice")
        with open(path, "w") as handle:
            handle.write(reference(entry, kit))
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

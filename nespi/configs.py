"""Command line of a generator with named configurations: --config NAME -o FILE."""

import argparse
import sys
from pathlib import Path


def main(prog, configs, make, argv=None, default="default"):
    """Run make(params, path, name) for the configuration asked for and print the line it returns."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--config", choices=sorted(configs), default=default)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        line = make(configs[args.config], Path(args.output), args.config)
    except (ValueError, OSError) as error:
        print(f"{prog.split()[-1]}: {error}", file=sys.stderr)
        return 1
    print(line)
    return 0

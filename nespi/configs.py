"""Command line of a generator with named configurations: --config NAME -o FILE."""

import argparse
import os
import sys
from pathlib import Path


class OutputError(ValueError):
    pass


def describe(error):
    """One line for an OSError, naming the file and, where one is in the way, the file that is not a folder."""
    name = error.filename
    if name is None:
        return str(error)
    path = Path(name)
    for part in (path, *path.parents):
        if part.exists() and not part.is_dir() and part != path:
            return f"{name}: {part} is a file, not a folder"
    if isinstance(error, FileExistsError) and path.exists() and not path.is_dir():
        return f"{name} is a file, so no folder can be made there"
    return f"{name}: {error.strerror or error}"


def prepare(path, folder=False):
    """Make the output's folder, or refuse a path that cannot be written, before anything is drawn."""
    path = Path(path)
    target = path if folder else path.parent
    for part in (target, *target.parents):
        if part.exists() and not part.is_dir():
            raise OutputError(f"{path}: {part} is a file, not a folder")
    if not folder and path.is_dir():
        raise OutputError(f"{path} is a folder, not a file")
    try:
        target.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise OutputError(f"{path}: cannot make the folder {target} ({error.strerror})") from None
    if not os.access(target, os.W_OK | os.X_OK) or (path.exists() and not folder and not os.access(path, os.W_OK)):
        raise OutputError(f"{path}: {target} is not writable")
    return path


def run(prog, make, output):
    """Call make(path) on a prepared output path and print the line it returns, or one line of error."""
    name = prog.split()[-1]
    try:
        line = make(prepare(output))
    except ValueError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{name}: {describe(error)}", file=sys.stderr)
        return 1
    print(line)
    return 0


def main(prog, configs, make, argv=None, default="default"):
    """Run make(params, path, name) for the configuration asked for."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--config", choices=sorted(configs), default=default)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    return run(prog, lambda path: make(configs[args.config], path, args.config), args.output)

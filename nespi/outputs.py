"""Output files of the nespi command: refused before anything runs, and written together or not at all."""

import argparse
import contextlib
import os
import shutil
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what make passes to write the project's own build tree
INTO_BUILD = "--into-build"


class OutputError(ValueError):
    pass


def given(text):
    """argparse type of a file, folder or name option: an empty value is refused, not ignored."""
    if not text.strip():
        raise argparse.ArgumentTypeError(f"the value {text!r} is empty")
    return text


def build_tree(path):
    """The build/ folder of a nespi checkout that path lies in, or None.

    A checkout is this package's own or any folder with signoff/wakeup.toml, so
    a faulted copy that signoff builds is one too.
    """
    resolved = Path(path).resolve()
    for folder in (resolved, *resolved.parents):
        if folder.name == "build" and (folder.parent == ROOT or (folder.parent / "signoff/wakeup.toml").is_file()):
            return folder
    return None


def check(path, option, suffix=None, folder=False, into_build=False):
    """Refuse an output that cannot or must not be written, naming the option and the path."""
    text = str(path)
    if not text.strip():
        raise OutputError(f"{option}: the value {text!r} is empty")
    path = Path(text)
    tree = build_tree(path)
    if tree is not None and not into_build:
        raise OutputError(f"{option} {path} lies inside {tree}, which only make writes because signoff "
                          f"judges it, so write it elsewhere")
    if folder and path.exists() and not path.is_dir():
        raise OutputError(f"{option} {path} is a file, not a folder")
    if not folder and path.is_dir():
        raise OutputError(f"{option} {path} is a folder, not a file")
    if suffix and path.suffix.lower() != suffix:
        raise OutputError(f"{option} {path}: the file must end in {suffix}")
    target = (path if folder else path.parent).absolute()
    for part in (target, *target.parents):
        if part.exists():
            if not part.is_dir():
                raise OutputError(f"{option} {path}: {part} is a file, not a folder")
            if not os.access(part, os.W_OK | os.X_OK):
                raise OutputError(f"{option} {path}: {part} is not writable")
            break
    if not folder and path.exists() and not os.access(path, os.W_OK):
        raise OutputError(f"{option} {path} is not writable")
    return path


def distinct(outputs):
    """Refuse two options that name one file; outputs maps option to path or None."""
    seen = {}
    for option, path in outputs.items():
        if path is None:
            continue
        key = Path(path).resolve()
        if key in seen:
            raise OutputError(f"{seen[key]} and {option} both name {path}")
        seen[key] = option


def _make_folder(folder):
    """Make a folder and its parents; return the ones made, deepest last."""
    missing = [part for part in (folder, *folder.parents) if not part.exists()]
    folder.mkdir(parents=True, exist_ok=True)
    return list(reversed(missing))


@contextlib.contextmanager
def together(paths):
    """Stand-in paths to write, moved onto paths once the block ends.

    Each stand-in sits in a hidden folder beside its file, and whatever is written
    in that folder moves with it (a GDS and its .inputs.json). When the block
    fails, nothing moves, and the folders made for it are removed again.
    """
    paths = [Path(path) for path in paths]
    made, stages, moved = [], [], []
    done = False
    try:
        for path in paths:
            made += _make_folder(path.parent)
            stages.append(Path(tempfile.mkdtemp(prefix=f".{path.name}.", dir=path.parent)))
        try:
            yield [stage / path.name for stage, path in zip(stages, paths)]
        except OSError as error:
            # name the file the user asked for, not its stand-in
            for stage, path in zip(stages, paths):
                if error.filename and Path(error.filename).parent == stage:
                    error.filename = str(path.parent / Path(error.filename).name)
            raise
        for stage, path in zip(stages, paths):
            for item in sorted(stage.iterdir()):
                target = path.parent / item.name
                os.replace(item, target)
                moved.append(target)
        done = True
    finally:
        for stage in stages:
            shutil.rmtree(stage, ignore_errors=True)
        if not done:
            for target in moved:
                target.unlink(missing_ok=True)
            for folder in reversed(made):
                with contextlib.suppress(OSError):
                    folder.rmdir()

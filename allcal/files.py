"""Output folders written as whole sets."""

import os
import shutil
import tempfile
from pathlib import Path

from allcal import AllcalError


def writable_folder(folder, label):
    """Refuse a folder that is a file, lies below a file or cannot be written; label names the option."""
    for place in (Path(folder), *Path(folder).parents):
        if not place.exists():
            continue
        if not place.is_dir():
            raise AllcalError(f"{label}: {place} is a file, not a folder")
        if not os.access(place, os.W_OK | os.X_OK):
            raise AllcalError(f"{label}: cannot write in {place}")
        return


def check_folder(folder, names):
    """Refuse an output folder, or a file in it, that cannot take the set, before any work."""
    folder = Path(folder)
    writable_folder(folder, f"--out {folder}")
    for name in names:
        target = folder / name
        if target.is_dir():
            raise AllcalError(f"{target}: a folder stands where the output file must go")


def write_set(folder, writers):
    """Write every file, then move the whole set into place, or leave the old set as it was.

    writers maps a file name to its text or to a function that writes the file at a path.
    """
    folder = Path(folder)
    check_folder(folder, writers)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=folder))
    except OSError as error:
        raise AllcalError(f"{folder}: cannot write there ({error.strerror})") from None
    try:
        for name, content in writers.items():
            if callable(content):
                content(staging / name)
            else:
                (staging / name).write_text(content)
        install(folder, staging, list(writers))
    except OSError as error:
        raise AllcalError(f"{folder}: the set was not written ({error}); the old files are as they were") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def install(folder, staging, names):
    """Move staged files over the old ones, putting every old file back if one move fails."""
    backup = staging / ".old"
    backup.mkdir()
    saved, placed = [], []
    try:
        for name in names:
            target = folder / name
            if target.exists() or target.is_symlink():
                os.replace(target, backup / name)
                saved.append(name)
            os.replace(staging / name, target)
            placed.append(name)
    except OSError:
        for name in placed:
            (folder / name).unlink(missing_ok=True)
        for name in saved:
            os.replace(backup / name, folder / name)
        raise


def output_file(text, example):
    """Refuse an --out that cannot take a file, before any run."""
    out = Path(text)
    if str(text).endswith("/") or out.is_dir():
        raise AllcalError(f"--out: {text} is a folder; give the file to write, such as {out / example}")
    if out.exists() and not out.is_file():
        raise AllcalError(f"--out: {text} is not a regular file")
    writable_folder(out.parent, f"--out {text}")
    return out


def write_file(out, text):
    """Write through a temporary file, so that a failed or stopped run leaves the old file as it was."""
    out = Path(out)
    partial = out.with_name(out.name + ".partial")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        os.replace(partial, out)
    except OSError as error:
        raise AllcalError(f"--out: cannot write {out} ({error.strerror})") from None
    finally:
        partial.unlink(missing_ok=True)


def read_input(path, what, hint=""):
    """Return the bytes of an input file, or stop with one line that names it."""
    path = Path(path)
    try:
        return path.read_bytes()
    except FileNotFoundError:
        raise AllcalError(f"{path}: {what} not found{hint}") from None
    except OSError as error:
        raise AllcalError(f"{path}: cannot read {what} ({error.strerror})") from None

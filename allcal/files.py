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

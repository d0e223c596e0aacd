"""Writes a set of output files so that the set is replaced whole or not at all."""

import contextlib
import os
import shutil
import tempfile
from pathlib import Path


class PublishError(OSError):
    pass


def _files(folder):
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if not path.is_dir())


def _commit(scratch, folder, backup):
    placed = []
    try:
        for relative in _files(scratch):
            target = folder / relative
            if target.is_dir() and not target.is_symlink():
                raise PublishError(f"{target}: is a folder, so the set can't replace it")
            target.parent.mkdir(parents=True, exist_ok=True)
            saved = None
            if target.exists() or target.is_symlink():
                saved = backup / relative
                saved.parent.mkdir(parents=True, exist_ok=True)
                os.replace(target, saved)
            placed.append((target, saved))
            os.replace(scratch / relative, target)
    except OSError as error:
        # restore the old set
        for target, saved in reversed(placed):
            if target.exists() or target.is_symlink():
                target.unlink()
            if saved is not None:
                os.replace(saved, target)
        if isinstance(error, PublishError):
            raise
        raise PublishError(f"{error.filename or folder}: {error.strerror}; nothing was replaced") from None


def check_writable(folder):
    """Refuse a folder that can't be made or written, before any work goes into its files."""
    folder = Path(folder).absolute()
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise PublishError(f"{existing}: is not a folder, so {folder} can't be made")
    if not os.access(existing, os.W_OK | os.X_OK):
        raise PublishError(f"{existing}: can't be written, so {folder} can't be made or filled")


@contextlib.contextmanager
def replace_together(folder):
    """Yield a scratch folder; on a clean exit its files replace their namesakes in folder together."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        scratch = Path(tempfile.mkdtemp(prefix=".scratch-", dir=folder.parent))
    except OSError as error:
        raise PublishError(f"{error.filename or folder}: {error.strerror}") from None
    try:
        (scratch / "new").mkdir()
        yield scratch / "new"
        _commit(scratch / "new", folder, scratch / "old")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def write_texts(texts, folder):
    """Write {relative name: text} under folder as one set."""
    with replace_together(folder) as scratch:
        for name, text in texts.items():
            path = scratch / name
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

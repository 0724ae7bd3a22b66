import os
from pathlib import Path


class OutputError(Exception):
    pass


def check(paths):
    """Refuses, before anything is written, a file that cannot be written where it is asked for."""
    for path in map(Path, paths):
        if path.is_dir():
            raise OutputError(f"cannot write {path}: it is a folder")
        if path.exists() and not os.access(path, os.W_OK):
            raise OutputError(f"cannot write {path}: the file is read-only")
        folder = path.parent
        while not folder.exists():
            folder = folder.parent
        if not folder.is_dir():
            raise OutputError(f"cannot write {path}: {folder} is a file, not a folder")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise OutputError(f"cannot write {path}: the folder {folder} is read-only")


def folder(path):
    """Refuses an output folder that is a file or lies where no folder can be made."""
    check([Path(path) / "any"])


def write(texts):
    """Writes {path: text} after every path has been checked."""
    check(texts)
    for path, text in texts.items():
        path = Path(path)
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        except OSError as error:
            raise OutputError(f"cannot write {path}: {error.strerror}") from None
    return list(texts)

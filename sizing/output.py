# ----------------------------------------------------------------------------
# output.py : output files written whole or not at all
# ----------------------------------------------------------------------------

import os
import stat
from pathlib import Path

ATTEMPTS = 100


class OutputError(Exception):
    pass


def check(path):
    """Refuse a target that is a folder or a symbolic link, before any run
    whose result it would hold."""
    path = Path(path)
    try:
        mode = os.lstat(path).st_mode
    except OSError:
        return
    if stat.S_ISLNK(mode):
        raise OutputError(f"{path}: is a symbolic link, which is left as it is; nothing was written")
    if stat.S_ISDIR(mode):
        raise OutputError(f"{path}: is a folder; nothing was written")


# A fresh name that nothing else holds. O_EXCL refuses any file or link
# already at the name, so nothing is written through a planted link.
def _temporary(path):
    flags = os.O_WRONLY | os.O_CREAT | os.O_EXCL | getattr(os, "O_NOFOLLOW", 0)
    for attempt in range(ATTEMPTS):
        temporary = path.parent / f".{path.name}.{os.getpid()}.{attempt}.tmp"
        try:
            return temporary, os.open(temporary, flags, 0o666)
        except FileExistsError:
            continue
    raise OutputError(f"{path}: no free temporary name beside it after {ATTEMPTS} tries; nothing was written")


def write(path, data):
    """Write `data`, text or bytes, to a fresh temporary file beside `path`
    and rename it into place once it is written and synced. On a failure the
    temporary and the folders made for it are removed."""
    path = Path(path)
    check(path)
    data = data.encode() if isinstance(data, str) else bytes(data)

    # folders above the target
    made, temporary, done = [], None, False
    missing = [folder for folder in (path.parent, *path.parent.parents) if not os.path.lexists(folder)]
    try:
        for folder in reversed(missing):
            try:
                os.mkdir(folder)
            except OSError as error:
                raise OutputError(f"{path}: cannot make the folder {folder} ({error.strerror}); nothing was written") from None
            made.append(folder)

        # temporary, then rename
        try:
            temporary, descriptor = _temporary(path)
        except OSError as error:
            raise OutputError(f"{path}: cannot make a temporary file ({error.strerror}); nothing was written") from None
        try:
            with os.fdopen(descriptor, "wb") as handle:
                handle.write(data)
                handle.flush()
                os.fsync(handle.fileno())
            os.replace(temporary, path)
        except OSError as error:
            raise OutputError(f"{path}: cannot write ({error.strerror}); nothing was written") from None
        done = True
    finally:
        if not done:
            if temporary is not None:
                temporary.unlink(missing_ok=True)
            for folder in reversed(made):
                try:
                    os.rmdir(folder)
                except OSError:
                    pass

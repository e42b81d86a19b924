import hashlib
import os
import zipfile
from pathlib import Path

import numpy as np

from ifaged.spice.deck import file_digest, included_files, portable_text


class CacheError(RuntimeError):
    pass


def deck_key(deck_text, spiceinit, version, base=None):
    """key of a loaded deck: its text with each included path replaced by the file's digest,
    and the contents of every file it pulls in, so that the same deck in another copy of the
    project finds the same runs"""
    digest = hashlib.sha256()
    for part in ("deck", portable_text(deck_text, base), "spiceinit", spiceinit,
                 "ngspice", version):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in included_files(deck_text, base):
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def point_key(deck, alters):
    digest = hashlib.sha256(deck.encode())
    for command in alters:
        digest.update(b"\0")
        digest.update(command.encode())
    return digest.hexdigest()


def _vectors(value):
    if not isinstance(value, dict) or not value:
        raise TypeError("a cache entry is a mapping of vector names to arrays")
    out = {}
    for name, vector in value.items():
        array = np.asarray(vector)
        if not isinstance(name, str) or array.ndim != 1 or array.dtype.kind != "f":
            raise TypeError(f"cache entry {name!r} is not a real vector")
        out[name] = array.copy()
    return out


class Cache:
    """vectors that ngspice produced, each written as its run ends, so that a stopped or
    failed part resumes from its last run

    Only simulator output is kept, so every measurement and check runs again on a hit.
    """

    def __init__(self, root):
        self.root = Path(root)
        self.hits = 0
        self.written = 0

    def _path(self, key):
        return self.root / key[:2] / f"{key}.npz"

    def get(self, key):
        path = self._path(key)
        if not path.is_file():
            return None
        try:
            with np.load(path, allow_pickle=False) as stored:
                value = {name: stored[name] for name in stored.files}
            value = _vectors(value)
        except (OSError, EOFError, ValueError, TypeError, KeyError, zipfile.BadZipFile) as error:
            raise CacheError(f"{path}: unreadable cache entry ({error}); remove build/cache") from None
        self.hits += 1
        return value

    def put(self, key, value):
        value = _vectors(value)
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        # written aside and renamed, so a reader or a killed writer never sees half a file
        temporary = path.with_name(f"{key}.{os.getpid()}.tmp.npz")
        np.savez_compressed(temporary, **value)
        os.replace(temporary, path)
        self.written += 1

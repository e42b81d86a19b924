import hashlib
import json
import os
from pathlib import Path

from ifaged.spice.deck import file_digest, included_files


def deck_key(deck_text, spiceinit, version, base=None):
    digest = hashlib.sha256()
    for part in ("deck", deck_text, "spiceinit", spiceinit, "ngspice", version):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in included_files(deck_text, base):
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def point_key(deck, alters):
    digest = hashlib.sha256(deck.encode())
    for command in alters:
        digest.update(b"\0")
        digest.update(command.encode())
    return digest.hexdigest()


class Cache:
    """results of one job, staged until the job ends cleanly"""

    def __init__(self, root):
        self.root = Path(root)
        self.staged = {}
        self.hits = 0

    def _path(self, key):
        return self.root / key[:2] / f"{key}.json"

    def get(self, key):
        if key in self.staged:
            self.hits += 1
            return self.staged[key]
        path = self._path(key)
        if path.is_file():
            self.hits += 1
            return json.loads(path.read_text())
        return None

    def put(self, key, value):
        json.dumps(value)
        self.staged[key] = value

    def commit(self):
        for key, value in self.staged.items():
            path = self._path(key)
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary = path.with_suffix(f".{os.getpid()}.tmp")
            temporary.write_text(json.dumps(value))
            os.replace(temporary, path)
        count = len(self.staged)
        self.staged = {}
        return count

    def discard(self):
        self.staged = {}

import functools
import hashlib
import json
import os
import re
from pathlib import Path

from . import BUILD, CharacterisationError

LIBRARY = re.compile(r'^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+', re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r'^[ \t]*\.inc(?:lude)?[ \t]+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)


def _references(text):
    return LIBRARY.findall(text) + INCLUDE.findall(text)


def model_files(deck_text):
    """Every file that a deck loads: its .lib and .include files and each file they include."""
    return list(_model_files(tuple(_references(deck_text))))


@functools.lru_cache(maxsize=64)
def _model_files(references):
    found = []
    pending = [Path(path) for path in references]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        if not path.is_file():
            raise CharacterisationError(f"model file {path} is missing")
        found.append(path)
        for name in _references(path.read_text(errors="replace")):
            included = Path(name)
            pending.append(included if included.is_absolute() else path.parent / included)
    return tuple(found)


@functools.lru_cache(maxsize=None)
def _file_digest(path, size, modified):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def file_digest(path):
    status = Path(path).stat()
    return _file_digest(str(path), status.st_size, status.st_mtime_ns)


def key(deck_text, version, files=None):
    """SHA-256 of the deck text, the contents of every model file it loads and the ngspice version."""
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    for path in files if files is not None else model_files(deck_text):
        digest.update(f"\n{path.name}\n".encode())
        digest.update(file_digest(path).encode())
    digest.update(f"\n{version}\n".encode())
    return digest.hexdigest()


class Cache:
    """One JSON entry per simulated deck, written under a temporary name and renamed."""

    def __init__(self, folder=None):
        self.folder = Path(folder or os.environ.get("TWIN_MARGIN_CACHE") or BUILD / "cache")
        self.hits = 0
        self.misses = 0

    def path(self, entry_key):
        return self.folder / entry_key[:2] / f"{entry_key}.json"

    def lookup(self, entry_key):
        try:
            entry = json.loads(self.path(entry_key).read_text())
            if entry.get("key") != entry_key or "value" not in entry:
                raise ValueError("entry does not match its key")
        except (OSError, ValueError):
            self.misses += 1
            return None
        self.hits += 1
        return entry["value"]

    def store(self, entry_key, value):
        path = self.path(entry_key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f".{path.name}.{os.getpid()}")
        temporary.write_text(json.dumps({"key": entry_key, "value": value}))
        temporary.replace(path)

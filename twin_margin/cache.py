import functools
import hashlib
import json
import os
import logging
import re
from pathlib import Path

from . import BUILD, CharacterisationError

log = logging.getLogger(__name__)

LIBRARY = re.compile(r'^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+', re.IGNORECASE | re.MULTILINE)
# a relative cache folder is taken from where the command started, not from a worker's run folder
STARTED_IN = Path.cwd()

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


def value_digest(value):
    """SHA-256 of the canonical JSON of a value."""
    text = json.dumps(value, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    """One JSON entry per simulated deck, written under a temporary name and renamed."""

    def __init__(self, folder=None):
        given = folder or os.environ.get("TWIN_MARGIN_CACHE") or BUILD / "cache"
        self.folder = STARTED_IN / Path(given)
        self.hits = 0
        self.misses = 0
        self.garbled = 0

    def path(self, entry_key):
        return self.folder / entry_key[:2] / f"{entry_key}.json"

    def lookup(self, entry_key):
        path = self.path(entry_key)
        try:
            data = path.read_bytes()
        except OSError:
            self.misses += 1
            return None
        try:
            entry = json.loads(data)
            reason = self.fault(entry, entry_key)
        except ValueError as error:
            reason = f"unreadable JSON ({error})"
        if reason:
            # the deck is simulated again and the new entry replaces this one
            log.warning("cache entry %s is not used, %s", path, reason)
            self.misses += 1
            self.garbled += 1
            return None
        self.hits += 1
        return entry["value"]

    @staticmethod
    def fault(entry, entry_key):
        if not isinstance(entry, dict):
            return "it is not an entry"
        if entry.get("key") != entry_key:
            return f"it holds the key {entry.get('key')}"
        if "value" not in entry:
            return "it holds no value"
        if "digest" not in entry:
            return "it holds no digest"
        if entry["digest"] != value_digest(entry["value"]):
            return "its value does not match its digest"
        return None

    def store(self, entry_key, value):
        path = self.path(entry_key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_name(f".{path.name}.{os.getpid()}")

        # the digest is taken of the value as a lookup will return it
        returned = json.loads(json.dumps(value))
        temporary.write_text(json.dumps({"key": entry_key, "digest": value_digest(returned),
                                         "value": returned}))
        temporary.replace(path)

import ctypes
import ctypes.util
import logging
import os
import re
from contextlib import contextmanager

import numpy as np

from . import CharacterisationError

log = logging.getLogger(__name__)

SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")
NUDGE = 0.999
ERROR_PATTERN = re.compile(
    r"error|timestep too small|singular matrix|aborted|could not find|unknown|"
    r"no such vector|simulation\(s\) aborted|run simulation\(s\) aborted",
    re.IGNORECASE)


class RunFailed(CharacterisationError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int,
                              ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library_path():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise CharacterisationError("libngspice not found (set NGSPICE_LIBRARY)")
    return name


class Session:
    """One libngspice instance, of which a process can hold only one."""

    _instance = None

    def __new__(cls):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._started = False
        return cls._instance

    def __init__(self):
        if self._started:
            return
        self._lib = ctypes.CDLL(_library_path())
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_Reset.restype = ctypes.c_int
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.output = []
        self.exited = False
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0), _EXIT(self._on_exit),
            _SEND_DATA(lambda *a: 0), _SEND_INIT(lambda *a: 0), _BG_RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(*self._callbacks, None)
        self.version = self._version_line()
        for line in SETTINGS:
            self.command(line)
        self.deck = None
        self.loaded = None
        self._started = True

    def restart(self):
        """Reset and initialise the library again before another circuit is loaded."""
        # remcirc leaves state behind that slowed every later load (7, 16 and 41 s by the third)
        self._lib.ngSpice_Reset()
        self.exited = False
        self._lib.ngSpice_Init(*self._callbacks, None)
        for line in SETTINGS:
            self.command(line)
        self.deck = None

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def _version_line(self):
        self.output.clear()
        self.command("version -s")
        for line in self.output:
            if "ngspice" in line.lower():
                return line.replace("stdout", "").strip()
        raise CharacterisationError("ngspice printed no version line")

    def command(self, text):
        if self.exited:
            raise CharacterisationError("libngspice has exited; the worker must restart")
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            raise RunFailed(f"ngspice refused '{text}'")

    def errors(self):
        return [line for line in self.output
                if line.startswith("stderr") and ERROR_PATTERN.search(line)]

    def load(self, deck_text):
        """Load a circuit after removing the previous one and every plot."""
        if self.deck is not None:
            self.restart()
        self.loaded = None
        self.output.clear()
        lines = [line for line in deck_text.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        self._lib.ngSpice_Circ(array)
        problems = self.errors()
        if problems or self.exited:
            title = lines[0].lstrip("* ").strip() if lines else "empty deck"
            raise RunFailed(f"deck '{title}' did not load: " + " | ".join(problems[:3]))
        self.deck = deck_text

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.v_length <= 0 or not info.contents.v_realdata:
            raise RunFailed(f"vector {name} is missing")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def plots(self):
        names = self._lib.ngSpice_AllPlots()
        result = []
        index = 0
        while names[index]:
            result.append(names[index].decode())
            index += 1
        return result

    def transient(self, step, stop, max_step, vectors, start=0.0):
        """Run one transient, return the named vectors and destroy the plot."""
        self.output.clear()
        self.command(f"tran {step:.6g} {stop:.6g} {start:.6g} {max_step:.6g}")
        problems = self.errors()
        if self.exited:
            raise RunFailed("ngspice exited during the transient")
        try:
            if problems:
                raise RunFailed("; ".join(problems[:3]))
            data = {name: self.vector(name) for name in ("time",) + tuple(vectors)}
            if data["time"][-1] < stop - 0.5 * max_step:
                raise RunFailed(f"transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
        finally:
            self.command("destroy all")
        return data


TRAN = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PWL = re.compile(r"^(v\w+)\s+\S+\s+\S+\s+pwl\((.*)\)\s*$", re.IGNORECASE)
CAPACITOR = re.compile(r"^(c\w+)\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE)
# the DC source of a held pin, whose level differs between side states; a supply is no such pin
LEVEL = re.compile(r"^(vside_\w+)\s+\S+\s+0\s+([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$",
                   re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not match:
        raise CharacterisationError(f"cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def split_deck(text):
    """Circuit lines, and the transient step, stop and largest step of the .tran line."""
    match = TRAN.search(text)
    if not match:
        raise CharacterisationError("deck has no .tran line")
    step, stop, _, max_step = (number(value) for value in match.groups())
    circuit = [line for line in text.splitlines()
               if line.strip() and not TRAN.match(line) and line.strip().lower() != ".end"]
    return circuit, step, stop, max_step


def alterations(old, new):
    """Commands that turn the loaded circuit into the new one, or None when it must be reloaded."""
    if len(old) != len(new) or old[0] != new[0]:
        return None
    commands = []
    for before, after in zip(old, new):
        if before == after:
            continue
        source, capacitor = PWL.match(after), CAPACITOR.match(after)
        if source and PWL.match(before) and before.split()[:3] == after.split()[:3]:
            values = " ".join(source.group(2).split())
            commands.append(f"alter @{source.group(1).lower()}[pwl] = [ {values} ]")
        elif capacitor and CAPACITOR.match(before) and before.split()[:3] == after.split()[:3]:
            commands.append(f"alter {capacitor.group(1).lower()} = {capacitor.group(2)}")
        elif LEVEL.match(after) and LEVEL.match(before) and before.split()[:3] == after.split()[:3]:
            # a held pin of another side state
            commands.append(f"alter {after.split()[0].lower()} = {LEVEL.match(after).group(2)}")
        else:
            return None
    return commands


class Simulator:
    """Runs decks in one session, reloading only when more than the stimulus changes."""

    def __init__(self, name="worker", cache=None):
        self.session = Session()
        self.cache = cache
        self.name = name
        self.runs = 0
        self.retries = 0
        self.loads = 0
        self.part = None
        self.parts = {}

    def _prepare(self, circuit):
        # the circuit in the library is the session's, shared by every simulator of the process
        loaded = self.session.loaded
        commands = None if loaded is None else alterations(loaded, circuit)
        if commands is None:
            self.session.load("\n".join(circuit + [".end"]))
            self.loads += 1
        else:
            for command in commands:
                self.session.command(command)
        self.session.loaded = circuit

    def run(self, deck_text, vectors):
        circuit, step, stop, max_step = split_deck(deck_text)
        title = circuit[0].lstrip("* ").strip()
        self._prepare(circuit)
        self.runs += 1
        try:
            return self.session.transient(step, stop, max_step, vectors)
        except RunFailed as first:
            self.retries += 1
            failure = first

        # a stimulus corner an exact half step off the lattice of an earlier corner can stall at
        # "timestep too small", and a step shorter by a thousandth moves it off while changing
        # the figures by far less than a femtosecond
        try:
            figures = self.session.transient(step * NUDGE, stop, max_step * NUDGE, vectors)
            log.debug("%s: run failed (%s), passed at a step shorter by a thousandth: %s",
                      self.name, failure, title)
            return figures
        except RunFailed as second:
            log.debug("%s: run failed (%s) and again at a step shorter by a thousandth (%s), "
                      "retrying with half step and gear: %s", self.name, failure, second, title)
        self.session.command("option method=gear")
        try:
            return self.session.transient(step / 2, stop, max_step / 2, vectors)
        except RunFailed as third:
            self.session.loaded = None
            raise RunFailed(f"deck '{title}' failed three times: {third}") from None
        finally:
            if self.session.loaded is not None:
                self.session.command("option method=trap")


COUNTS = ("requested", "simulated", "served", "retried")


@contextmanager
def counting(simulator, part):
    """Decks of the block counted under one part of a table (grid, probes, nominal ...)."""
    earlier = getattr(simulator, "part", None)
    simulator.part = part
    try:
        yield
    finally:
        simulator.part = earlier


def tally(simulator, name):
    parts = getattr(simulator, "parts", None)
    part = getattr(simulator, "part", None)
    if parts is None or part is None:
        return
    counts = parts.setdefault(part, dict.fromkeys(COUNTS, 0))
    counts[name] += 1


def runs(simulator):
    """Counts of each part so far, or None for a simulator that does not count."""
    parts = getattr(simulator, "parts", None)
    if parts is None:
        return None
    return {part: dict(counts) for part, counts in sorted(parts.items())}


def measure(simulator, deck_text, vectors, measurement):
    """Measured figures of a deck, from the simulator's cache when an entry holds them."""
    from . import cache
    tally(simulator, "requested")
    store = getattr(simulator, "cache", None)
    entry_key = None
    if store is not None:
        entry_key = cache.key(deck_text, simulator.session.version)
        value = store.lookup(entry_key)
        if value is not None:
            tally(simulator, "served")
            return value
    retries = getattr(simulator, "retries", 0)
    try:
        figures = simulator.run(deck_text, vectors)
    finally:
        tally(simulator, "simulated")
        if getattr(simulator, "retries", 0) > retries:
            tally(simulator, "retried")
    value = measurement(figures)
    if entry_key is not None:
        store.store(entry_key, value)
    return value

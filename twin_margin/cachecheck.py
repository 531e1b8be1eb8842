import math
import sys
import tempfile
from pathlib import Path

from . import CharacterisationError, tables
from .cache import Cache
from .ngspice import Simulator

CELL = "sky130_fd_sc_hd__dfxtp_1"
WARM = "tt_025C_1v80"
COLD = "tt_n55C_1v80"
CLOCK_TRANSITION = 0.01e-9
LOAD = 0.5e-15
THRESHOLDS = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TOLERANCE = 0.001
PS = 1e-12


def same_step(first, second):
    """Give both benches the smaller of their two largest steps."""
    step = min(first.max_step, second.max_step)
    first.max_step = second.max_step = step
    return step


def benches():
    warm = tables.bench_for("hd", CELL, WARM, "extracted")[0]
    cold = tables.bench_for("hd", CELL, COLD, "extracted")[0]

    # a corner without a step study gets a smaller step, which would change the .tran line
    # and so the key even with temperature left out of it
    same_step(warm, cold)
    return warm, cold


def figure(values, name, source):
    if not isinstance(values, dict) or name not in values:
        raise CharacterisationError(f"{source} has no figure {name}")
    value = values[name]
    number = isinstance(value, (int, float)) and not isinstance(value, bool)
    if not number or not math.isfinite(value) or value <= 0:
        raise CharacterisationError(f"{source} figure {name} is not a positive number: {value!r}")
    return float(value)


def differs(value, reference):
    return abs(value - reference) > TOLERANCE * abs(reference)


def compare(warm, cached, direct):
    """Pass when the cached -55 C figures equal the direct ones, and the corners differ."""
    lines = [f"{'figure':<16}{'25 C (ps)':>12}{'-55 C cached (ps)':>20}"
             f"{'-55 C direct (ps)':>20}{'move (%)':>10}{'cached error (%)':>18}"]
    passed = True
    moved = False
    for name in FIGURES:
        warm_value = figure(warm, name, "25 C run")
        cached_value = figure(cached, name, "-55 C cached run")
        direct_value = figure(direct, name, "-55 C direct run")
        move = 100 * (direct_value - warm_value) / warm_value
        error = 100 * (cached_value - direct_value) / direct_value
        wrong = differs(cached_value, direct_value)
        passed &= not wrong
        moved |= differs(direct_value, warm_value)
        lines.append(f"{name:<16}{warm_value / PS:>12.3f}{cached_value / PS:>20.3f}"
                     f"{direct_value / PS:>20.3f}{move:>10.2f}{error:>18.3f}"
                     f"{'  FAIL' if wrong else ''}")

    # when temperature moves nothing, a stale entry looks like a fresh one
    if not moved:
        lines.append(f"no figure moves by more than {100 * TOLERANCE:g} % from 25 C to -55 C, "
                     "so a stale entry cannot be told from a fresh one")
        passed = False
    lines.append("CACHE CHECK PASS" if passed else "CACHE CHECK FAIL")
    return passed, lines


def check(cache_folder, simulator=None):
    folder = Path(cache_folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise CharacterisationError(f"cache folder {folder} is not an empty folder")
    warm, cold = benches()
    store = Cache(folder)
    simulator = simulator or Simulator("cache-check")
    simulator.cache = store

    def point(bench):
        return tables.delay_point(simulator, bench, bench.output, CLOCK_TRANSITION, LOAD,
                                  THRESHOLDS)

    warm_figures = point(warm)
    cached = point(cold)
    hits, misses = store.hits, store.misses
    simulator.cache = None
    direct = point(cold)

    passed, lines = compare(warm_figures, cached, direct)
    header = [f"{CELL} clock-to-Q at {CLOCK_TRANSITION / 1e-9:g} ns and {LOAD / 1e-15:g} fF, "
              f"step {warm.max_step / PS:g} ps, {hits} cache hits and {misses} misses"]
    return passed, header + lines


def main():
    with tempfile.TemporaryDirectory(prefix="twin-margin-cache-check-") as folder:
        try:
            passed, lines = check(Path(folder) / "cache")
        except CharacterisationError as error:
            print(f"CACHE CHECK ERROR: {error}")
            return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

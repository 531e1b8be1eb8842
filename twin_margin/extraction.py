import argparse
import subprocess
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, CharacterisationError
from . import kits, netlists

# capacitance bound, total and per net
CAPACITANCE_AGREEMENT = 0.01
SIGNOFF_TIMEOUT = 600


@dataclass
class Figures:
    devices: int
    sizes: dict
    capacitance: float
    nets: dict


@dataclass
class Comparison:
    cell: str
    ours: Figures
    theirs: Figures
    differences: list = field(default_factory=list)

    @property
    def agrees(self):
        return not self.differences

    @property
    def shared_nets(self):
        return sorted(set(self.ours.nets) & set(self.theirs.nets))


def net_name(node):
    # Magic ends generated names with '#', which signoff drops
    return node[:-1] if node.endswith("#") else node


def figures(text):
    found = netlists.summary(text)
    sizes = defaultdict(Counter)
    for model, width, length in found["sizes"]:
        sizes[model][width, length] += 1

    nets = defaultdict(float)
    for line in netlists._logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.$":
            continue
        kind = tokens[0][0].lower()
        if kind == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            for node in positional[:-1]:
                nets[net_name(node)] += 0.0
        elif kind == "c":
            value = tokens[3].split("=", 1)[-1]
            for node in tokens[1:3]:
                nets[net_name(node)] += netlists._number(value, tokens[0])
    return Figures(found["devices"], dict(sizes), found["capacitance"], dict(nets))


def _close(ours, theirs):
    return abs(ours - theirs) <= CAPACITANCE_AGREEMENT * max(abs(ours), abs(theirs))


def _sizes_text(counter):
    return ", ".join(f"{count} x w={width:g} l={length:g}"
                     for (width, length), count in sorted(counter.items())) or "none"


def compare(cell, ours_text, theirs_text):
    try:
        ours = figures(ours_text)
    except CharacterisationError as error:
        raise CharacterisationError(f"{cell}: project netlist: {error}") from None
    try:
        theirs = figures(theirs_text)
    except CharacterisationError as error:
        raise CharacterisationError(f"{cell}: signoff netlist: {error}") from None
    found = Comparison(cell, ours, theirs)
    differences = found.differences

    if ours.devices != theirs.devices:
        differences.append(f"devices {ours.devices} against {theirs.devices}")

    # sizes by device type
    for model in sorted(set(ours.sizes) | set(theirs.sizes)):
        mine = ours.sizes.get(model, Counter())
        other = theirs.sizes.get(model, Counter())
        if mine != other:
            differences.append(f"{model}: only in the project's {_sizes_text(mine - other)}, "
                               f"only in signoff's {_sizes_text(other - mine)}")

    if not _close(ours.capacitance, theirs.capacitance):
        differences.append(f"total capacitance {ours.capacitance * 1e15:.5f} fF against "
                           f"{theirs.capacitance * 1e15:.5f} fF")

    # nets named alike in both
    for net in found.shared_nets:
        if not _close(ours.nets[net], theirs.nets[net]):
            differences.append(f"net {net}: {ours.nets[net] * 1e15:.5f} fF against "
                               f"{theirs.nets[net] * 1e15:.5f} fF")
    return found


def signoff_netlists(kit, cells, folder):
    """Runs signoff extract for the cells into folder."""
    config = ROOT / "signoff" / f"{kit.name}.toml"
    if not config.is_file():
        raise CharacterisationError(f"signoff configuration {config.name} is missing")
    command = ["signoff", "extract", str(config.relative_to(ROOT)), *cells,
               "--to", str(folder), "--out", str(folder / "log")]
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                             timeout=SIGNOFF_TIMEOUT)
    except FileNotFoundError:
        raise CharacterisationError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"signoff extract took longer than {SIGNOFF_TIMEOUT} s") from None
    if run.returncode != 0:
        messages = (run.stdout + run.stderr).strip().splitlines()
        reason = messages[-1] if messages else f"exit status {run.returncode}"
        raise CharacterisationError(f"signoff extract failed: {reason}")
    return folder


def table_lines(comparisons):
    lines = ["cell devices sizes capacitance_fF signoff_capacitance_fF nets nets_compared "
             "nets_differing result"]
    for found in comparisons:
        sizes = "same" if found.ours.sizes == found.theirs.sizes else "differ"
        nets = sum(1 for line in found.differences if line.startswith("net "))
        lines.append(f"{found.cell} {found.ours.devices}/{found.theirs.devices} {sizes} "
                     f"{found.ours.capacitance * 1e15:.5f} {found.theirs.capacitance * 1e15:.5f} "
                     f"{len(found.ours.nets)}/{len(found.theirs.nets)} {len(found.shared_nets)} "
                     f"{nets} {'agree' if found.agrees else 'DIFFER'}")
    for found in comparisons:
        lines.extend(f"  {found.cell}: {line}" for line in found.differences)
    return lines


def run(kit_name, cells, folder=None, force=False):
    kit = kits.kit(kit_name)
    full = [kit.cell_name(cell) for cell in cells]
    if folder is None:
        folder = BUILD / "extraction" / kit.name
        folder.mkdir(parents=True, exist_ok=True)
        for cell in full:
            (folder / f"{cell}.spice").unlink(missing_ok=True)
        signoff_netlists(kit, full, folder)
    comparisons = []
    for cell in full:
        ours = netlists.subckt_text(netlists.extracted(kit_name, cell, force=force))
        theirs = netlists.subckt_text(Path(folder) / f"{cell}.spice")
        comparisons.append(compare(cell, ours, theirs))
    return comparisons


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m twin_margin.extraction",
        description="compare the project's extraction of kit cells with signoff's")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True, action="append")
    parser.add_argument("--signoff-netlists",
                        help="folder of signoff's CELL.spice (default: run signoff extract)")
    parser.add_argument("--force", action="store_true", help="extract the project's netlists again")
    args = parser.parse_args(argv)
    try:
        comparisons = run(args.kit, args.cell, args.signoff_netlists, args.force)
    except CharacterisationError as error:
        print(f"extraction: {error}", file=sys.stderr)
        print("EXTRACTION CHECK FAIL")
        return 2
    print("\n".join(table_lines(comparisons)))
    passed = all(found.agrees for found in comparisons)
    print("EXTRACTION CHECK PASS" if passed else "EXTRACTION CHECK FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

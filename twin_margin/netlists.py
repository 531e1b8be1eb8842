import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

from twin_margin import BUILD, ROOT, CharacterisationError, kits

# hdll ships no SPICE, so its port order comes from the CDL
CDL = {"hdll": "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"}
SCRIPT = ROOT / "twin_margin" / "extract.tcl"
MAGIC_TIMEOUT = 600

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
    re.IGNORECASE,
)


def _number(token, item):
    match = NUMBER.fullmatch(token)
    if not match:
        raise CharacterisationError(f"{item}: cannot read value {token!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


@functools.lru_cache(maxsize=None)
def _kit_subckts(path):
    if not Path(path).is_file():
        raise CharacterisationError(f"kit netlist {path} is missing")
    subckts = {}
    name = None
    for line in _logical_lines(Path(path).read_text()):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) >= 2:
            name = tokens[1]
            subckts[name] = {"ports": tokens[2:], "lines": [line]}
        elif name is not None:
            subckts[name]["lines"].append(line)
            if keyword == ".ends":
                name = None
    return subckts


def _kit_ports(kit, cell):
    path = kit.spice or kits.pdk_root() / CDL[kit.name]
    subckts = _kit_subckts(str(path))
    if cell not in subckts:
        raise CharacterisationError(f"cell {cell} is not in {path.name}")
    return subckts[cell]["ports"]


def _with_ports(text, cell, ports):
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[:1] and tokens[0].lower() == ".subckt" and tokens[1:2] == [cell]:
            break
    else:
        raise CharacterisationError(f"{cell}: no .subckt {cell} line in the extraction")

    end = index + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    written = " ".join(line.lstrip().lstrip("+") for line in lines[index:end]).split()[2:]

    if sorted(written) != sorted(ports):
        missing = sorted(set(ports) - set(written))
        extra = sorted(set(written) - set(ports))
        raise CharacterisationError(
            f"{cell}: extracted ports differ from the kit "
            f"(missing {missing}, extra {extra})")

    lines[index:end] = [f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(lines) + "\n"


def _check(text, cell, ports):
    subckt = [line.split() for line in _logical_lines(text)
              if line.lower().startswith(".subckt ")]
    if not any(tokens[1:2] == [cell] and tokens[2:] == ports for tokens in subckt):
        raise CharacterisationError(
            f"{cell}: no .subckt {cell} {' '.join(ports)} line in the netlist")
    if not any(line.lower().split()[:1] == [".ends"] for line in _logical_lines(text)):
        raise CharacterisationError(f"{cell}: the netlist has no .ends")
    try:
        summary(text)
    except CharacterisationError as error:
        raise CharacterisationError(f"{cell}: {error}") from None


def _canonical(text):
    """Capacitors in node order and numbered again."""
    # Magic orders the coupling capacitors afresh on every run, which would change the cache key
    # of the same layout
    lines = text.splitlines()
    capacitors = [line for line in lines if re.match(r"^C\S*\s", line)]
    if not capacitors:
        return text
    first = lines.index(capacitors[0])
    rest = [line for line in lines[first:] if line not in capacitors]
    entries = []
    for line in capacitors:
        fields = line.split()
        if len(fields) < 4 or (len(fields) > 4 and not fields[4].startswith("$")):
            raise CharacterisationError(f"cannot read the capacitor line '{line}'")
        entries.append((tuple(sorted(fields[1:3])), " ".join(fields[3:])))
    ordered = [f"C{index} {nodes[0]} {nodes[1]} {value}"
               for index, (nodes, value) in enumerate(sorted(entries))]
    body = [line for line in lines[:first] if line not in capacitors]
    return "\n".join(body + ordered + rest) + "\n"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.name}.{os.getpid()}.partial")
    partial.write_text(text)
    partial.replace(path)


def _run_magic(kit, cell, work):
    magic = shutil.which("magic")
    if magic is None:
        raise CharacterisationError(f"{cell}: magic is not on PATH")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = dict(
        os.environ,
        TWIN_MARGIN_GDS=str(kit.gds),
        TWIN_MARGIN_CELL=cell,
        TWIN_MARGIN_WORK=str(work),
    )
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc), str(SCRIPT)]
    try:
        run = subprocess.run(
            command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
            capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(
            f"{cell}: magic took longer than {MAGIC_TIMEOUT} s") from None
    (work / "magic.log").write_text(run.stdout + run.stderr)

    if run.returncode != 0:
        messages = run.stderr.strip().splitlines()
        reason = messages[-1] if messages else f"exit status {run.returncode}"
        raise CharacterisationError(f"{cell}: magic failed: {reason}")
    netlist = work / f"{cell}.spice"
    if not netlist.is_file() or not netlist.read_text().strip():
        raise CharacterisationError(f"{cell}: magic wrote no netlist (see {work / 'magic.log'})")
    return netlist.read_text()


def extracted(kit_short, cell, force=False):
    kit = kits.kit(kit_short)
    cell = kit.cell_name(cell)
    ports = _kit_ports(kit, cell)
    target = BUILD / "netlists" / kit.name / f"{cell}.spice"

    if force or not target.is_file():
        # a folder of its own per process, because two test workers may extract one cell at once
        work = BUILD / "netlists" / "work" / kit.name / f"{cell}.{os.getpid()}"
        text = _canonical(_with_ports(_run_magic(kit, cell, work), cell, ports))
        _check(text, cell, ports)
        _write(target, text)
        shutil.rmtree(work, ignore_errors=True)
        return target

    _check(target.read_text(), cell, ports)
    return target


def plain(kit_short, cell):
    kit = kits.kit(kit_short)
    cell = kit.cell_name(cell)
    if kit.spice is None:
        raise CharacterisationError(
            f"{cell}: no plain netlist for {kit.name}, because it ships CDL only "
            "and its devices (nfet_01v8 at 0.36 um) have no model bin")

    subckts = _kit_subckts(str(kit.spice))
    if cell not in subckts:
        raise CharacterisationError(f"cell {cell} is not in {kit.spice.name}")

    text = "\n".join(subckts[cell]["lines"]) + "\n"
    ports = subckts[cell]["ports"]
    _check(text, cell, ports)

    target = BUILD / "netlists" / f"{kit.name}-plain" / f"{cell}.spice"
    if not target.is_file() or target.read_text() != text:
        _write(target, text)
    return target


def subckt_text(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"netlist {path} is missing")
    text = path.read_text()
    return text if text.endswith("\n") else text + "\n"


def summary(text):
    sizes = []
    capacitance = 0.0
    for line in _logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.$":
            continue
        name = tokens[0]
        kind = name[0].lower()

        if kind == "x":
            positional = [token for token in tokens if "=" not in token]
            model = positional[-1]
            if not model.startswith("sky130_fd_pr__"):
                raise CharacterisationError(
                    f"{name}: {model} is not a sky130_fd_pr device, so the netlist is not flat")
            values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            for key in ("w", "l"):
                if key not in values:
                    raise CharacterisationError(f"{name}: device has no {key}=")
            # six digits, so that the kit's 420000u and Magic's 0.42 compare equal
            width = float(f"{_number(values['w'], name):.6g}")
            length = float(f"{_number(values['l'], name):.6g}")
            sizes.append((model, width, length))

        elif kind == "c":
            if len(tokens) < 4:
                raise CharacterisationError(f"{name}: capacitor has no value")
            value = tokens[3].split("=", 1)[-1]
            capacitance += _number(value, name)

    if not sizes:
        raise CharacterisationError("the netlist holds no devices")
    return {"devices": len(sizes), "sizes": sorted(sizes), "capacitance": capacitance}

# deliberate test bug: doubles the length of X7 in the built netlist of dfxtp_1, the pfet of
# the slave latch's forward inverter (gate a_891_413#, drain a_1059_315#), so that the rebuilt
# clock-to-Q table no longer matches the layout
import os
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__dfxtp_1"
DEVICE = "X7"
MODEL = "sky130_fd_pr__pfet_01v8_hvt"
GATE = "a_891_413#"
LENGTH = "0.15"

build = Path(os.environ.get("TWIN_MARGIN_BUILD") or "build")
netlist = build / "netlists" / "hd" / f"{CELL}.spice"
if not netlist.is_file():
    sys.exit(f"latch_length: {netlist} is missing (run from the project root after the sample)")

lines = netlist.read_text().splitlines()
found = [index for index, line in enumerate(lines) if line.split()[:1] == [DEVICE]]
if len(found) != 1:
    sys.exit(f"latch_length: {netlist} holds {len(found)} lines of device {DEVICE}, not one")
index = found[0]

# device checks
tokens = lines[index].split()
positional = [token for token in tokens if "=" not in token]
if len(positional) != 6 or positional[-1] != MODEL:
    sys.exit(f"latch_length: {DEVICE} is not a {MODEL}: {lines[index]}")
if positional[2] != GATE:
    sys.exit(f"latch_length: the gate of {DEVICE} is {positional[2]}, not {GATE}")
lengths = [position for position, token in enumerate(tokens) if token.lower().startswith("l=")]
if len(lengths) != 1:
    sys.exit(f"latch_length: {DEVICE} has {len(lengths)} l= values, not one")

# a second run would double it again, so any length but the drawn one is refused
length = tokens[lengths[0]].split("=", 1)[1]
if length != LENGTH:
    sys.exit(f"latch_length: {DEVICE} has l={length}, not the drawn l={LENGTH}")

tokens[lengths[0]] = f"l={2 * float(LENGTH):g}"
lines[index] = " ".join(tokens)
netlist.write_text("\n".join(lines) + "\n")
print(f"latch_length: {DEVICE} of {CELL} now has l={2 * float(LENGTH):g}")

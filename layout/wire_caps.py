# ----------------------------------------------------------------------------
# wire_caps.py   Extracted capacitance of the wires between the blocks
# ----------------------------------------------------------------------------
"""Tables, for each net between the macro's blocks, its total capacitance in
the macro's extraction, the blocks' own capacitance on the same net from
their extractions, and the difference, which the wires and their coupling
across the blocks add.

    python3 layout/wire_caps.py EXTRACTED MACRO_SCHEMATIC [COMMIT]

EXTRACTED holds the netlists of `signoff extract` (MACRO.spice and one for
each block), and MACRO_SCHEMATIC gives the blocks that each net joins. A
net's total is the sum of every capacitor on it. COMMIT names the commit in
the table and defaults to the work tree's HEAD.
"""

import subprocess
import sys
from pathlib import Path

NETS  = ("vg", "vcas", "vbp", "irefp", "irefn", "ia", "ib", "icmp")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter."""
    try:
        if text and text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def cards(lines):
    """(line number, fields) of each card, with continuation lines joined."""
    joined = []
    for number, line in enumerate(lines, 1):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: a continuation with nothing to continue")
            joined[-1][1].extend(text[1:].split())
        else:
            joined.append((number, text.split()))
    return joined


def capacitance(lines):
    """(ports, {net: total farads}) of the one subcircuit of an extraction."""
    ports, totals, inside = None, {}, False
    for number, fields in cards(lines):
        word = fields[0].lower()
        if word == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {number}: a second subcircuit")
            ports, inside = fields[2:], True
        elif word == ".ends":
            inside = False
        elif word.startswith("c"):
            if not inside:
                raise NetlistError(f"line {number}: a capacitor outside the subcircuit")
            if len(fields) != 4:
                raise NetlistError(f"line {number}: a capacitor line of {len(fields)} fields")
            farads = value(fields[3])
            if farads < 0:
                raise NetlistError(f"line {number}: a negative capacitance")
            for net in set(fields[1:3]):
                totals[net] = totals.get(net, 0.0) + farads
    if ports is None:
        raise NetlistError("no subcircuit")
    if inside:
        raise NetlistError("the netlist ends inside its subcircuit")
    return ports, totals


def instances(lines):
    """(macro name, [(block, [nets])]) of a schematic's top subcircuit."""
    name, found = None, []
    for number, fields in cards(lines):
        word = fields[0].lower()
        if word == ".subckt" and name is None:
            name = fields[1]
        elif word.startswith("x") and name is not None:
            if len(fields) < 3:
                raise NetlistError(f"line {number}: an instance with no nets")
            found.append((fields[-1], fields[1:-1]))
    if name is None or not found:
        raise NetlistError("no subcircuit with instances")
    return name, found


def read(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None


def wire_caps(extracted, schematic, nets=NETS):
    """{net: (macro fF, blocks fF, wires fF)} for each net."""
    macro, blocks = instances(read(schematic))
    try:
        _, macro_totals = capacitance(read(Path(extracted) / f"{macro}.spice"))
    except NetlistError as error:
        raise NetlistError(f"{macro}: {error}") from None

    block_totals = {}
    for block, _ in blocks:
        if block not in block_totals:
            try:
                block_totals[block] = capacitance(read(Path(extracted) / f"{block}.spice"))
            except NetlistError as error:
                raise NetlistError(f"{block}: {error}") from None

    table = {}
    for net in nets:
        if net not in macro_totals:
            raise NetlistError(f"{macro}: no capacitance on {net}")
        own, joined = 0.0, 0
        for block, connections in blocks:
            ports, totals = block_totals[block]
            if len(ports) != len(connections):
                raise NetlistError(f"{block}: {len(ports)} ports against {len(connections)} nets")
            for port, connected in zip(ports, connections):
                if connected == net:
                    if port not in totals:
                        raise NetlistError(f"{block}: no capacitance on its port {port}")
                    own += totals[port]
                    joined += 1
        if joined < 2:
            raise NetlistError(f"{net} joins {joined} block ports, not a wire between blocks")
        total = macro_totals[net]
        table[net] = (total * 1e15, own * 1e15, (total - own) * 1e15)
    return table


def rst(table, commit):
    lines = [f".. Table wire_caps, generated by layout/wire_caps.py from the extractions of commit {commit}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Net",
             "     - Macro (fF)",
             "     - Blocks (fF)",
             "     - Wires (fF)"]
    for net, (total, own, wires) in table.items():
        lines += [f"   * - {net}", f"     - {total:.1f}", f"     - {own:.1f}", f"     - {wires:.1f}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: wire_caps.py EXTRACTED MACRO_SCHEMATIC [COMMIT]")
    if len(arguments) == 3:
        commit = arguments[2]
    else:
        run = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        if run.returncode != 0:
            raise SystemExit("wire_caps: no commit given and git names none")
        commit = run.stdout.strip()
    try:
        table = wire_caps(arguments[0], arguments[1])
    except NetlistError as error:
        raise SystemExit(f"wire_caps: {error}")
    sys.stdout.write(rst(table, commit))


if __name__ == "__main__":
    main(sys.argv[1:])

# ----------------------------------------------------------------------------
# merge_fingers.py   Parallel MOS fingers of an extraction as one instance
# ----------------------------------------------------------------------------
"""Rewrite a Magic netlist from `signoff extract` with its fingers merged.

Magic writes one MOS instance a finger. Fingers with the same model, gate,
bulk, width and length, and the same pair of source/drain nets, become one
instance with m fingers. Each finger's own junction areas and perimeters are
kept: the merged instance carries their mean, so m times it is their sum.
Every other line passes unchanged.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY   = ("w", "l")
JUNCTIONS  = ("ad", "pd", "as", "ps")
KNOWN      = set(GEOMETRY) | set(JUNCTIONS) | {"m", "pre_layout"}
SCALE      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (meg is not used here)."""
    try:
        if text and text[-1].lower() in SCALE:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        return float(text)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def mos_card(fields, number):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line."""
    if len(fields) < 6 or fields[5].lower() not in MOS_MODELS:
        raise NetlistError(f"line {number}: a MOS line whose model is not its sixth field")
    parameters = {}
    for field in fields[6:]:
        key, equals, text = field.partition("=")
        key = key.lower()
        if not equals or key not in KNOWN or key in parameters:
            raise NetlistError(f"line {number}: unexpected parameter {field!r}")
        parameters[key] = text
    missing = [key for key in GEOMETRY + JUNCTIONS if key not in parameters]
    if missing:
        raise NetlistError(f"line {number}: no {', '.join(missing)}")
    if parameters.get("pre_layout", "0") != "0":
        raise NetlistError(f"line {number}: pre_layout is not 0 in an extraction")
    return fields[0], *fields[1:6], parameters


def merge(lines):
    """The netlist's lines, with each subcircuit's parallel fingers merged."""
    merged, groups, inside = [], {}, False

    def flush():
        for (model, drain, gate, source, bulk, width, length), group in groups.items():
            count = group["m"]
            sizes = " ".join(f"{key}={group[key] / count:.9g}" for key in JUNCTIONS)
            merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} "
                          f"{sizes} w={width} l={length} m={count:g} pre_layout=0")
        groups.clear()

    for number, line in enumerate(lines, 1):
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        if word == ".subckt":
            if inside:
                raise NetlistError(f"line {number}: .subckt inside a subcircuit")
            inside = True
        elif word == ".ends":
            if not inside:
                raise NetlistError(f"line {number}: .ends outside a subcircuit")
            flush()
            inside = False
        elif word.startswith("x") and any(field.lower() in MOS_MODELS for field in fields):
            if not inside:
                raise NetlistError(f"line {number}: a device outside a subcircuit")
            name, drain, gate, source, bulk, model, parameters = mos_card(fields, number)
            sizes = {key: value(parameters[key]) for key in JUNCTIONS}

            # drain and source in name order, so a mirrored finger joins its twin
            if source < drain:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]

            fingers = value(parameters.get("m", "1"))
            key = (model, drain, gate, source, bulk, parameters["w"], parameters["l"])
            group = groups.setdefault(key, {"name": name, "m": 0, **{k: 0.0 for k in JUNCTIONS}})
            group["m"] += fingers
            for k in JUNCTIONS:
                group[k] += fingers * sizes[k]
            continue
        merged.append(line.rstrip("\n"))

    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return merged


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice")
    source, target = Path(arguments[0]), Path(arguments[1])
    try:
        lines = merge(source.read_text().splitlines())
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_fingers: {source}: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: {source}: no subcircuit")
    header = [f"* Generated by layout/merge_fingers.py from {source}: parallel fingers merged. Do not edit."]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])

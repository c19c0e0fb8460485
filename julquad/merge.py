# ============================================================================
# merge.py  parallel fingers of an extracted netlist merged
# ============================================================================

import argparse
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$",
                    re.IGNORECASE)

# Junction areas and perimeters follow their terminal when a finger is
# turned round, and add up over the fingers.
SUMMED = ("as", "ad", "ps", "pd")


def value(text):
    """A SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """An X line: name, its nodes, its model and its parameters."""
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    if not nodes:
        raise NetlistError(f"no model on {fields[0]}")
    parameters = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            parameters[key.lower()] = text
    return fields[0], nodes[:-1], nodes[-1], parameters


def is_mos(model):
    return model.lower().startswith(("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
                                     "sg13_hv_pmos"))


def merge(text):
    """Merge the parallel fingers of each MOS; return the netlist text.

    Fingers merge when model, gate, bulk, the pair of drain and source, w and
    l agree. The merged device has the summed width, as many fingers (ng) as
    it merged, and the summed junction areas and perimeters.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")

    output, groups, order = [], {}, []
    for line in lines:
        if not line[0] in "xX":
            output.append(line)
            continue
        # Resistors and capacitors of the kit are X lines too, and pass as
        # they are.
        name, nodes, model, parameters = parse_device(line)
        if not is_mos(model):
            output.append(line)
            continue
        if len(nodes) != 4:
            raise NetlistError(f"expected four terminals and a model: {line!r}")
        for key in ("w", "l"):
            if key not in parameters:
                raise NetlistError(f"no {key} on {name}")
        drain, gate, source, bulk = nodes
        if int(value(parameters.get("ng", "1"))) != 1 or value(parameters.get("m", "1")) != 1:
            raise NetlistError(f"{name} is not a single finger")
        width, length = value(parameters["w"]), value(parameters["l"])
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, round(width * 1e9), round(length * 1e9))
        sums = {term: value(parameters.get(term, "0")) for term in SUMMED}
        if (drain, source) != ends:
            sums["as"], sums["ad"] = sums["ad"], sums["as"]
            sums["ps"], sums["pd"] = sums["pd"], sums["ps"]
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "width": 0.0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "rest": {k: v for k, v in parameters.items()
                                    if k not in SUMMED + ("w", "l", "ng", "m")}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        group["width"] += width
        for term in SUMMED:
            group["sums"][term] += sums[term]

    devices = []
    for key in order:
        model, gate, bulk, (drain, source), _, length_nm = key
        group = groups[key]
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"w={group['width']:.6g}", f"l={length_nm * 1e-9:.6g}", f"ng={group['count']}",
                  "m=1"]
        fields += [f"{term}={group['sums'][term]:.6g}" for term in SUMMED]
        fields += [f"{k}={v}" for k, v in group["rest"].items()]
        devices.append(" ".join(fields))

    ends_at = next(index for index, line in enumerate(output) if line.lower().startswith(".ends"))
    return "\n".join(output[:ends_at] + devices + output[ends_at:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if not arguments.source.is_file():
            raise NetlistError(f"{arguments.source}: no such netlist")
        merged = merge(arguments.source.read_text())
    except NetlistError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(f"* {arguments.source.name} with parallel fingers merged by "
                                f"julquad.merge\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())

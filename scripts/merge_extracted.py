#!/usr/bin/env python3
"""Merge the parallel transistors of a flat Magic extraction into one instance each."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")
KNOWN = set(SUMMED) | {"w", "l", "m"}


class Failed(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise Failed(f"not a number: {text}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise Failed("a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_instance(line):
    tokens = line.split()
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_parameter < 3:
        raise Failed(f"an instance with no nets or model: {line}")
    model = tokens[first_parameter - 1]
    nets = tokens[1:first_parameter - 1]
    parameters = OrderedDict()
    for token in tokens[first_parameter:]:
        key, _, text = token.partition("=")
        if not key or not text:
            raise Failed(f"a garbled parameter {token!r} in: {line}")
        parameters[key.lower()] = text
    return tokens[0], nets, model, parameters


def merge(text):
    """Returns the netlist with parallel equal transistors merged and shorted dummies dropped."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise Failed("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise Failed("no .ends in the netlist")

    groups = OrderedDict()
    out = []
    for line in lines:
        if not line[:1].lower() == "x":
            out.append(line)
            continue
        name, nets, model, parameters = parse_instance(line)
        if not MOS.match(model):
            out.append(line)
            continue
        if len(nets) != 4:
            raise Failed(f"a transistor without four nets: {line}")
        drain, gate, source, body = nets
        if drain == gate == source == body:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise Failed(f"a transistor without w and l: {line}")
        unknown = sorted(set(parameters) - KNOWN)
        if unknown:
            raise Failed(f"a transistor parameter that merging would drop ({', '.join(unknown)}): {line}")
        count = value(parameters.get("m", "1"))
        if count != int(count) or count < 1:
            raise Failed(f"a transistor with m={parameters['m']}: {line}")
        width, length = value(parameters["w"]), value(parameters["l"])
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, body, round(width, 9), round(length, 9))
        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "w": parameters["w"], "l": parameters["l"]}
            out.append(key)
        group = groups[key]
        group["count"] += int(count)
        for field in SUMMED:
            group["sums"][field] += value(parameters.get(field, "0")) * count

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            count = group["count"]
            shares = " ".join(f"{field}={group['sums'][field] / count:.9g}" for field in SUMMED)
            text_out.append(f"{group['name']} {' '.join(group['nets'])} {item[0]} w={group['w']} l={group['l']} "
                            f"{shares} m={count} mult={count}")
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat extracted netlist from signoff extract")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        with open(arguments.source) as handle:
            merged = merge(handle.read())
    except (OSError, Failed) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())

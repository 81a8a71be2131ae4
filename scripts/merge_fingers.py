#!/usr/bin/env python3
"""Merge parallel MOS fingers of an extracted netlist."""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(ValueError):
    pass


def parse_device(line):
    """Instance name, nodes, model and parameters of a MOS line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short MOS line: {line!r}")
    name, drain, gate, source, bulk, model = words[:6]
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in {line!r}")
        key, value = word.split("=", 1)
        try:
            params[key] = float(value)
        except ValueError:
            raise NetlistError(f"{key} reads {value!r} in {line!r}") from None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    return name, (drain, gate, source, bulk), model, params


def merge(lines):
    """Lines with every group of parallel fingers written as one device with nf."""
    groups = OrderedDict()
    kept = []
    for line in lines:
        if line.startswith("X") and MOS.search(line):
            name, (drain, gate, source, bulk), model, params = parse_device(line)
            key = (model, frozenset((drain, source)), gate, bulk, params["l"],
                   params["w"] / params.get("nf", 1))
            if key not in groups:
                groups[key] = {"name": name, "nodes": (drain, gate, source, bulk),
                               "model": model, "params": dict(params, nf=params.get("nf", 1))}
                kept.append(key)
            else:
                total = groups[key]["params"]
                for field in SUMMED:
                    total[field] = total.get(field, 0.0) + params.get(field, 0.0)
                total["nf"] += params.get("nf", 1)
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        device = groups[item]
        params = device["params"]
        words = [device["name"], *device["nodes"], device["model"]]
        words += [f"{key}={params[key]:.6g}" for key in ("w", "l", "nf", *SUMMED[1:]) if key in params]
        out.append(" ".join(words))
    return out


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    before = sum(1 for line in lines if line.startswith("X") and MOS.search(line))
    after = sum(1 for line in merged if line.startswith("X") and MOS.search(line))
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} MOS fingers into {after} devices, wrote {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"[np]fet", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise NetlistError(f"{where}: '{text}' is not a number")
    return value


def text_of(value):
    return f"{value:.10g}"


def joined_lines(text):
    lines = []
    for number_of_line, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_of_line}: continuation with no line before it")
            start, joined, raw = lines[-1]
            lines[-1] = (start, joined + " " + line[1:].strip(), raw + "\n" + line)
        else:
            lines.append((number_of_line, line, line))
    return lines


def transistor(number_of_line, line):
    tokens = line.split()
    first_parameter = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if first_parameter < 2 or not MOS_MODEL.search(tokens[first_parameter - 1]):
        return None
    where = f"line {number_of_line} ({tokens[0]})"
    nodes = tokens[1:first_parameter - 1]
    if len(nodes) != 4:
        raise NetlistError(f"{where}: a transistor needs 4 nodes, has {len(nodes)}")
    parameters = {}
    for token in tokens[first_parameter:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"{where}: '{token}' is not key=value")
        parameters[key.lower()] = value
    for key in ("w", "l") + SUMMED:
        if key not in parameters:
            raise NetlistError(f"{where}: no {key}")
    values = {key: number(parameters[key], where) for key in ("w", "l", "nf") + SUMMED
              if key in parameters}
    values.setdefault("nf", 1.0)
    if values["nf"] < 1 or values["nf"] != int(values["nf"]):
        raise NetlistError(f"{where}: nf={parameters['nf']} is not a whole count")
    drain, gate, source, bulk = nodes
    others = tuple(sorted((k, v) for k, v in parameters.items()
                          if k not in ("w", "l", "nf") + SUMMED))
    key = (tokens[first_parameter - 1].lower(), values["l"],
           round(values["w"] / values["nf"], 9), gate, bulk,
           tuple(sorted((drain, source))), others)
    return dict(name=tokens[0], drain=drain, gate=gate, source=source, bulk=bulk,
                model=tokens[first_parameter - 1], values=values,
                others=others, key=key)


def merged(fingers):
    first = fingers[0]
    total = dict.fromkeys(("w", "nf") + SUMMED, 0.0)
    for finger in fingers:
        v = finger["values"]
        total["w"] += v["w"]
        total["nf"] += v["nf"]
        same_order = finger["drain"] == first["drain"]
        total["ad"] += v["ad"] if same_order else v["as"]
        total["as"] += v["as"] if same_order else v["ad"]
        total["pd"] += v["pd"] if same_order else v["ps"]
        total["ps"] += v["ps"] if same_order else v["pd"]
    parameters = [f"{k}={text_of(total[k])}" for k in ("ad", "pd", "as", "ps", "w")]
    parameters += [f"l={text_of(first['values']['l'])}", f"nf={int(total['nf'])}"]
    parameters += [f"{k}={v}" for k, v in first["others"]]
    return " ".join([first["name"], first["drain"], first["gate"], first["source"],
                     first["bulk"], first["model"]] + parameters)


def merge(text):
    lines = joined_lines(text)
    directives = [line.split()[0].lower() for _, line, _ in lines if line.strip()]
    if directives.count(".subckt") != 1 or directives.count(".ends") != 1:
        raise NetlistError("not one .subckt ... .ends")

    # group the fingers
    devices = {}
    groups = {}
    for index, (number_of_line, line, _) in enumerate(lines):
        if line[:1] and line[:1] in "XxMm":
            device = transistor(number_of_line, line)
            if device:
                devices[index] = device
                groups.setdefault(device["key"], []).append(index)
    if not devices:
        raise NetlistError("no transistor found")

    # one line a group, where its first finger stood
    out = []
    for index, (_, _, raw) in enumerate(lines):
        if index not in devices:
            out.append(raw)
            continue
        members = groups[devices[index]["key"]]
        if index != members[0]:
            continue
        if len(members) == 1:
            out.append(raw)
        else:
            out.append(merged([devices[i] for i in members]))
    return out, len(devices), len(groups)


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        lines, before, after = merge(source.read_text())
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Generated by layout/merge_fingers.py from {source}; do not edit."
    target.write_text("\n".join([header] + lines) + "\n")
    print(f"{target}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

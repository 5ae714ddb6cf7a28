#!/usr/bin/env python3
"""Fold the identical parallel transistors of a netlist from `signoff extract` into kit devices with m and mult."""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR_MODEL = re.compile(r"nfet|pfet|nmos|pmos", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
JUNCTION = ("ad", "pd", "as", "ps")
RAILS = ("vdd", "vss")
COUNT = ("m", "mult")


class FoldError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def format_number(value):
    return f"{value:.6g}"


def logical_lines(text):
    """Lines with their '+' continuations joined, each with its first line number and its raw text."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines and not lines[-1]["text"].lstrip().startswith("*"):
            lines[-1]["text"] += " " + raw[1:]
            lines[-1]["raw"] += "\n" + raw
        else:
            lines.append({"number": number, "text": raw, "raw": raw})
    return lines


def split_instance(words):
    """Nodes, model and parameters of an X line (words after its name)."""
    nodes = []
    parameters = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise FoldError(f"bad parameter {word!r}")
            parameters[key.lower()] = value
        elif parameters:
            raise FoldError(f"{word!r} after the parameters")
        else:
            nodes.append(word)
    if len(nodes) < 2:
        raise FoldError("an instance needs nodes and a model")
    return nodes[:-1], nodes[-1], parameters


def capacitor_farads(words):
    """The value in F of a capacitor line 'name node node value', split into words."""
    if len(words) != 4:
        raise FoldError(f"capacitor {words[0]} is not 'name node node value'")
    try:
        return spice_number(words[3])
    except ValueError:
        raise FoldError(f"capacitor {words[0]} has a bad value {words[3]!r}") from None


class Transistor:
    def __init__(self, name, nodes, model, parameters, raw):
        self.name = name
        self.drain, self.gate, self.source, self.body = nodes
        self.model = model
        self.parameters = parameters
        self.raw = raw
        try:
            self.width = spice_number(parameters["w"])
            self.length = spice_number(parameters["l"])
        except KeyError as missing:
            raise FoldError(f"transistor {name} has no {missing.args[0]}") from None
        except ValueError as bad:
            raise FoldError(f"transistor {name} has a bad size {bad.args[0]!r}") from None
        try:
            self.count = spice_number(parameters.get("m", "1"))
            self.junction = {key: spice_number(parameters[key]) for key in JUNCTION if key in parameters}
        except ValueError as bad:
            raise FoldError(f"transistor {name} has a bad value {bad.args[0]!r}") from None
        if self.count <= 0 or self.count != int(self.count):
            raise FoldError(f"transistor {name} has m={parameters['m']}, not a whole count")

    def is_dummy(self):
        """Drain, gate and source on one net that is the body or a rail, where the device loads nothing that moves.
        On any other net its gate and junctions still load that net, so it stays."""
        shared = self.drain.lower()
        if not shared == self.gate.lower() == self.source.lower():
            return False
        return shared == self.body.lower() or shared in RAILS

    def key(self):
        others = tuple(sorted((key, value.lower()) for key, value in self.parameters.items()
                              if key not in JUNCTION + COUNT + ("w", "l")))
        ends = frozenset((self.drain.lower(), self.source.lower()))
        return (self.model.lower(), self.width, self.length, self.gate.lower(), self.body.lower(), ends, others)


def fold(units):
    """One line for a group of parallel units, named after the first, with junctions taken net by net."""
    first = units[0]
    if len(units) == 1:
        return first.raw

    total = sum(unit.count for unit in units)
    sums = dict.fromkeys(JUNCTION, 0.0)
    present = set()
    for unit in units:
        present.update(unit.junction)
        # A unit drawn the other way round has its drain on the first unit's source net.
        swapped = unit.drain.lower() != first.drain.lower()
        pairs = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"} if swapped else {key: key for key in JUNCTION}
        for key in JUNCTION:
            sums[key] += unit.count * unit.junction.get(pairs[key], 0.0)

    words = [first.name, first.drain, first.gate, first.source, first.body, first.model]
    for key, value in first.parameters.items():
        if key in COUNT:
            continue
        if key in JUNCTION:
            value = format_number(sums[key] / total)
        words.append(f"{key}={value}")
    for key in JUNCTION:
        if key in present and key not in first.parameters:
            words.append(f"{key}={format_number(sums[key] / total)}")
    words += [f"m={int(total)}", f"mult={int(total)}"]
    return " ".join(words)


def fold_netlist(text):
    """The folded netlist and its figures: transistors read and written, dummies, capacitors and their sum in F."""
    figures = {"read": 0, "written": 0, "dummies": 0, "capacitors": 0, "farads": 0.0}
    entries = []
    groups = {}
    names = set()
    inside = False

    lines = logical_lines(text)
    heads = [line["text"].split()[0].lower() for line in lines if line["text"].split()]
    subcircuits = heads.count(".subckt")
    if subcircuits == 0:
        raise FoldError("no .subckt")
    if subcircuits > 1:
        raise FoldError(f"{subcircuits} subcircuits, not one")

    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line["text"]).split()
        where = f"line {line['number']}"
        if not words or words[0].startswith("*"):
            entries.append(line["raw"])
            continue
        head = words[0].lower()
        try:
            if head == ".subckt":
                if len(words) < 2:
                    raise FoldError(".subckt without a name")
                inside = True
                entries.append(line["raw"])
                continue
            if head == ".ends":
                if not inside:
                    raise FoldError(".ends without a .subckt")
                inside = False
                entries.append(line["raw"])
                continue
            if head == ".end":
                entries.append(line["raw"])
                continue
            if head.startswith("."):
                raise FoldError(f"cannot handle {words[0]}")

            letter = head[0]
            if letter not in "xcr":
                raise FoldError(f"unknown element letter {words[0][0]!r} in {words[0]}")
            if not inside:
                raise FoldError(f"{words[0]} outside the subcircuit")
            if head in names:
                raise FoldError(f"{words[0]} appears twice")
            names.add(head)

            if letter == "c":
                figures["capacitors"] += 1
                figures["farads"] += capacitor_farads(words)
                entries.append(line["raw"])
                continue
            if letter == "r":
                if len(words) < 4:
                    raise FoldError(f"resistor {words[0]} is not 'name node node value'")
                entries.append(line["raw"])
                continue

            nodes, model, parameters = split_instance(words[1:])
            if not TRANSISTOR_MODEL.search(model):
                entries.append(line["raw"])
                continue
            if len(nodes) != 4:
                raise FoldError(f"transistor {words[0]} has {len(nodes)} nodes, not drain, gate, source and body")
            transistor = Transistor(words[0], nodes, model, parameters, line["raw"])
        except FoldError as error:
            raise FoldError(f"{where}: {error}") from None

        figures["read"] += 1
        if transistor.is_dummy():
            figures["dummies"] += 1
            continue
        key = transistor.key()
        if key in groups:
            groups[key].append(transistor)
        else:
            groups[key] = [transistor]
            entries.append(groups[key])

    if inside:
        raise FoldError("no .ends")

    lines = []
    for entry in entries:
        if isinstance(entry, list):
            lines.append(fold(entry))
            figures["written"] += 1
        else:
            lines.append(entry)
    return "\n".join(lines) + "\n", figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="flat netlist written by signoff extract")
    parser.add_argument("out", type=Path, help="folded netlist to write")
    arguments = parser.parse_args(argv)

    try:
        try:
            text = arguments.netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise FoldError(f"cannot read: {error}") from None
        folded, figures = fold_netlist(text)
    except FoldError as error:
        print(f"fold_extracted: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    # written aside and renamed, so a failed write leaves no half netlist for signoff to read
    partial = arguments.out.with_name(arguments.out.name + ".partial")
    try:
        partial.write_text(folded)
        partial.replace(arguments.out)
    except OSError as error:
        partial.unlink(missing_ok=True)
        print(f"fold_extracted: {arguments.out}: cannot write: {error}", file=sys.stderr)
        return 1
    print(f"fold_extracted: {figures['read']} transistors read, {figures['written']} written, "
          f"{figures['dummies']} dropped as dummies, {figures['capacitors']} capacitors kept "
          f"with {figures['farads'] * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

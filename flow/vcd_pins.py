#!/usr/bin/env python3
"""Map an RTL VCD of lt_ctrl onto the flip-flop outputs and ports of the routed netlist.

OpenSTA's read_vcd annotates pins by their full name, and the flat netlist keeps each register's RTL name in
its instance name (u_count.ring_hold[3]$_DFFE_PN0P_). Every flip-flop whose name leads back to a dumped bit
gets that bit's changes on its Q pin; the ports keep their own. Activity inside the combinational logic is
then propagated by OpenSTA.
"""

import re
import sys
from pathlib import Path

FLOP = re.compile(r"^\s*(sky130_fd_sc_hd__(?:df|edf|sdf|dl)\w*)\s+\\?(\S+)\s*\(")
REGISTER = re.compile(r"^(?P<base>[^\[$]+)(?:\[(?P<bit>\d+)\])?\$_")
IDENTIFIER = "!\"#%&'()*+,-./0123456789:;<=>?@ABCDEFGHIJKLMNOPQRSTUVWXYZ[]^_`abcdefghijklmnopqrstuvwxyz{|}~"


class VcdError(Exception):
    pass


def flops_of(netlist):
    found = []
    for line in Path(netlist).read_text().splitlines():
        match = FLOP.match(line)
        if match:
            found.append(match.group(2))
    if not found:
        raise VcdError(f"{netlist}: no flip-flop found")
    return found


def code(index):
    text = ""
    index += 1
    while index:
        index, digit = divmod(index - 1, len(IDENTIFIER))
        text = IDENTIFIER[digit] + text
    return "Z" + text if text[0] in "bBrR" else text


def read_header(lines, scope):
    """Variables at or below scope: identifier code -> (name relative to scope, width, lsb)."""
    path = []
    variables = {}
    timescale = []
    index = 0
    in_timescale = False
    while index < len(lines):
        words = lines[index].split()
        index += 1
        if not words:
            continue
        if words[0] == "$timescale" or in_timescale:
            timescale.extend(word for word in words if word not in ("$timescale", "$end"))
            in_timescale = "$end" not in words
            continue
        if words[0] == "$scope":
            path.append(words[2])
        elif words[0] == "$upscope":
            path.pop()
        elif words[0] == "$var" and path[:len(scope)] == scope:
            width, ident, name = int(words[2]), words[3], words[4]
            lsb = 0
            if len(words) > 6 and words[5].startswith("["):
                bounds = words[5].strip("[]").split(":")
                lsb = int(bounds[-1])
            relative = ".".join(path[len(scope):] + [name])
            variables.setdefault(ident, []).append((relative, width, lsb))
        elif words[0] == "$enddefinitions":
            return variables, " ".join(timescale), index
    raise VcdError("no $enddefinitions in the VCD")


def convert(source, netlist, target, scope_text, ports):
    scope = scope_text.split(".")
    lines = Path(source).read_text().splitlines()
    variables, timescale, body = read_header(lines, scope)
    if not variables:
        raise VcdError(f"no variable under {scope_text}")
    by_name = {}
    for ident, entries in variables.items():
        for name, width, lsb in entries:
            by_name[name] = (ident, width, lsb)

    # signal bit -> pins that carry it
    pins = {}
    unmatched = []
    for instance in flops_of(netlist):
        match = REGISTER.match(instance)
        entry = by_name.get(match.group("base")) if match else None
        if entry is None:
            unmatched.append(instance)
            continue
        ident, width, lsb = entry
        bit = int(match.group("bit") or lsb) - lsb
        if not 0 <= bit < width:
            unmatched.append(instance)
            continue
        pins.setdefault((ident, bit), []).append((instance, "Q"))
    for port in ports:
        entry = by_name.get(port)
        if entry is None:
            raise VcdError(f"port {port} is not in the VCD")
        ident, width, lsb = entry
        for bit in range(width):
            name = port if width == 1 else f"{port}[{bit + lsb}]"
            pins.setdefault((ident, bit), []).append((None, name))

    codes = {}
    header = [f"$timescale {timescale} $end"] + [f"$scope module {name} $end" for name in scope]
    groups = {}
    for key, targets in sorted(pins.items()):
        for instance, pin in targets:
            codes.setdefault(key, code(len(codes)))
            groups.setdefault(instance, []).append((pin, codes[key]))
    for pin, ident in groups.pop(None, []):
        header.append(f"$var wire 1 {ident} {pin} $end")
    for instance, entries in sorted(groups.items()):
        header.append(f"$scope module {instance} $end")
        header += [f"$var wire 1 {ident} {pin} $end" for pin, ident in entries]
        header.append("$upscope $end")
    header += ["$upscope $end"] * len(scope) + ["$enddefinitions $end"]

    wanted = {}
    for (ident, bit), new in codes.items():
        wanted.setdefault(ident, []).append((bit, new))
    widths = {ident: entries[0][1] for ident, entries in variables.items()}
    state = {}
    out = header
    for line in lines[body:]:
        text = line.strip()
        if not text or text.startswith("$"):
            if text.startswith("#"):
                out.append(text)
            continue
        if text.startswith("#"):
            out.append(text)
            continue
        if text[0] in "bB":
            value, ident = text[1:].split()
        elif text[0] in "rR":
            continue
        else:
            value, ident = text[0], text[1:]
        if ident not in wanted:
            continue
        width = widths[ident]
        value = value.lower().rjust(width, value[0] if value[0] in "xz" else "0")[-width:]
        for bit, new in wanted[ident]:
            level = value[width - 1 - bit]
            if state.get(new) != level:
                state[new] = level
                out.append(f"{level}{new}")
    Path(target).write_text("\n".join(out) + "\n")
    return len(flops_of(netlist)) - len(unmatched), unmatched


def main():
    if len(sys.argv) < 6:
        sys.exit("usage: vcd_pins.py RTL_VCD NETLIST TARGET SCOPE PORT...")
    source, netlist, target, scope = sys.argv[1:5]
    try:
        mapped, unmatched = convert(source, netlist, target, scope, sys.argv[5:])
    except VcdError as error:
        sys.exit(f"vcd_pins: {error}")
    print(f"flops_mapped = {mapped}")
    print(f"flops_unmatched = {len(unmatched)}")
    for instance in unmatched[:20]:
        print(f"# no dumped bit for {instance}")


if __name__ == "__main__":
    main()

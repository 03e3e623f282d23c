"""Run lithe-tile's ngspice decks with the corner's models and cells.

Under signoff the models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it (while
designing) they come from build/hdr/CORNER.spice and the schematics in analog/.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SPICEINIT = "set num_threads=1\n"


class SimError(RuntimeError):
    pass


def corner_files(corner=None, workdir=None):
    """Header and netlist for this run: signoff's, or the design-time copies (netlist in workdir)."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return Path(header), Path(netlist)
    if header or netlist:
        raise SimError("only one of SIGNOFF_HEADER and SIGNOFF_NETLIST is set")

    corner = corner or "tt"
    header = ROOT / "build" / "hdr" / f"{corner}.spice"
    if not header.is_file():
        raise SimError(f"no design-time header for corner '{corner}' ({header})")
    netlist = Path(workdir or ROOT / "build" / "hdr") / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    cells = sorted(p for p in (ROOT / "analog").glob("lt_*.sp") if p.name != "lt_core.sp")
    netlist.write_text("".join(p.read_text() + "\n" for p in cells))
    return header, netlist


def parse_figures(text):
    """Figures printed as 'name = number'; a figure that is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SimError(f"figure {name} is not a number: {value!r}")
        figures[name] = float(value)
    return figures


def compose(deck_text, header, netlist, params):
    """Deck with the models and cells after its title line, and the parameters after its own.

    The parameters go last in the netlist because a later .param of the same name wins in ngspice.
    """
    lines = deck_text.replace("$ROOT", str(ROOT)).splitlines()
    if not lines or lines[0].startswith("."):
        raise SimError("deck has no title line")
    end = next((index for index, line in enumerate(lines)
                if line.split()[:1] in ([".control"], [".end"])), None)
    if end is None:
        raise SimError("deck has no .control or .end line")
    overrides = [f".param {name}={value}" for name, value in params.items()]
    body = lines[1:end] + overrides + lines[end:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(deck, workdir, params=None, header=None, netlist=None, corner=None, name=None):
    """Run one deck in workdir; return its figures. Any ngspice error raises SimError."""
    deck = Path(deck)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None or netlist is None:
        header, netlist = corner_files(corner, workdir)
    name = name or deck.stem
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(compose(deck.read_text(), header, netlist, params or {}))

    started = time.time()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    elapsed = time.time() - started
    print(f"# {name}: {elapsed:.1f} s wall", file=sys.stderr)

    if result.returncode != 0:
        raise SimError(f"{name}: ngspice exited {result.returncode}; see {workdir / (name + '.log')}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "singular matrix" in low or \
                "timestep too small" in low:
            raise SimError(f"{name}: {line.strip()}; see {workdir / (name + '.log')}")
    return parse_figures(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="run one deck at one corner while designing")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None, help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("-p", "--param", action="append", default=[], help="NAME=VALUE")
    args = parser.parse_args()

    params = dict(item.split("=", 1) for item in args.param)
    workdir = args.dir or ROOT / "build" / "run" / f"{Path(args.deck).stem}-{args.corner}"
    try:
        figures = run_deck(args.deck, workdir, params, corner=args.corner)
    except SimError as error:
        sys.exit(f"ltsim: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:g}")


if __name__ == "__main__":
    main()

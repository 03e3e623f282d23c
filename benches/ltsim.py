"""Run lithe-tile's ngspice decks with the corner's models and cells.

Under signoff the models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it (while
designing) they come from build/hdr/CORNER.spice and the schematics in analog/.

A deck writes its figures as 'name = number' lines to figures.txt in its run folder. Everything it prints
on the standard output (meas results among them) goes to its log only. Every call runs ngspice: nothing is
kept between runs.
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
FIGURES = "figures.txt"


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
    if not os.environ.get("LT_SCHEMATIC"):
        cells = [drawn(p) for p in cells]
    netlist.write_text("".join(p.read_text() + "\n" for p in cells))
    return header, netlist


def drawn(schematic):
    """The extracted netlist of a drawn cell ('make ring-layout'), or its schematic if it has no layout."""
    layout = ROOT / "layout" / f"{schematic.stem.removeprefix('lt_')}.py"
    extracted = ROOT / "build" / "extracted" / f"{schematic.stem}.spice"
    if not layout.is_file():
        return schematic
    if not extracted.is_file():
        raise SimError(f"{schematic.stem} is drawn but not extracted: run 'make ring-layout' "
                       f"(or set LT_SCHEMATIC=1 for the schematic)")
    stale = [p.name for p in (schematic, layout) if p.stat().st_mtime > extracted.stat().st_mtime]
    if stale:
        raise SimError(f"{extracted.relative_to(ROOT)} is older than {' and '.join(stale)}: "
                       f"run 'make ring-layout'")
    return extracted


def parse_figures(text):
    """Figures printed as 'name = number' among other lines; a figure that is not a number is an error."""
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


def read_figures(path):
    """A deck's figures file: every line is 'name = number'."""
    text = Path(path).read_text()
    for line in text.splitlines():
        if line.strip() and not FIGURE.match(line):
            raise SimError(f"{path}: not a figure line: {line!r}")
    return parse_figures(text)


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


def run_deck(deck, workdir, params=None, header=None, netlist=None, corner=None, name=None, figures=True):
    """Run one deck in workdir; return its figures (none for a deck that only writes waveforms). Any ngspice
    error, or a missing figures file where figures are due, raises SimError."""
    deck = Path(deck)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None or netlist is None:
        header, netlist = corner_files(corner, workdir)
    name = name or deck.stem
    composed = compose(deck.read_text(), header, netlist, params or {})
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(composed)

    figures_file = workdir / FIGURES
    figures_file.unlink(missing_ok=True)
    log_path = workdir / f"{name}.log"
    started = time.time()
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"# {name}: {time.time() - started:.1f} s wall, {usage.ru_utime + usage.ru_stime:.1f} s CPU",
          file=sys.stderr)

    log = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimError(f"{name}: ngspice exited {process.returncode}; see {log_path}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "singular matrix" in low or \
                "timestep too small" in low:
            raise SimError(f"{name}: {line.strip()}; see {log_path}")
    if not figures:
        return {}
    if not figures_file.is_file():
        raise SimError(f"{name}: the deck wrote no {FIGURES}; see {log_path}")
    return read_figures(figures_file)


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

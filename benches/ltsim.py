"""Run lithe-tile's ngspice decks with the corner's models and cells.

Under signoff the models and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it (while
designing) they come from build/hdr/CORNER.spice and the schematics in analog/.

A run whose inputs were run before is taken from build/deckcache: the key is a hash of the deck, the
parameters, the subcircuits it instantiates (followed through the cells), every project file it names, the
header and the files it includes, and ngspice's version. A change to any of them runs the deck again.
"""

import argparse
import hashlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SPICEINIT = "set num_threads=1\n"
CACHE = ROOT / "build" / "deckcache"
CACHE_LIMIT = 50 * 2**20
PROJECT_FILE = re.compile(re.escape(str(ROOT)) + r"/[\w./-]+")
_ngspice_version = None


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


def joined_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_subcircuits(text):
    """Subcircuit bodies by lower-case name, and the lines outside any subcircuit."""
    bodies, outside, current = {}, [], None
    for line in joined_lines(text):
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1:
            current = words[1]
            bodies[current] = [line]
        elif current is not None:
            bodies[current].append(line)
            if words[:1] == [".ends"]:
                current = None
        else:
            outside.append(line)
    return bodies, outside


def instantiated(lines):
    """Subcircuit names that X lines call: the last word that is not a parameter."""
    names = set()
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word and word != "params:"]
            if plain:
                names.add(plain[-1])
    return names


def included_files(text):
    """Files that .include or .lib lines of a header or netlist name."""
    files = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() in (".include", ".lib", ".inc") and len(words) > 1:
            files.append(Path(words[1].strip("'\"")))
    return files


def ngspice_version():
    global _ngspice_version
    if _ngspice_version is None:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        _ngspice_version = result.stdout + result.stderr
    return _ngspice_version


def cache_key(name, composed, header, netlist):
    """Hash of everything a composed deck's results depend on, wherever the project lies."""
    digest = hashlib.sha256()
    digest.update(f"{name}\n{SPICEINIT}".encode())
    digest.update(ngspice_version().encode())

    header_text = Path(header).read_text()
    digest.update(header_text.encode())
    for path in included_files(header_text):
        stat = path.stat()
        digest.update(f"{path} {stat.st_size} {stat.st_mtime_ns}".encode())

    body = "\n".join(line for line in composed.splitlines()
                     if line not in (f".include {header}", f".include {netlist}"))
    digest.update(body.replace(str(ROOT), "$ROOT").encode())
    sources = [body]
    for path in sorted(set(PROJECT_FILE.findall(body))):
        if Path(path).is_file():
            text = Path(path).read_text()
            digest.update(f"{Path(path).relative_to(ROOT)}\n{text}".encode())
            sources.append(text)

    bodies, outside = split_subcircuits(Path(netlist).read_text() + "\n" + "\n".join(sources[1:]))
    digest.update("\n".join(outside).encode())
    pending = instantiated(joined_lines(body))
    used = set()
    while pending:
        name = pending.pop()
        if name in used or name not in bodies:
            continue
        used.add(name)
        pending |= instantiated(bodies[name][1:])
    for name in sorted(used):
        digest.update("\n".join(bodies[name]).encode())
    return digest.hexdigest()


def restore(key, workdir):
    """Copy a cached run into workdir; return its stdout, or None when the key was never run."""
    entry = CACHE / key
    if not (entry / "stdout.txt").is_file():
        return None
    for item in entry.iterdir():
        if item.name not in ("stdout.txt", ".spiceinit") and item.suffix != ".sp":
            shutil.copy2(item, workdir / item.name)
    return (entry / "stdout.txt").read_text()


def store(key, workdir, stdout):
    """Keep a clean run's files under its key, unless they are large; a concurrent store wins."""
    files = [item for item in workdir.iterdir() if item.is_file()]
    if sum(item.stat().st_size for item in files) > CACHE_LIMIT:
        return
    CACHE.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(dir=CACHE, prefix=".staging-"))
    for item in files:
        shutil.copy2(item, staging / item.name)
    (staging / "stdout.txt").write_text(stdout)
    try:
        staging.rename(CACHE / key)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)


def run_deck(deck, workdir, params=None, header=None, netlist=None, corner=None, name=None):
    """Run one deck in workdir; return its figures. Any ngspice error raises SimError."""
    deck = Path(deck)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if header is None or netlist is None:
        header, netlist = corner_files(corner, workdir)
    name = name or deck.stem
    composed = compose(deck.read_text(), header, netlist, params or {})
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(composed)

    key = cache_key(name, composed, header, netlist)
    stdout = restore(key, workdir)
    if stdout is not None:
        print(f"# {name}: taken from the deck cache ({key[:12]})", file=sys.stderr)
        return parse_figures(stdout)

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
    figures = parse_figures(result.stdout)
    store(key, workdir, result.stdout)
    return figures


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

#!/usr/bin/env python3
"""Digest of the sources that the typical block tables are made from, and its check on a tables folder."""

import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ("ring.txt", "pump.txt", "divider.txt", "scalars.txt")
GLOBS = ("analog/*.sp", "layout/*.py")
SCRIPTS = ("benches/blocks.py", "layout/ring.py")

# decks whose figures bias_taps and measure_tables in blocks.py write into the tables
TABLE_DECKS = ("bias_start.sp", "ring_band.sp", "cp_current.sp", "mmd_delay.sp", "vwin.sp", "pfd_reset.sp",
               "phwin.sp", "lpf_ac.sp", "bias_force.sp")

DIGEST_FIELD = re.compile(r"\bsources sha256 ([^\s;]*)")
HEX_DIGEST = re.compile(r"[0-9a-f]{64}")


class SourceError(RuntimeError):
    pass


def included(path, root):
    """Project files that the .include and .lib lines of a netlist name (PDK files are left out)."""
    files = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].lower() not in (".include", ".inc", ".lib"):
            continue

        # a .lib line of one word opens a section of a library file and names no file
        if len(words) < (3 if words[0].lower() == ".lib" else 2):
            continue
        name = words[1].strip("'\"")
        if name.startswith("$ROOT/"):
            name = root / name.removeprefix("$ROOT/")
        elif name.startswith(("$", "~")):
            continue
        name = (path.parent / name).resolve()
        if name.is_relative_to(root):
            files.append(name)
    return files


def sources(root=ROOT):
    """Paths of the sources relative to root, sorted; a missing source is an error."""
    root = Path(root).resolve()
    found = {(root / name).resolve() for name in SCRIPTS}
    for pattern in GLOBS:
        found.update(path.resolve() for path in root.glob(pattern))

    netlists = [path for path in found if path.suffix == ".sp"]
    netlists += [(root / "benches" / deck).resolve() for deck in TABLE_DECKS]
    followed = set()
    while netlists:
        path = netlists.pop()
        if path in followed:
            continue
        followed.add(path)
        if path.is_file():
            netlists += included(path, root)
    found |= followed

    missing = sorted(path.relative_to(root).as_posix() for path in found if not path.is_file())
    if missing:
        raise SourceError(f"missing source {', '.join(missing)}")
    empty = [pattern for pattern in GLOBS if not any(root.glob(pattern))]
    if empty:
        raise SourceError(f"no source matches {', '.join(empty)} under {root}")
    return sorted(path.relative_to(root).as_posix() for path in found)


def digest(root=ROOT):
    """sha256 over each source's relative path, length and bytes, in path order."""
    root = Path(root).resolve()
    hasher = hashlib.sha256()
    for name in sorted(sources(root)):
        data = (root / name).read_bytes()
        hasher.update(f"{name}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()


def named_digest(table):
    """Digest that a table's leading comment lines name, or None."""
    for line in table.read_text(errors="replace").splitlines():
        if not line.startswith("#"):
            break
        match = DIGEST_FIELD.search(line)
        if match:
            return match.group(1)
    return None


def check(folder, root=ROOT):
    """Fail, naming every table at fault, unless each table names the digest of the sources under root."""
    expected = digest(root)
    faults = []
    for name in TABLES:
        table = Path(folder) / name
        if not table.is_file():
            faults.append(f"{table}: no such table")
            continue
        named = named_digest(table)
        if named is None:
            faults.append(f"{table}: no 'sources sha256' line")
        elif not HEX_DIGEST.fullmatch(named):
            faults.append(f"{table}: garbled sources digest '{named}'")
        elif named != expected:
            faults.append(f"{table}: made from sources {named}, the sources are now {expected}")
    if faults:
        raise SourceError("\n".join(faults) + "\nrun 'make blocks CORNER=tt', then 'make cases'")


def main():
    parser = argparse.ArgumentParser(description="digest of the sources of the typical block tables")
    parser.add_argument("--root", type=Path, default=ROOT, help="repository root (default: this checkout)")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", metavar="FOLDER", type=Path,
                        help="fail unless every table in FOLDER names the digest of the sources")
    action.add_argument("--list", action="store_true", help="print the sources, one a line")
    args = parser.parse_args()

    try:
        if args.check:
            check(args.check, args.root)
        elif args.list:
            print("\n".join(sources(args.root)))
        else:
            print(digest(args.root))
    except (SourceError, OSError) as error:
        sys.exit(f"tables_digest: {error}")


if __name__ == "__main__":
    main()

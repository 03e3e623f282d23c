"""Write a design-time ngspice header for one corner: SKY130 models, temperature and supply.

    python3 benches/header.py NAME --process ss --vdd 1.71 --temp 125 --res high --cap high

The file goes to build/hdr/NAME.spice, where ltsim.py looks for it outside signoff. The three
sign-off corners and the crossings have names of their own (python3 benches/header.py --all).
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nom", "high")

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "nom"),
    "ss": ("ss", 1.71, 125, "high", "high"),
    "ff": ("ff", 1.89, -40, "low", "low"),
    "ss_cold": ("ss", 1.71, -40, "high", "high"),
    "ff_hot_low": ("ff", 1.71, 125, "low", "low"),
    "ff_hot": ("ff", 1.89, 125, "low", "low"),
    "ss_rc_low": ("ss", 1.71, 125, "low", "low"),
    "ff_rc_high": ("ff", 1.89, -40, "high", "high"),
}


def header_text(process, vdd, temp, res, cap, seed=1):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    combined = kit / "libs.tech" / "combined"
    if not combined.is_dir():
        raise SystemExit(f"header: no SKY130 model folder at {combined}")
    if process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
        raise SystemExit(f"header: unknown process or passive corner ({process}, {res}, {cap})")
    rescap_name = {"nom": "typical"}
    rescap = combined / "rescap" / \
        f"res_{rescap_name.get(res, res)}__cap_{rescap_name.get(cap, cap)}.spice"
    lines = [f"* design-time corner: {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = combined / "continuous"
    lines += [f".include {continuous / f'parameters_fet_{process}.spice'}",
              f".include {continuous / f'parameters_res_{res}.spice'}",
              f".include {continuous / f'parameters_cap_{cap}.spice'}"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous / f'models_{part}.spice'}")
    lines += [f".include {combined / 'corners' / f'{process}.spice'}",
              f".include {combined / 'corners' / process / 'specialized_cells.spice'}",
              f".include {rescap}",
              f".include {rescap.with_name(rescap.stem + '__lin.spice')}",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    missing = [line.split()[1] for line in lines if line.startswith(".include")
               and not Path(line.split()[1]).is_file()]
    if missing:
        raise SystemExit(f"header: missing model files: {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write a design-time corner header")
    parser.add_argument("name", nargs="?")
    parser.add_argument("--all", action="store_true", help="the sign-off corners and the crossings")
    parser.add_argument("--process", choices=PROCESSES)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=PASSIVES, default="nom")
    parser.add_argument("--cap", choices=PASSIVES, default="nom")
    args = parser.parse_args()

    folder = ROOT / "build" / "hdr"
    folder.mkdir(parents=True, exist_ok=True)
    if args.all:
        wanted = dict(CORNERS)
    elif args.name in CORNERS and args.process is None:
        wanted = {args.name: CORNERS[args.name]}
    elif args.name and args.process and args.vdd is not None and args.temp is not None:
        wanted = {args.name: (args.process, args.vdd, args.temp, args.res, args.cap)}
    else:
        sys.exit("header: give --all, a known corner name, or a name with --process, --vdd and --temp")
    for name, corner in wanted.items():
        (folder / f"{name}.spice").write_text(header_text(*corner))
        print(folder / f"{name}.spice")


if __name__ == "__main__":
    main()

"""ngspice runs on the SG13G2 kit at the project's corners, for block benches and sizing scripts."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sugrix.limits.toml"


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise RuntimeError(f"no ngspice models under {path}")
    return path


# crossings that the specification's ranges allow, run by hand beside the locked corners
CROSSINGS = [
    {"name": "fast_hot_low", "process": "ff", "vdd": 2.375, "temp": 100, "res": "bcs", "cap": "bcs", "hbt": "bcs",
     "params": {"vcc": 3.135, "vlogic": 1.14}},
    {"name": "fast_devices_slow_passives", "process": "ff", "vdd": 2.375, "temp": 100, "res": "wcs", "cap": "wcs", "hbt": "bcs",
     "params": {"vcc": 3.135, "vlogic": 1.14}},
    {"name": "slow_devices_fast_passives", "process": "ss", "vdd": 2.625, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "wcs",
     "params": {"vcc": 3.465, "vlogic": 1.26}},
    {"name": "slow_cold_high", "process": "ss", "vdd": 2.625, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs",
     "params": {"vcc": 3.465, "vlogic": 1.26}},
]


def corners():
    """The specification's corners and the crossings, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"] + CROSSINGS}


def header(corner_name, seed=None):
    """Model sections, temperature and supply parameters of one corner; a seed draws one mismatch sample."""
    corner = corners()[corner_name]
    models = kit() / "models"
    end = "_mismatch" if seed else ""
    process = corner["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}",
        "MOShv": f"mos_{process}{end}",
        "RES": f"res_{corner.get('res', 'typ')}{end}",
        "CAP": f"cap_{corner.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{corner.get('hbt', 'typ')}{end}",
        "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines.append(f".option seed={seed or 1} reltol=1e-4 method=gear")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, timeout=3600):
    """Run a deck text in folder with ngspice in batch mode; returns the log, raises on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    problems = re.findall(r"(?im)^(?:error\b|.*\bfatal\b|.*timestep too small|.*simulation\(s\) aborted).*$", log)
    if done.returncode != 0 or problems:
        raise RuntimeError(f"ngspice failed in {folder}: {(problems or [f'exit {done.returncode}'])[0]}")
    return log


def values(log):
    """Every 'name = number' line of a log, last one wins."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s*$|\s+(?:from|at|with)=)", log):
        found[name.lower()] = float(number)
    return found


def with_header(text, corner_name, seed=None):
    """A deck whose title line is followed by the corner's header, with $ROOT made absolute."""
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "$PDK_ROOT"))
    title, _, body = text.partition("\n")
    return f"{title}\n{header(corner_name, seed)}{body}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sugrix.spice", description="run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--dir", help="run folder (default build/runs/DECK-CORNER)")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    folder = Path(args.dir or ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}")
    log = run(with_header(deck.read_text(), args.corner, args.seed), folder)
    sys.stdout.write(log)


if __name__ == "__main__":
    main()

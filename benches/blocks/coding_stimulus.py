"""Writes the PRBS7 data source and its expected duobinary levels for the coding bench."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from sugrix.duobinary import symbols  # noqa: E402
from sugrix.prbs import prbs7  # noqa: E402

OUTPUT = ROOT / "build" / "stimulus" / "coding_prbs7.inc"

LEAD_IN = 20
UNIT_INTERVAL = 40.0
EDGE = 15.0
# The bench clock rises through its midpoint at 107.5 ps + k x 40 ps and falls 20 ps later,
# so bit k is centred on rising crossing k and changes at the falling crossings.
FIRST_CENTRE = 107.5


def pwl(values, centre, ramp):
    """Steps between consecutive values, each ramp centred on the boundary before a bit."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            boundary = centre + UNIT_INTERVAL * k - UNIT_INTERVAL / 2
            points.append((boundary - ramp / 2, values[k - 1]))
            points.append((boundary + ramp / 2, values[k]))
    text = " ".join(f"{time:g}p {value:g}" for time, value in points)
    lines = []
    words = text.split()
    for start in range(0, len(words), 16):
        lines.append("+ " + " ".join(words[start:start + 16]))
    return "\n".join(lines)


def main():
    pattern = [int(bit) for bit in prbs7(127)]
    bits = pattern[-LEAD_IN:] + pattern
    expected = [int(level) for level in symbols(bits)]
    # first bit after the lead-in where both adder inputs change on the same clock edge
    edge = next(k for k in range(LEAD_IN, len(bits)) if bits[k] == 0 and bits[k - 1] == 0)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    OUTPUT.write_text(
        "* PRBS7 after a lead-in of its own last bits, and the duobinary levels it should give\n"
        f".csparam lead = {LEAD_IN}\n"
        f".csparam bits = {len(pattern)}\n"
        f".csparam first = {FIRST_CENTRE}e-12\n"
        f".csparam interval = {UNIT_INTERVAL}e-12\n"
        f".csparam edge = {edge}\n"
        f"vbits bitunit 0 pwl(\n{pwl(bits, FIRST_CENTRE, EDGE)})\n"
        f"vexpected expected 0 pwl(\n{pwl(expected, FIRST_CENTRE, 0.1)})\n"
        "rexpected expected 0 1meg\n"
    )
    print(OUTPUT)


if __name__ == "__main__":
    main()

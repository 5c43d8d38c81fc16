"""Breakpoints of a deck's PWL and pulse sources, placed as ngspice places them, and the pairs
that land a hair apart.

ngspice steps onto every source corner. Two corners closer than its merge distance count as
one, but two a little further apart than that leave a step of a tenth of their distance after
the first, and the transient stops with 'timestep too small'.
"""

import bisect
import math
import re

import numpy as np

# ngspice with XSPICE merges breakpoints within 10 x delmin, and delmin is 1e-11 x tmax
MERGE_SHARE = 1e-10
HAZARD = 1e-15

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SOURCE = re.compile(r"^([vi]\S*)\s+\S+\s+\S+\s+(?:dc\s+\S+\s+)?(pwl|pulse)\s*\((.*)\)\s*$", re.IGNORECASE)


def number(word, params=None):
    """A SPICE number with its scale suffix, or a {expression} of .param names."""
    if word.startswith("{") and word.endswith("}"):
        return expression(word[1:-1], params or {})
    found = NUMBER.match(word)
    if not found:
        raise ValueError(f"not a number: {word}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def expression(text, params):
    words = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])\b",
                   lambda found: repr(number(found.group(0))), text, flags=re.IGNORECASE)
    return float(eval(words, {"__builtins__": {}, "floor": math.floor}, dict(params)))


def joined(text):
    """The deck's lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def parameters(text):
    """The .param and .csparam values of a deck, in order, each able to use those before it."""
    params = {}
    for line in joined(text):
        if re.match(r"(?i)^\.(?:cs)?param\s", line):
            body = line.split(None, 1)[1]
            for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", body):
                value = value.strip("'")
                params[name.lower()] = number(value if NUMBER.match(value) else "{" + value.strip("{}") + "}", params)
    return params


def sources(text):
    """Every V or I source of a deck with a pwl or pulse, as name: (kind, values), times numeric."""
    params = parameters(text)
    found = {}
    for line in joined(text):
        match = SOURCE.match(line)
        if not match:
            continue
        name, kind, body = match.group(1).lower(), match.group(2).lower(), match.group(3)
        words = re.findall(r"\{[^}]*\}|[^\s,()]+", body)
        found[name] = (kind, [_value(word, params) for word in words])
    return found


def _value(word, params):
    try:
        return number(word, params)
    except (ValueError, NameError, SyntaxError):
        return math.nan


def transients(text):
    """Stop time and largest step of each transient a deck runs (.tran, or tran in its .control
    block), the largest step as ngspice defaults it when none is given."""
    lets = {name.lower(): value for name, value in re.findall(r"(?im)^\s*let\s+(\w+)\s*=\s*(\S+)\s*$", text)}
    found = []
    for line in joined(text):
        if re.match(r"(?i)^\.?tran\s", line):
            words = [re.sub(r"^\$&(\w+)$", lambda name: lets[name.group(1).lower()], word)
                     for word in line.split()[1:] if word.lower() != "uic"]
            step, stop = number(words[0]), number(words[1])
            tmax = number(words[3]) if len(words) > 3 else min(step, stop / 50)
            found.append((stop, tmax))
    if not found:
        raise ValueError("the deck runs no transient")
    return found


def pulse_corners(values, stop, merge):
    """Corners of a pulse up to stop, each found from the last as ngspice's source does it."""
    td = values[2] if len(values) > 2 else 0.0
    tr = values[3] if len(values) > 3 and values[3] > 0 else 0.0
    tf = values[4] if len(values) > 4 and values[4] > 0 else 0.0
    pw = values[5] if len(values) > 5 and values[5] >= 0 else 0.0
    per = values[6] if len(values) > 6 and values[6] > 0 else tr + tf + pw
    corners, now = [], 0.0
    while True:
        time = now - td
        if time >= per:
            time -= per * math.floor(time / per)
        ahead = time + merge
        if ahead < 0.0:
            wait = -time
        elif ahead < tr:
            wait = tr - time
        elif ahead < tr + pw:
            wait = tr + pw - time
        elif ahead < tr + pw + tf:
            wait = tr + pw + tf - time
        else:
            wait = per - time
        # ngspice drops a corner within the merge distance and takes the next at a later step
        if wait <= merge:
            now = max(now + 2 * merge, math.nextafter(now, math.inf))
            continue
        now += wait
        if now > stop:
            return corners
        corners.append(now)


def pwl_corners(values, stop, merge):
    """Points of a PWL up to stop, each found from the last as ngspice's source does it."""
    times = values[0::2]
    corners, now = [], 0.0
    while True:
        index = bisect.bisect_right(times, now + merge)
        if index == len(times):
            return corners
        now = now + (times[index] - now)
        if now > stop:
            return corners
        corners.append(now)


def corners(table, stop, tmax):
    """Every breakpoint of a table of sources up to stop, with the source that sets it."""
    merge = MERGE_SHARE * tmax
    found = [(0.0, "start"), (stop, "stop")]
    for name, (kind, values) in table.items():
        moments = pulse_corners(values, stop, merge) if kind == "pulse" else pwl_corners(values, stop, merge)
        found += [(moment, name) for moment in moments]
    return sorted(found)


def close_pairs(table, stop, tmax, limit=HAZARD):
    """Neighbouring breakpoints further apart than ngspice's merge distance and closer than limit."""
    merge = MERGE_SHARE * tmax
    found = corners(table, stop, tmax)
    moments = np.array([moment for moment, _ in found])
    gaps = np.diff(moments)
    return [(found[index], found[index + 1]) for index in np.nonzero((gaps > merge) & (gaps < limit))[0]]

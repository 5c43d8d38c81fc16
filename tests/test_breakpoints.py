import re
import subprocess
import sys
from pathlib import Path

import pytest

from sugrix import bench, breakpoints, ngshared, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel  # noqa: E402
import coding  # noqa: E402
import headroom  # noqa: E402
import wakeup  # noqa: E402

RATES = [20, 22, 24, 25, 26, 28, 30]
CORNERS = ["typical", "slow_hot", "fast_devices_slow_passives"]


class Captured(Exception):
    pass


class Recorder:
    """Stands in for an ngspice session: keeps the deck's sources and the alters as ngspice
    would read them, and at each transient finds the breakpoints that land a hair apart."""

    def __init__(self, deck):
        self.deck = deck
        self.stop = None
        self.reset()

    def reset(self):
        self.table = breakpoints.sources(self.deck)

    def alter(self, device, parameter, values):
        words = re.search(r"= \[(.*)\]", ngshared.alter_command(device, parameter, values)).group(1).split()
        self.table[device.lower()] = (parameter, [float(word) for word in words])

    def transient(self, step, stop, tmax):
        words = ngshared.transient_command(step, stop, tmax).split()
        self.stop = float(words[2])
        self.pairs = breakpoints.close_pairs(self.table, self.stop, float(words[4]))
        raise Captured

    def command(self, text):
        # options such as xtrtol place no breakpoint; anything else would need modelling here
        if not text.startswith("set "):
            raise AssertionError(f"the recorder does not know the command '{text}'")

    def seconds(self, start, stop):
        return 0.0


def captured(call):
    with pytest.raises(Captured):
        call()


def describe(pairs):
    return [f"{first[1]} at {first[0]!r} and {second[1]} at {second[0]!r}" for first, second in pairs]


def recorded(monkeypatch):
    """Every session a bench opens becomes a Recorder, kept in the list returned."""
    opened = []

    def session(self, name, deck):
        opened.append(Recorder(deck))
        return opened[-1]

    monkeypatch.setattr(bench.Setting, "session", session)
    return opened


def test_close_pair_is_found():
    deck = "* pair\nvclock a 0 pulse(0 1 22n 15p 15p 5p 40p)\nvdata b 0 pwl(0 0 22.02n 0 {22.02n + 1e-19} 1)\n.tran 1p 23n\n"
    stop, tmax = breakpoints.transients(deck)[0]
    assert describe(breakpoints.close_pairs(breakpoints.sources(deck), stop, tmax))


def test_corners_a_hair_apart_merge():
    deck = "* same\nvclock a 0 pulse(0 1 22n 15p 15p 5p 40p)\nvdata b 0 pwl(0 0 22.02n 0 22.035n 1)\n.tran 1p 23n 0 20p\n"
    stop, tmax = breakpoints.transients(deck)[0]
    assert breakpoints.close_pairs(breakpoints.sources(deck), stop, tmax) == []


def test_former_channel_timing_fails():
    """Data edges on the clock's falling corners printed to five digits, the clock altered to nine."""
    gbps = 28
    period = 1e-9 / gbps
    times, levels = bench.edges(channel.START - period / 2, period, channel.stream())
    data = [float(f"{time:.4e}") for time in times]
    clock = [float(f"{value:.9g}") for value in (-0.45, -0.15, channel.START, 15e-12, 15e-12, period / 2 - 15e-12, period)]
    table = {"vdatap": ("pwl", [value for time in data for value in (time, 0.0)]), "vclockp": ("pulse", clock)}
    stop = channel.START + len(levels) * period
    assert describe(breakpoints.close_pairs(table, stop, 20e-12))


@pytest.mark.parametrize("gbps", RATES)
def test_channel(gbps):
    setting = bench.Setting("typical")
    recorder = Recorder(channel.deck(setting, gbps))

    def quiet():
        bench.stop_clock(recorder)
        bench.hold_data(recorder)

    captured(lambda: bench.trim_mod_code(setting, recorder, quiet))
    assert describe(recorder.pairs) == []
    captured(lambda: channel.transient(setting, recorder, 8, gbps, (16, 16), 0))
    assert describe(recorder.pairs) == []
    captured(lambda: channel.transient(setting, recorder, 8, gbps, (3, 29), 1))
    assert describe(recorder.pairs) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_wakeup(monkeypatch, corner):
    opened = recorded(monkeypatch)
    monkeypatch.setattr(wakeup, "trim", lambda setting, session, mods=bench.TRIM_MODS: (8, None, None))
    monkeypatch.setattr(sys, "argv", ["wakeup.py", "--corner", corner, "--target", "420"])
    captured(wakeup.main)
    recorder = opened[0]
    assert recorder.stop > wakeup.data_start()
    assert describe(recorder.pairs) == []


def test_wakeup_trim():
    setting = bench.Setting("typical")
    recorder = Recorder(wakeup.deck(setting, 420, 420))
    captured(lambda: wakeup.trim(setting, recorder))
    assert describe(recorder.pairs) == []


def test_headroom(monkeypatch):
    opened = recorded(monkeypatch)
    monkeypatch.setattr(sys, "argv", ["headroom.py", "--corner", "typical"])
    captured(headroom.main)
    assert describe(opened[0].pairs) == []

    monkeypatch.setattr(bench, "trim_mod_code", lambda setting, session, quiet, mods=bench.TRIM_MODS: (8, None, None, None))
    captured(headroom.main)
    assert opened[1].stop > 100e-9
    assert describe(opened[1].pairs) == []


@pytest.mark.parametrize("gbps", [25, 28])
def test_coding(gbps):
    setting = bench.Setting("typical")
    setting.netlist = ""
    bits = channel.stream()
    deck = coding.deck(setting, bits, 1e-9 / gbps)
    for stop, tmax in breakpoints.transients(deck):
        assert describe(breakpoints.close_pairs(breakpoints.sources(deck), stop, tmax)) == []


def expanded(path):
    """A plain deck with its header and the stimulus files it includes from build/."""
    text = spice.with_header(path.read_text(), "typical")
    for include in re.findall(r"(?m)^\.include\s+(\S*/build/stimulus/\S+)$", text):
        if not Path(include).is_file():
            subprocess.run([sys.executable, str(ROOT / "benches" / "blocks" / "coding_stimulus.py")], check=True, capture_output=True)
        text = text.replace(f".include {include}", Path(include).read_text())
    return text


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "benches" / "blocks").glob("*.sp")),
                         ids=lambda path: path.name)
def test_plain_deck(path):
    text = expanded(path)
    table = breakpoints.sources(text)
    assert table, "no source with a waveform found"
    for stop, tmax in breakpoints.transients(text):
        assert describe(breakpoints.close_pairs(table, stop, tmax)) == []


def test_long_alter_is_refused():
    with pytest.raises(ngshared.SimulationError):
        ngshared.alter_command("vcalclk", "pwl", [index * 1.0000000000000001e-9 + 1.2345678901234567e-13 for index in range(60)])

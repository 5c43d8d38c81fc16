import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
from xspice_netlist import interpolate, truth_table  # noqa: E402


def test_truth_table_takes_the_first_input_as_least_significant_bit():
    assert truth_table("!(!A_N*B)", ["A_N", "B"]) == "1101"
    assert truth_table("((A1*A2)+B1)", ["A1", "A2", "B1"]) == "00011111"
    assert truth_table("!(A^B)", ["A", "B"]) == "1001"


def test_truth_table_refuses_an_unknown_operator():
    with pytest.raises(ValueError):
        truth_table("A'", ["A"])


def test_interpolate_is_linear_inside_and_beyond_the_table():
    assert interpolate(1.5, [1, 2, 4], [10, 20, 40]) == 15
    assert interpolate(5, [1, 2, 4], [10, 20, 40]) == 50


def test_gates_calibrate_and_restart_after_reset(tmp_path):
    """The gates search both codes, raise done on the twelfth clock edge after en, and start
    again from reset in a second transient after ngspice's reset."""
    from test_ngshared import ROOT, session

    netlist = ROOT / "build" / "bias_cal_xspice.spice"
    assert netlist.is_file(), "run 'make logic' first"
    done = session(f"""
        from sugrix import bench, spice
        deck = "\\n".join(["* bias_cal gates", spice.header("typical"), '.include "{{}}"'.format(bench.STANDARD_CELLS),
                           '.include "{netlist}"', "vvlogic vlogic 0 pwl(0 0 1n 1.2)",
                           "vclk clk 0 pulse(0 1.2 5n 100p 100p 4.9n 10n)", "ven en 0 pwl(0 0 4n 0 4.1n 1.2)",
                           "vcmpp cmpp 0 1.2", "vcmpn cmpn 0 0",
                           "xcal clk en cmpp cmpn pd hold half bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 done vlogic 0 bias_cal", ".end"])
        session.command("set xtrtol=7")
        session.load(deck)
        for run in range(2):
            session.reset()
            session.transient(100e-12, 130e-9, 1e-9)
            times = session.vector("time")
            rise = times[np.argmax(session.vector("v(done)") > 0.6)]
            codes = [session.vector(f"v({{name}})")[-1] > 0.6 for name in ["bp0", "bp1", "bp2", "bp3", "bp4", "bn0", "bn1", "bn2", "bn3", "bn4"]]
            print(rise, sum(codes[:5]), sum(codes[5:]))
    """, tmp_path)
    assert done.returncode == 0, done.stderr
    runs = [line.split() for line in done.stdout.splitlines() if not line.startswith("#")]
    assert len(runs) == 2, done.stdout
    for rise, high_p, high_n in runs:
        assert 115e-9 < float(rise) < 116e-9 and high_p == "5" and high_n == "0"
    assert runs[0][0] == runs[1][0]

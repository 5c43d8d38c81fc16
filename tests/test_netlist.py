from sugrix.netlist import devices, subcircuits

TEXT = """
* two levels of hierarchy
.subckt pair inp inn outp outn tail vss
xq1 outn inp tail vss npn13G2 Nx=2 ; left
xq2 outp inn tail vss npn13G2 Nx=2
xm1 tail bias vss vss sg13_lv_nmos w=1u
+ l=0.5u
.ends pair
.subckt stage a b y z vss
xp a b y z mid vss pair
xq3 vss y mid vss npn13G2
.ends
"""


def test_subcircuits_read_ports_and_continuations():
    found = subcircuits(TEXT)
    assert found["pair"][0] == ["inp", "inn", "outp", "outn", "tail", "vss"]
    assert ("xm1", ["tail", "bias", "vss", "vss"], "sg13_lv_nmos") in found["pair"][1]


def test_devices_map_ports_and_inner_nodes():
    found = dict(devices(TEXT, ("xtop", ["n1", "n2", "n3", "n4", "0"], "stage"), "npn13G2"))
    assert found["xtop.xp.xq1"] == ["n4", "n1", "xtop.mid", "0"]
    assert found["xtop.xp.xq2"] == ["n3", "n2", "xtop.mid", "0"]
    assert found["xtop.xq3"] == ["0", "n3", "xtop.mid", "0"]
    assert len(found) == 3

# Sugrix

Sugrix is one channel of a 25 Gb/s duobinary driver for a push-pull EAM pair, built on
IHP SG13G2 with npn13G2 HBTs. An NRZ stream is precoded on chip by a data-gated divider,
turned into three levels by a delay-and-add encoder, and driven onto the two EAM arms by
a cascoded HBT current switch with 50 ohm rsil back-termination to the 3.3 V rail. At
every wake-up a comparator on each arm and a successive-approximation search set each
arm's reverse bias, with the data clock stopped. Every analog block is a hand-written
SPICE subcircuit at transistor level, and the calibration logic is SystemVerilog
synthesised to the kit's standard cells.

```
dinp/n ── inbuf ── D-latch ── precoder (gated clock, toggle flip-flop) ──┬─────────────► adder in1
clkinp/n ── clock buffer ──┴───────┴──── dummy gate ── latch A ── latch B ─┴───────────► adder in2
adder ── predriver (ground-referenced followers) ── outstage ── outp/outn ── bond wire ── EAM arm
outp/outn ── rppd divider ── comparator (x2) ── bias_cal ── bias codes, half, hold ── outstage
```

## Results

All figures below come from one `signoff run signoff/sugrix.toml`, made by `.ci/run` in a
fresh clone of commit 4515b14, and every one is from the schematic (block netlists with
estimated wire loads, no layout). The worst value over the corners is given, with where it
falls. Rows marked open stand in `signoff/pending` with their reasons.

| Row | Limit | Worst (schematic) | Where | Status |
|---|---|---|---|---|
| PRBS7 errors at 25 Gb/s, typical | 0 | 0 of 127 | typical | met |
| PRBS7 errors at 25 Gb/s, every corner | 0 | 0 of 127 | all four corners | met |
| Upper sub-eye opening | at least 50 % | 76.9 % | slow_hot | met |
| Lower sub-eye opening | at least 50 % | 77.8 % | slow_hot | met |
| Sub-eye openings under mismatch (4 samples) | at least 50 % | 88.7 % | typical, sample 2 | met |
| Differential swing at the EAM | 1.472 to 1.728 V | 1.545 to 1.675 V | slow_hot, fast_cold | met |
| Power at 25 Gb/s, mid bias code | at most 650 mW | 268 mW | typical | met |
| Power-down current at 100 C | at most 200 uA | 162 uA | fast_cold (42 uA at slow_hot) | met |
| Calibrated level error | at most 35 mV | 31.5 mV in 9 of 12 runs; 3 runs give no value | slow_cold, 420 mV | open |
| Calibrated level error under mismatch (12 samples) | at most 35 mV | 75.1 mV | typical, 420 mV, sample 1 | open |
| Enable to calibrated output | at most 300 ns | 112.6 ns in 9 of 12 runs | slow_hot, 900 mV | open |
| Comparator offset (stretch, reported) | none | 2.83 mV sigma | typical, 8 samples | reported |
| Least HBT Vce | at least 0.5 V | 0.386 V | slow_hot | open |
| Greatest HBT Vce | at most 1.6 V | 1.693 V | slow_cold | open |
| PRBS7 errors at 28 Gb/s (stretch) | 0 | 0 | typical | met |
| Crossing level off ideal (stretch) | at most 5 % | 28.2 % | typical | missed |
| Errors, eyes and swing at the calibrated codes for 420 and 900 mV | as above | 0 errors, 74.2 %, 1.514 to 1.547 V | slow_hot | met |
| Level error with 420 mV on arm p and 900 mV on arm n | at most 35 mV | 13.1 mV | slow_hot | met |
| Model agreement, logic bench, reset test, flow slack and routing | | not built yet | | open |

The three wake-up runs without a value (typical 660 mV, fast_cold 420 mV, slow_cold
900 mV) stop with 'timestep too small' in a low-current HBT of the comparator as it powers
up (see `doc/failures.md`). The channel bench also prints the trimmed mod code (5 at
typical, 1 at slow_hot, 8 at slow_cold and fast_cold), the bias codes used, Rbt as the
trim reads it and the latency. The eye at typical is in `doc/eye_typical.png`, drawn by
`python3 benches/channel.py --corner typical --plot FILE` with the cells of commit 4515b14
(schematic; that run gave the same figures as the signoff run: 0 errors, 90.7 % and
91.8 %, 1.589 Vpp). It is folded over two bits, and the sampling instant sits at 20 ps and
60 ps.

![Eye at the EAM, typical, schematic](doc/eye_typical.png)

### CPU time of each bench

Wall time of one run on one core, read from the run folders of the same signoff run, with
eight runs side by side on an 8-core machine. The whole `.ci/run` took about 55 minutes
there.

| Bench | Corner | Time |
|---|---|---|
| channel | typical | 7.4 min |
| channel | slow_hot | 5.2 min |
| wakeup | typical, 420 mV | 10.6 min |
| wakeup | slow_hot, 420 mV | 8.5 min |
| headroom | typical | 8.5 min |
| powerdown | typical, 100 C | 1.8 min |
| comparator | typical, one sample | 1.4 min |

## Commands

| Command | What it does |
|---|---|
| `make sim` | Runs the channel bench at the typical corner (`CORNER=slow_hot` for another) and writes the eye plot to `build/eye_typical.png`. It takes about 8 minutes on one core. |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. |

`make` alone synthesises `bias_cal` with Yosys and writes its SPICE netlist to
`build/bias_cal.spice`, which the wake-up and power-down benches include. `make sizing`
writes the npn13G2 and MOS sizing tables into `build/sizing/`, and `make blocks` runs the
block benches in `benches/blocks/` at one corner (`CORNER=slow_hot`, say).

The project needs `signoff`, the sign-off command installed on this machine kind, as well
as ngspice, Yosys and the SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python
packages (numpy, pytest, matplotlib) and calls `make test`. Only a run whose last line is
`SIGNOFF PASS` is signed off. While rows stand in `signoff/pending`, the verdict is
`SIGNOFF OPEN`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `sugrix.spice`, the channel that instantiates them with the logic |
| `cells/wires/` | Each block's estimated wire loads, kept apart so they can go when the block is drawn |
| `rtl/` | `bias_cal.sv`, its Yosys script and the JSON-to-SPICE netlist writer |
| `benches/` | The channel's benches: `channel.py`, `headroom.py`, `wakeup.py`, `powerdown.sp`, `comparator.sp`, and the fixture with the reference mirror and EAM arms |
| `benches/blocks/` | Block benches used while designing |
| `sugrix/` | Measurement code: PRBS7, the bit-true precoder and encoder, the eye and error count, the DC trim, ngspice runs |
| `sizing/` | Scripts that build the gm/ID, fT, Vbe and CML delay tables |
| `signoff/` | The configuration, the locked limits and the list of open items |
| `tests/` | pytest tests, synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The design review table and the notes on design failures |

## How the benches drive the channel

The benches drive the channel as it will sit in the system. Data and clock arrive as
100 ohm differential sources with 15 ps edges (25 GHz clock, data changing on its
falling edge). Each output sees 50 fF of pad, a 0.2 nH bond wire with Q = 10 at
12.5 GHz, and an EAM arm (a junction to vcc of 80 fF zero-bias capacitance, VJ 0.8 V,
M 0.5, with 10 ohm in series). Each block's 100 uA `iref` comes from a copy of a PMOS
mirror on vdd. The mirror's own master branch stands for the reference generator
outside the IP and has a rail of its own, so the supply currents count the seven
copies that the channel draws and not the reference. `ref` reaches each comparator
through 50 ohm at vcc less the target. Where the calibration logic is not in the bench
(channel, headroom and the trim), the static 1.2 V controls (pd, hold, half and the mod
and bias codes) come from ideal voltage sources, standing for register outputs. The
wake-up and power-down benches run the synthesised logic on transistors instead.

The channel's operating point does not converge in ngspice (the kit's VBIC self-heating
returns NaN at the first Newton step), so no bench asks for one. Each transient starts
from rails ramped up from zero over 2 ns, and DC work is a staircase transient that holds
each state for one segment and samples its end. The channel bench waits 22 ns for the
blocks to bias up before the clock starts.

The headroom bench does not yet cover every HBT. It sweeps the predriver and output
stage only, fed by a stand-in for the encoder's adder (its three levels below vdd through
100 ohm a side), with all 32 bias codes of both arms at the trimmed mod code but only the
code ends (0, 31 and the pairs 0/31 and 31/0) at the two neighbouring mod codes. The HBTs
of the input buffer, precoder, encoder and comparators are not in the sweep; the coding
core's own block bench saw Vce from 0.404 to 1.248 V at slow_cold. The signoff run named
above gives the switch emitters 0.21 to 0.33 V at slow_cold, 0.30 to 0.44 V at slow_hot,
0.32 to 0.45 V at typical and 0.36 to 0.50 V at fast_cold, so they leave the 0.27 to
0.40 V window that the plan's headroom budget assumes at every corner.

The mod code is chosen by one DC rule at each bench's own corner and mismatch sample
(`sugrix.trim`): with `hold` high, Rbt is read from the held level at bias codes 0 and 31,
Imod from the held level at each mod code, and the code whose 2 x Rbt x Imod is nearest
1.6 V is taken. The channel, headroom and wake-up benches each run it and print
`modcode`.

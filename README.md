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
through 50 ohm at vcc less the target. Every static control (pd, hold, half and the mod
and bias codes, where the calibration logic does not drive them) comes from a register
level through a kit buffer (sg13g2_buf_1) on vlogic. The wake-up and power-down benches
run the synthesised logic on transistors.

The channel's operating point does not converge in ngspice (the kit's VBIC self-heating
returns NaN at the first Newton step), so no bench asks for one. Each transient starts
from rails ramped up from zero over 2 ns, and DC work is a staircase transient that holds
each state for one segment and samples its end. The benches wait 22 ns for the blocks to
bias up before the clock starts, and pull the precoder's output `yp` down with 100 uA
until 18 ns, so its toggle flip-flop always starts in the same state.

The command benches (channel, headroom, wake-up) load their deck once into ngspice's
shared library (`sugrix/ngshared.py`) and run several transients on it. ngspice draws
the mismatch of a sample when it reads the circuit, and `reset` keeps that draw, so the
trim and the transient that uses its result see one chip. Between the transients the
bench alters its sources. ngspice keeps only the first 200 numbers of an altered vector
without a word, so long waveforms are written into the deck, and every alter is read
back and compared.

The mod code is chosen by one DC rule on that loaded circuit (`sugrix.trim`): with `hold`
high, Rbt is read from the held levels at bias codes 0 and 16 at mod code 8, Imod from
the held level at each mod code with bias code 0, and the code whose 2 x Rbt x Imod is
nearest 1.6 V is taken. The wake-up bench cannot set the bias codes, which `bias_cal`
drives, so it holds the calibration clock still after `en` (codes 0 under `hold`) while
the mod code steps, then gives seven clock edges, which bring `bias_cal` to its first
trial, code 16 on both arms. Each bench prints `modcode`.

The headroom bench runs the whole channel and takes Vce of every HBT of all six blocks.
It holds every bias code of both arms, with `half` low and high, at the trimmed mod code,
and the code ends (0, 31 and the pairs 0/31 and 31/0) at its two neighbours, in `hold`
and in each of the three data states, with the data clock stopped low as in a wake-up.
It reaches the data states by clocking a few bits in and stopping the clock, stops the
clock once in its high phase for each state, and then sends 24 bits of PRBS7 at
25 Gb/s with `half` high at the code pairs 0/31 and 31/0, taking every time point of
those bursts. It prints the worst device and its state.

The wake-up bench raises `en` with the data clock stopped and the calibration clock at
100 MHz. `done` is taken at its first rise after `en`. The data clock starts 2 ns after
the edge on which `done` rises and sends the pattern 0 1 0 1 at 1 GHz, which gives the
encoder states 0, +1, 0 and -1, so the channel never rests in one outer state after the
calibration. Each arm's level is the mean over whole pattern periods from two bits after
the data starts, cal_error_mv is the worse arm's distance from its target in the second
period, and cal_time_ns runs from `en` to the later of `done` and the arms' settling
within 5 mV.

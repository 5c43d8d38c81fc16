# Sugrix

Sugrix is one channel of a 25 Gb/s duobinary driver for a push-pull EAM pair, built on
IHP SG13G2 with npn13G2 HBTs. An NRZ stream is precoded on chip by a data-gated divider,
turned into three levels by a delay-and-add encoder, and driven onto the two EAM arms by
a cascoded HBT current switch with 50 ohm rsil back-termination to the 3.3 V rail. At
every wake-up a comparator on each arm and a successive-approximation search set each
arm's reverse bias, with the data clock stopped. `en` must be low while the rails rise.
Each rising edge of `en` starts a calibration. With `en` high at power-up, bias_cal runs
on from the state that its flip-flops powered up in, and `done` can stand high with codes
that no search chose, until `en` has been low. Every analog block is a hand-written SPICE
subcircuit at transistor level, and the calibration logic is SystemVerilog synthesised to
the kit's standard cells.

```
dinp/n ── inbuf ── D-latch ── precoder (gated clock, toggle flip-flop) ──┬─────────────► adder in1
clkinp/n ── clock buffer ──┴───────┴──── dummy gate ── latch A ── latch B ─┴───────────► adder in2
adder ── predriver (ground-referenced followers) ── outstage ── outp/outn ── bond wire ── EAM arm
outp/outn ── rppd divider ── comparator (x2) ── bias_cal ── bias codes, half, hold ── outstage
```

## Results

All figures below come from one `signoff run` of each configuration, made by `.ci/run`
in a fresh clone of commit b9519e5 on an 8-core machine, whose verdicts were SIGNOFF OPEN
for the channel and SIGNOFF PASS for the precoder and the encoder. The later commits
change only the documents and the pending list's text. The column before gives the
figures of the same run of commit 6a0d726, before the sign-off was made faster. In every
row of `signoff/sugrix.toml` the precoder and encoder are extracted from their layout,
and the input buffer, predriver, output stage and comparators are schematics with
estimated wire loads (signoff's own tables call this "on the schematic", since most
blocks are). The worst value over the corners is given with where it falls. Rows marked
open stand in `signoff/pending` with their reasons and attempts.

| Row | Limit | Before, 6a0d726 | Worst, b9519e5 (core extracted) | Where | Status |
|---|---|---|---|---|---|
| PRBS7 errors at 25 Gb/s, typical and every corner | 0 | 0 of 127 | 0 of 127 | all four corners | met |
| Upper and lower sub-eye opening | at least 50 % | 69.4 %, 70.0 % | 69.4 %, 70.0 % | slow_hot | met |
| Sub-eye openings under mismatch (4 samples) | at least 50 % | 83.7 %, 84.2 % | 83.7 %, 84.1 % | typical, sample 3 | met |
| Differential swing at the EAM | 1.472 to 1.728 V | 1.535 to 1.630 V | 1.535 to 1.630 V | slow_hot, typical | met |
| Power at 25 Gb/s, mid bias code | at most 650 mW | 270 mW | 270 mW | typical | met |
| Power-down current at 100 C | at most 200 uA | 190 uA | 190 uA | fast_cold (46 uA at slow_hot) | met |
| Errors, eyes and swing at the calibrated codes for 420 and 900 mV | as above | 0 errors, 62.4 and 62.3 %, 1.491 V | 0 errors, 62.4 and 62.3 %, 1.491 V | slow_hot, 420 mV | met |
| Calibrated level error, 420, 660 and 900 mV | at most 35 mV | 20.2 mV (2.3 mV least) | 20.5 mV (2.5 mV least) | slow_hot, 420 mV | met |
| Calibrated level error under mismatch (6 samples at 420 and 900 mV) | at most 35 mV | 26.8 mV (11.4 mV least) | 26.6 mV (11.2 mV least) | typical, 900 mV, sample 1 | met |
| Enable to calibrated output | at most 300 ns | 111.35 ns | 111.50 ns | slow_cold, 900 mV | met |
| Level error with 420 mV on arm p and 900 mV on arm n | at most 35 mV | 14.9 mV | 14.5 mV | slow_hot | met |
| Level error and calibration time with bias_cal's cells on transistors (project rows) | 35 mV, 300 ns | not run | 5.8 mV, 111.26 ns | typical, 660 mV | met |
| Least HBT Vce | at least 0.5 V | 0.052 V | 0.055 V (comparator cascode) | slow_hot | open |
| Greatest HBT Vce | at most 1.6 V | 1.643 V | 1.648 V (idle output cascode, switching) | slow_cold | open |
| Middle level off the midpoint of the outer levels | at most 5 % | 12.3 % | 12.3 % (3.7 % at slow_hot) | fast_cold | open |
| Ripple in runs of middle symbols | at most 15 % | 30.6 % | 30.6 % (25.1 % least) | slow_cold | open |
| Comparator offset (stretch, reported) | none | sample 8 stops | 1.56 mV sigma (-5.0 to -0.25 mV) | typical, 8 samples | reported |
| PRBS7 errors at 28 Gb/s (stretch) | 0 | the run stops | 0 of 127, eyes 83.6 and 84.2 % | typical | met |
| Crossing level off ideal (stretch) | at most 5 % | 30.8 % | 30.8 % | fast_cold | missed |
| Precoder drawn: errors, bits, DRC, LVS | 0, 127, clean, match | met | 0 of 127, clean, match | all corners | met |
| Encoder drawn: errors, bits, DRC, LVS | 0, 127, clean, match | met | 0 of 127, clean, match | all corners | met |
| Adder skew with the block extracted (project row) | at most 3 ps | 2.30 ps, 1.92 ps | 2.30 ps (precoder), 1.92 ps (encoder) | slow_hot | met |
| Model agreement, logic bench, reset test, flow slack and routing | | not built | not built yet | | open |

Three figures moved by more than the 1 mV, 0.5 % and 1 ns that a faster bench may move
them. The least and greatest Vce moved by 2.6 and 4.8 mV because the headroom bench now
steps its codes in Gray order, and its held states are sampled before they settle, so the
order of the states shows in them (`doc/failures.md`). The comparator offset and the
28 Gb/s row have figures now because their runs finish. The wake-up's gates put bias_cal's
outputs 0.1 to 0.25 ns later than the cells on transistors, which moves the calibration
time by at most 0.21 ns, and its data clock now starts 2.25 ns after `done`, which moved
the level errors by up to 0.4 mV. The single-bit trims pick the full sweep's mod code at
every corner (runs by hand, see How the benches drive the channel).

Every run of this sign-off finished. The planted faults are caught: the input buffer's
swapped data pair by prbs_errors_typical, the precoder's schematic slip and the encoder's
doubled track transistor by the drawn blocks' LVS. Balancing the drawn core's tracks
brought the adder skew within 3 ps, and with it the ripple in runs of middle symbols fell
from 62.7 to 95.1 % to 25.1 to 30.6 % over the corners. Two wake-up runs by hand still
stop in the kit's self-heated HBT model ('The temperature limiting function received NaN',
then 'timestep too small') in arm n's comparator follower `xefm`, at a crossing and in
the slow_hot mismatch run, and a third does with the cells on transistors at fast_cold,
900 mV. No two source corners lie near those stops, so their cause is not in the benches
(`doc/failures.md`), and they stand in `signoff/pending`.

The channel bench also prints the share of the bit over which both sub-eyes stay open by
at least 50 % (`open_share_pct`): 31.3 % at slow_hot with the core extracted. The eye at
slow_hot, drawn on commit 6a0d726 by `python3 benches/channel.py --corner slow_hot
--extracted precoder encoder --plot doc/eye_slow_hot.png` after `signoff extract` of both
blocks, gave the same figures as the signoff run (0 errors, 69.4 and 70.0 %, 1.535 Vpp).
It is folded over two bits.

![Eye at the EAM, slow_hot, precoder and encoder extracted](doc/eye_slow_hot.png)

A larger mismatch run at slow_hot (`make mismatch-slow-hot`, 30 samples at 420 and
900 mV, judged at 3 sigma against 35 mV) was run by hand on commit 8a05719, with every
block on its schematic. Seed 23 at 420 mV stopped 110.1 ns into its wake-up in arm n's
comparator follower `xefm`, so the command printed no statistic and failed. Over the 59
runs that finished, the level error averaged 18.3 mV with a sigma of 9.5 mV (2.2 to
51.5 mV), so the mean plus 3 sigma is 46.9 mV, and the 35 mV limit is not met. Three runs
lay above 35 mV: seed 2 at 420 and 900 mV (40.0 and 51.5 mV) and seed 24 at 420 mV
(37.8 mV). The levels of those runs trace the error to the balanced switch pair under
`hold` (`doc/failures.md`).

## The drawn core

The precoder and the encoder are drawn by one gdstk script, `layout/core.py`, which `make`
runs. A placement table lists each block's instances row by row, and the sizes and
connections come from the cell netlists, so a size change needs no edit. The HBTs are the
kit's npn13G2 cell from `sg13g2_pr.gds`, unrotated, and the MOS devices, rppd resistors
and MIM capacitors are drawn by the script. Every terminal rises on Metal3 to its net's
Metal4 track in the channel above its row, and Metal5 spines join a net's tracks across
the channels. The two halves of each differential pair run side by side. Each latch's data
pair is drawn as two single devices side by side with its hold pair on either side
(`xqshn xqsdn xqsdp xqshp`), so the data and hold pairs share a centroid, but no pair is
common-centroid itself, and master and slave (and latches A and B) stand side by side
rather than interleaved. They are mirrored so that both gated-clock lines see the same
wiring. The common-centroid latch pairs that the specification asks for are not drawn
yet and stand in `signoff/pending`. The halves of each pair's
tracks are drawn to equal length, the encoder's adder channel has shields between the
halves of y and latch B, and extra Metal4 on latch B's outputs brings its edges in line
with y. Every port is labelled on Metal4 in the top cell.

`signoff/precoder.toml` and `signoff/encoder.toml` judge each drawn block alone: zero
errors in the kit's KLayout DRC deck, an LVS match, and the `coding` bench (PRBS7 at
25 Gb/s through the input buffer, precoder and encoder, the drawn block extracted, the
other two as schematics, symbols at the adder output decoded by magnitude). Like the
channel benches, it holds `pd` low from a register level through a kit buffer on vlogic.
In
`signoff/sugrix.toml` both blocks carry their layout, so every channel row runs on the
extracted core, and the wiring between the coding blocks is an estimated load in
`cells/sugrix.spice` (10 fF on each side of y, 15 fF on each clock line).

| Precoder | Encoder |
|---|---|
| ![precoder](doc/layout_precoder.png) | ![encoder](doc/layout_encoder.png) |

## Crossed corners

Beside the four corners of the specification, the benches take four crossings of its
ranges by name (`--corner NAME`, defined in `sugrix/spice.py`), and `make -j4 crossed`
runs the channel, headroom and wake-up benches at all of them. They are run by hand,
outside CI, with every block on its schematic unless a row says otherwise.

| Crossing | Process, HBTs, passives | Temperature, rails |
|---|---|---|
| fast_hot_low | ff, bcs, bcs | 100 C, low |
| fast_devices_slow_passives | ff, bcs, wcs | 100 C, low |
| slow_devices_fast_passives | ss, wcs, bcs | 0 C, high |
| slow_cold_high | ss, wcs, wcs | 0 C, high |

The first cut failed at two crossings: at fast_devices_slow_passives the DAC ran 25 to
29 % high (swing 1.868 V at mod code 0, an output cascode at 0.216 V), and at
slow_devices_fast_passives the cascode-gate follower reached 1.667 V. The second cut of
the output stage mends both (review cases C9 and C10 in `doc/design_review.rst`).

The channel bench gave these figures. The fast_hot_low row was run on the cells of
commit 6d370fa with the 50 ps trim step of commit 0d09863 and the precoder and encoder
extracted (`--extracted precoder encoder`). The other three were run on commit 8a05719,
whose cells are those of 6d370fa, on the schematic.

| Crossing | Mod code | Errors | Eyes (%) | Swing (V) | Middle offset (%) | Ripple (%) |
|---|---|---|---|---|---|---|
| fast_hot_low | 8 | 0 | 86.6, 88.1 | 1.601 | 7.0 | 67.9 |
| fast_devices_slow_passives | 2 | 0 | 78.0, 79.5 | 1.559 | 5.3 | 54.3 |
| slow_devices_fast_passives | 12 | 0 | 89.7, 91.0 | 1.560 | 9.4 | 51.4 |
| slow_cold_high | 6 | 0 | 86.3, 89.0 | 1.631 | 8.2 | 64.1 |

The headroom bench names the least and greatest HBT Vce over every data state, every bias
code at the trimmed mod code and its neighbours, and 25 Gb/s switching. The fast_hot_low
and slow_devices_fast_passives rows were run with the benches of commit 0d09863, the
other two on commit 8a05719.

| Crossing | Least Vce | Device | Greatest Vce | Device |
|---|---|---|---|---|
| fast_hot_low | 0.133 V | comparator cascode `xsensen.xcascp` | 1.444 V | output stage `xqcf` |
| fast_devices_slow_passives | 0.038 V | comparator cascode `xsensen.xcascp` | 1.455 V | output switch `xqsn1`, switching |
| slow_devices_fast_passives | 0.248 V | comparator cascode `xsensen.xcascp` | 1.649 V | idle output cascode `xqcp1`, switching |
| slow_cold_high | 0.118 V | comparator cascode `xsensen.xcascp` | 1.645 V | idle output cascode `xqcn1`, switching |

The least Vce falls on the comparator's preamplifier cascode at every crossing, the
device of the open vce_min row (review case C7), and the least of all, 0.038 V, lies
below the 0.052 V of the four corners. The greatest Vce at the two cold crossings falls
on the idle output cascode while the other arm switches, the device of the open vce_max
row. Earlier block runs at the crossings found the coding core's latch pairs at 0.40 V at
the fast crossing (its own headroom bench), part of the same vce_min item, and kept every
predriver and output-stage HBT within 0.512 to 1.580 V in the DC sweep at the two mended
crossings.

The wake-up bench ran on commit 8a05719 at 420 mV at every crossing and at 900 mV at
the two with fast passives. Calibration finished 111.2 to 111.3 ns after `en` in every
run that finished.

| Crossing | Target | Mod code | Level error |
|---|---|---|---|
| fast_hot_low | 420 mV | 8 | 10.2 mV |
| fast_hot_low | 900 mV | 8 | 9.5 mV |
| fast_devices_slow_passives | 420 mV | 2 | the run stops |
| slow_devices_fast_passives | 420 mV | 12 | 5.5 mV |
| slow_devices_fast_passives | 900 mV | 12 | 4.2 mV |
| slow_cold_high | 420 mV | 6 | 19.3 mV |

At fast_devices_slow_passives the wake-up finished its calibration and stopped 3 ns into
data (120.0 ns, as the calibration clock falls), with 'timestep too small' in arm n's
comparator follower `xefm`. No two source corners lie a hair apart there. Run again with
the mended sources on commit e827b4d, it stopped in the same follower at 122.272 ns, 5 ns
into data, so this is the failure of the kit's self-heated HBT model described in
`doc/failures.md`. This case is listed in `signoff/pending`.

### CPU time of each bench

CPU time of one run, from the same signoff run of commit b9519e5: the command benches'
transients as each prints them (`# rusage`), and ngspice's own accounting for the decks,
with eight runs side by side on the 8-core machine. The whole `.ci/run` took 96 minutes
and 571 CPU minutes (569.5 user and 1.5 system, printed at its end), against an aim of 30
minutes and 200 CPU minutes, so `ci-time` stays in `signoff/pending`. The channel's spec
check took 79 minutes and its fault check 10.

| Bench | Runs | CPU a run | CPU in all |
|---|---|---|---|
| wakeup, bias_cal as gates | 25 | 7.4 to 10.7 min | 233 min |
| wakeup, bias_cal's cells on transistors | 1 | 14.9 min | 14.9 min |
| channel | 11, and 1 in the fault check | 8.0 to 13.7 min | 121 min in the spec check |
| headroom | 4 | 24.4 to 31.9 min | 113 min |
| comparator | 8 | 3.5 to 4.0 min | 30 min |
| powerdown | 4 | 4.2 to 4.9 min | 18 min |
| coding, precoder or encoder drawn | 4 a configuration | 2.4 to 3.5 min of wall time for the four side by side | |

Compared by ngspice's iteration counts, which do not depend on the machine's load, the
changes cut the cost a good deal more than the CPU minutes show. In runs by hand at
typical, 660 mV on the schematic (commits 5568fea and aafa5b3), a wake-up went from 53,154 iterations at 18.2 ms each (16.1 CPU minutes) to
44,923 at 8.2 ms (6.1 minutes), with the gates and the trim on code 0 and single bits. A
channel run's trim at typical (by hand, schematic, commit 8844f3d with and without
`--full-trim`) went from 12,987 to 6,461 iterations, while its PRBS transient stayed at
about 50,000. The headroom sweep at typical went from 168,352 to 152,076 iterations with the
Gray order (by hand, schematic, commits 2f23d7f and c46ab07). The comparator bench costs more than before (3.5 to 4.0 against 1.8 to 2.6
minutes), because its steps are now at most 10 ps. In this sign-off each iteration cost
about 1.6 times what it cost in the run of 6a0d726 (a channel run's 56,000 iterations took
12.2 CPU minutes at typical, against 8.2 minutes of wall time on one core for about
62,000 then), so the sum came
out near the 571 minutes of that run.

What remains is set by the truncation error after every edge. In a channel run the PRBS
itself takes about 80 % of the time, 60 points a bit in steps of 0.1 to 1.5 ps, and in a
wake-up's data phase most points follow the bond wire ringing with the EAM (about
40 GHz). A run with self-heating off in every HBT took as many points, and one with a
1 fH bond wire a quarter of them (diagnostic runs by hand of the wake-up transient at
typical on the schematic, with edited decks that are not in the project). The calibration phase sits on the 50 ps step limit,
which is still needed against the self-heating stop in the comparator's follower (a
200 ps limit stopped the wake-up at slow_hot, 420 mV). Fewer bits or looser tolerances
would change what the rows measure, so the 30 minute aim is not met.

## Data rates

`make -j2 rates` runs the channel bench at 20 to 30 Gb/s in steps of 2 Gb/s at typical and
slow_hot (`--gbps`), outside CI, with every block on its schematic, mid-scale bias codes
and the trimmed mod code (7 at typical, 6 at slow_hot). Each run writes its figures to
`build/rates/`. These runs were made on commit e827b4d, the 28 Gb/s run at typical on
fa287c9, whose sources place the same breakpoints. Every run finished with 0 errors in
127 bits. Only 25 Gb/s is a limit of the specification.

| Rate | Corner | Errors | Upper eye (%) | Lower eye (%) | Swing (V) |
|---|---|---|---|---|---|
| 20 Gb/s | typical | 0 | 90.5 | 91.4 | 1.612 |
| 22 Gb/s | typical | 0 | 88.0 | 90.6 | 1.594 |
| 24 Gb/s | typical | 0 | 86.7 | 90.0 | 1.602 |
| 26 Gb/s | typical | 0 | 86.7 | 89.5 | 1.608 |
| 28 Gb/s | typical | 0 | 86.2 | 87.5 | 1.618 |
| 30 Gb/s | typical | 0 | 86.0 | 86.6 | 1.625 |
| 20 Gb/s | slow_hot | 0 | 84.4 | 85.7 | 1.576 |
| 22 Gb/s | slow_hot | 0 | 80.8 | 81.6 | 1.556 |
| 24 Gb/s | slow_hot | 0 | 77.3 | 77.3 | 1.539 |
| 26 Gb/s | slow_hot | 0 | 74.3 | 73.8 | 1.524 |
| 28 Gb/s | slow_hot | 0 | 69.8 | 70.4 | 1.510 |
| 30 Gb/s | slow_hot | 0 | 63.1 | 63.0 | 1.491 |

At slow_hot the eyes close steadily with rate, from 84 to 63 %, and the swing falls from
1.576 to 1.491 V, just above the swing row's lower limit at 30 Gb/s. At typical they stay between
86 and 91 %. Before the bench's sources were mended these rates stopped a few edges after
the data clock started (`doc/failures.md`).

## Commands

| Command | What it does |
|---|---|
| `make` | Synthesises `bias_cal` with Yosys into `build/bias_cal.spice` and draws the core into `build/layout/` |
| `make sim` | Installs the Python packages, then runs the channel bench at the typical corner (`CORNER=slow_hot` for another) and writes the eye plot to `build/eye_typical.png` (about 8 minutes on one core) |
| `make test` | Installs the Python packages, runs the Python tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make pictures` | Draws the layout pictures in `doc/` |
| `make -j2 rates` | The channel bench at 20 to 30 Gb/s at typical and slow_hot (12 runs, about 70 core-minutes) |
| `make -j4 crossed` | Channel, headroom and wake-up benches at the four crossings (14 runs, about four core-hours) |
| `make mismatch-slow-hot` | The wake-up bench over 30 mismatch samples at slow_hot for 420 and 900 mV, judged at 3 sigma against 35 mV (about 14 core-hours, 92 minutes with `JOBS=7`) |
| `make blocks` | The block benches in `benches/blocks/` at one corner |

On a fresh machine `make sim` runs the main job and `make test` the tests, and each
installs what it imports. The project needs `signoff`, the sign-off command installed on
this machine kind, and ngspice with its shared library, Yosys, KLayout, Magic, Netgen
and the SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is
signed off. While rows stand in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `sugrix.spice`, the channel that instantiates them with the logic |
| `cells/wires/` | Each block's estimated wire loads, which a drawn block drops |
| `layout/` | The gdstk script of the drawn core and its picture script |
| `rtl/` | `bias_cal.sv`, its Yosys script, the JSON-to-SPICE netlist writer and the writer of its XSPICE gates |
| `benches/` | The channel's benches: `channel.py`, `headroom.py`, `wakeup.py`, `coding.py`, `powerdown.sp`, `comparator.sp`, `mismatch.py`, and the fixture with the reference mirror and EAM arms |
| `benches/blocks/` | Block benches used while designing |
| `sugrix/` | Measurement code: PRBS7, the bit-true precoder and encoder, the eye, middle level and error count, the DC trim, ngspice runs and sessions |
| `sizing/` | Scripts that build the gm/ID, fT, Vbe and CML delay tables |
| `signoff/` | The configurations, the locked limits and the list of open items |
| `tests/` | pytest tests, synthetic waveforms in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | The design review, the notes on design failures, the plans of the second cut and of the output stage's third cut (not built), and the plots |

## How the benches drive the channel

The benches drive the channel as it will sit in the system. Data and clock arrive as
100 ohm differential sources with 15 ps edges (25 GHz clock, data changing 1 ps after
its falling edge, so that no corner of one source falls a hair away from another's). Each
output sees 50 fF of pad, which is the output stage's own estimated wire load (the bench
adds none), a 0.2 nH bond wire with Q = 10 at 12.5 GHz, and an EAM arm (a junction to vcc
of 80 fF zero-bias capacitance, VJ 0.8 V, M 0.5, with 10 ohm in series). The figures are
for 50 fF on each output in all, pad and wiring together. With a further 50 fF on each
output, the differential swing at slow_hot after a 420 mV calibration falls from 1.491
to 1.441 V, under the swing row's lower limit of 1.472 V, and the sub-eyes from 62.4 and
62.3 % to 55.3 and 53.4 %, still with 0 errors (two channel runs by hand on commit
eba1b6e with the precoder and encoder extracted and every other block on its schematic,
the second with 50 fF added at each pad in a copy of the fixture; the first gave the
figures of the sign-off run of b9519e5).
Each block's 100 uA `iref` comes from a copy of a PMOS mirror on vdd. The mirror's own
master branch stands for the reference generator outside the IP and has a rail of its
own, so the supply currents count the seven copies that the channel draws and not the
reference. `ref` reaches each comparator
through 50 ohm at vcc less the target. Every static control (pd, hold, half and the mod
and bias codes, where the calibration logic does not drive them) comes from a register
level through a kit buffer (sg13g2_buf_1) on vlogic. The power-down bench runs the
synthesised logic on transistors. The wake-up bench runs the same netlist as XSPICE gates
(`rtl/xspice_netlist.py`, built by `make logic`), because the 74 cells on transistors cost
60 % of every iteration. Each gate takes the larger of its Liberty rise and fall delays at
its real load, the flip-flops their clock-to-Q (195 to 406 ps), the inputs keep the cells'
input capacitance as a load, and each output reaches the channel through a bridge with the
driving cell's edge into a kit buffer on vlogic. The inverter from `en` to `pd` stays on
transistors. One wake-up run of the sign-off, at typical and 660 mV, runs every cell on
transistors (`logic_cells = 1`), and its rows hold it to the same limits.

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

The mod code is chosen by one DC rule on that loaded circuit (`sugrix.trim`). With `hold`
high, the trim holds mod code 0 and each single bit (1, 2, 4 and 8) at bias code 0, and
adds up the single bits' steps for every other code, since the DAC's bits are separate
cells. The step per bias code (`bias_step_p_mv`) is read from the held levels at bias codes
0 and 16 at mod code 8, and over the nominal 0.4 mA it gives a transresistance that stands
for Rbt in the rule (about 50 ohm at typical and 53 ohm at slow_hot, where the rsil
back-termination itself is about 70 ohm, because the DAC current follows rppd over rsil).
Imod then follows from the held level at each mod code, and the code whose
2 x Rbt x Imod is nearest 1.585 V is taken. At every corner this picks the code of the
full 16-code sweep, on the channel and the wake-up benches (`--full-trim` and
`--trim-only`, by hand). The summed levels miss the measured ones by at most 2 mV, and
the swings by at most 5 mV (at code 15). The closest call is fast_cold, where code 9
lies 6 mV nearer the aim than code 8 and the sum misses by at most 1.5 mV. The aim sits 1 % under 1.6 V so that the range floor (bias
code 0, `half` gated off there) stays half a step under a 420 mV target with a 3.6 % mod
step. The wake-up bench cannot set the bias codes, which `bias_cal`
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
those bursts. The codes step in Gray order and the code ends move one arm at a time,
which saves a tenth of the sweep. It prints the worst device and its state, and
`held_drift_mv`, the largest move of any held Vce over the last 0.2 ns of its segment.
The held states are not settled when they are sampled (about 0.2 V of drift at typical),
so the Vce figures depend on the order of the states (`doc/failures.md`).

The wake-up bench raises `en` with the data clock stopped and the calibration clock at
100 MHz. `done` is taken at its first rise after `en`. The data clock starts 2.25 ns after
the edge on which `done` rises and sends the pattern 0 1 0 1 at 1 GHz, which gives the
encoder states 0, +1, 0 and -1, so the channel never rests in one outer state after the
calibration. Each arm's level is the mean over whole pattern periods from two bits after
the data starts, cal_error_mv is the worse arm's distance from its target in the second
period, and cal_time_ns runs from `en` to the later of `done` and the arms' settling
within 5 mV.

# Design failures

Each failure met while the first cut was built, with its cause and fix. Figures are from
schematic simulation at the corner named.

## Input buffer, precoder and encoder

**Power-down did not settle in time.** The pd edge coupled through the long pull-up's gate
and lifted the vdd-level enable node to 3.2 V, and a 1 um pull-down then needed more than
1 ns. The 1 um mirror clamp also took nanoseconds to discharge the tail gates. We widened
the pull-down and the clamp to 4 um and cut the tail length from 1 to 0.5 um.

**The blocks took 25 ns to bias up.** The power-down pull-up (w=0.3u l=20u) raised the
vdd-level enable node at about 0.1 V/ns once the rails were up, so the channel's first
transient found its coding core still off. The pull-up is now l=5u, and the enable node
is up about 9 ns after the rails.

**Clock swing too small.** A single 4 mA clock stage gave only 248 mV at 25 GHz from the
150 mV a side left after the 100 ohm termination. A 2 mA stage now amplifies first.

**Mirror currents 8 to 12 % high.** The adder's level spacing came out 447 mV where 400 mV
was meant, because a single-finger 1.6 um diode was copied by wide-finger tails (a
narrow-width effect). Every mirror device now uses 1.6 um fingers, which gives 403 to
410 mV.

**HBTs at 1.9 V Vce at slow_cold.** The AND gate's clock-low device and the adder's off
devices sat two Vbe below vdd. A cascode with its base at vdd in the gate, and a cascode
pair at vdd - 0.2 V above the adder, bring the largest Vce to 1.25 V.

**Operating point failed with a bypass capacitor.** A MIM capacitor on the adder cascode's
base node stopped gmin and source stepping. It was removed, and the base is now biased by
1 kohm at 200 uA.

**Precoder bench miscounted toggles.** The flip-flop starts balanced and stayed metastable
for up to 270 ps at 100 C. The bench now sets the starting state with `.ic` and measures
at a later edge.

**Coding bench delay window.** The clock-to-adder window opened 10 ps before the edge and
caught the previous toggle. It now opens 5 ps after the edge.

## Comparator and calibration logic

**Divider tap too slow (3 ns).** The first divider (ratio 0.7, 50 kohm, no cascode) missed a
+1 mV decision after a -5 mV cycle, because the Miller capacitance of the ten-instance pair
(gain about 11) sat on the 10 kohm tap. HBT cascodes with their bases on the load rail
took it off, and the ratio was lowered to 0.6 so the pair's collector junctions stay
reverse biased at the top of the range.

**Tap still slow after the cascode (1.24 ns).** The rppd area capacitance and the wire load
on a 12 kohm Thevenin resistance set it. Narrower resistors would have raised divider
mismatch past its share, so we went to 36 kohm in all at 2.2 um width, which gives
0.79 ns. The reference loading error grows to an estimated 1.5 mV, taken from the margin.

**HV NMOS clock switches had no overdrive.** The HV threshold left almost nothing of a
1.14 V clock. The latch's clock switches are LV devices, whose drains sit near 1.3 V in
operation.

**Collector junctions would leak in power-down.** With the dividers open, the taps rise to
the arm level and would forward-bias the pair's collector junctions into vdd, an estimated
10 uA a side at 100 C. Every CML load of the comparator now hangs from a PMOS-switched
rail. Power-down measures 1.9 uA at 100 C.

**Yosys check failed on unknown cells.** `check -assert` reported nets with no driver
because the Liberty cells were not loaded. The script reads the Liberty with
`read_liberty -lib` first, and inserts a buffer where two ports would share a net, since a
SPICE subcircuit cannot have two ports on one node.

**The wake-up transient stops in the comparator as it powers up.** In some wake-up runs the
transient stops with 'timestep too small' in the comparator about 1 to 10 ns after en,
first in the 10 uA emitter follower of the latch (`xefm`), at slow_hot and slow_cold with
a 900 mV target. The kit's HBT model stalls when its self-heating sees zero current, and
a falling latch output can cut a 10 uA follower off. A keep-alive of a few uA through rhigh
on each follower let the slow_hot 900 mV run finish (cal_error 9.7 mV), but the stop then
appeared in other runs: the same follower at typical 660 mV and fast_cold 420 mV, and one
of the input pair's ten 5 uA devices (`xqs1`) at slow_cold 900 mV. Not fixed yet. The
comparator's low-current devices need a start-up that never leaves an HBT at zero
current, or a larger standing current.

## Predriver and output stage

**Gate-switched DAC cells stole charge from the reference line.** Switching a cell's gate
pulled charge from nref, which then recovered with about 270 ohm and 10 pF, slower than a
calibration step. The held levels came out non-monotonic in the mod code and Rbt read as
negative. The cell gates now stay on nref, each code bit switches the cell's drain, and an
HBT follower holds nref at about 13 ohm.

**The DAC cascode-gate line collapsed whenever nref dipped.** It came from 2.9 kohm into
about 3 pF plus a MIM capacitor, and set a 20 ns tail on power-up. It now comes from a
stack that tracks the cascode Vgs, buffered by a 1 mA HBT follower.

**A shared bias-DAC cascode let the cells' Vds move with code.** Cell Vds moved from 0.3 to
0.8 V, which gave a 17 % gain error. Each bias bit, the half-step and the standing cell
now has its own cascode at the same current density.

**The predriver's pairs saturated.** Their bases sat at vdd and their collectors on the
2.19 V rail (Vce 0.05 to 0.4 V), and the ramped start stopped with 'timestep too small' on
them. Input followers now drop the data pair one Vbe, the hold pair's base sits one Vbe
below vdd, and the rail capacitor is tied to vdd so the rail rises with it.

**A MOS sink on the input followers closed the eye.** Its drain put about 0.2 pF on the pair
bases and slew-limited the falling edges (eye 73 %). Switched resistor loads give 80 % in
the predriver's own bench.

**The predriver drew 140 uA in power-down, which showed up on the encoder's pin.** The
followed inputs sit near vdd in power-down, so the pairs' collector junctions conducted
into the rail and the rail's Vbe-multiplier shunt carried the current to ground. The
channel's power-down current was 310 uA at typical and 100 C. An HV NMOS now opens the
shunt's foot in power-down, and the channel measures 76 uA there.

**The swing in data exceeded the trim's DC estimate.** At the trimmed mod code the eye's
outer levels were 1.739 Vpp at typical where the held levels predicted 1.632 Vpp, so the
swing row failed at typical and fast_cold, and the calibrated level in data missed its
target by up to 39.6 mV. The hold pair split the predriver's tail into both loads, which
left both drive lines at the middle of their swing, about 0.1 V below the high side in
data. The switch emitters, and with them the Vds of the uncascoded mod DAC cells, sat
lower in hold than in data, so Imod was about 6 % smaller in hold. The hold pair now takes
the tail straight from the rail, so both drive lines sit at their high level as the on
side does in data. At typical the trim now predicts 1.582 Vpp and the eye measures
1.589 Vpp, and the calibrated level at 420 mV is 26.9 mV off (channel and wake-up benches
run by hand at typical).

**The calibrated level misses under mismatch.** With six mismatch samples at each of
420 and 900 mV (typical), four samples end more than 35 mV from their target, the worst at
75.1 mV. The comparator alone shows 2.8 mV of offset sigma, so the larger part comes from
a mismatch that moves the mean level in data away from the held level the loop nulls. It
is not yet traced to a device and not fixed.

**The held level under mismatch is not the data's mean (slow_hot).** In the 59 finished
runs of `make mismatch-slow-hot` (schematic, commit 8a05719), the level of each arm held
at the end of the search lay 21.6 mV (one sigma) from the midpoint of its outer levels in
data, and the error in data followed that distance (correlation -0.92 over 118 arms). The
middle level sat 17.3 mV above the same midpoint on average, with a sigma of 17.4 mV.
These figures were read from each run's `levels.txt` by a short script outside the
project: the held level is the mean from 3 to 0.5 ns before `done` rises, and the outer
and middle levels are sampled at 90 % of each bit of the last pattern period.
`hold` balances the output stage's undegenerated switch pair, so the Vbe mismatch of that
pair, and of the predriver's output followers ahead of it, moves the held level by its
full current split (a hand estimate puts the two at similar shares). In data the pair is
fully steered in the outer symbols and balanced only in the middle symbols, half the bits,
so the data's mean carries about half of that split and the search nulls the wrong level.
Part of the figure is systematic, because with no mismatch slow_hot gives 20.2 mV at
420 mV and 2.3 mV at 900 mV (signoff run of commit 6a0d726). Not fixed yet. A degenerated
switch pair (review case C3) would shrink the split in both states.

## Channel

**The whole channel's operating point does not converge.** At the first Newton iteration
the kit's VBIC self-heating receives NaN (a single npn13G2 shows it at 100 C), and for the
whole channel, or even the driver alone, gmin stepping, source stepping and ngspice's
transient operating point all fail, however many steps they are given. The benches
therefore never ask for an operating point. Every transient starts with `uic` from rails
ramped up over 2 ns, and DC work (the trim and the headroom sweep) is a staircase
transient that holds each state for one segment and samples its end.

**Ramped start stopped at the end of the ramp.** With a 150 ps largest step the transient
failed with 'timestep too small' at the ramp's corner in the predriver's input pair. A
50 ps largest step and `itl4=100` fixed it.

## Benches of the second cut

**The headroom transient stopped at 32 ps.** The first headroom bench on the whole channel
altered every register's waveform after the trim, and ngspice keeps only the first 200
numbers of an altered vector without a warning, so most registers got a cut waveform and
the transient failed with 'timestep too small' in the input buffer 32 ps after the start.
A small deck showed the cut: 1,200 numbers altered, 200 read back. Long waveforms are now
written into the deck, only short ones are altered, and every alter is read back and
compared (`sugrix/ngshared.py`).

**The headroom bench found the same outer state twice.** The state after the last burst
was the first state again, because the segment that stops the clock in its high phase had
a 0 on the data input and toggled the precoder. The data input is now a 1 whenever the
clock stops high, and the bench fails unless the three held data states are +1, 0 and -1.

**The wake-up level's first window held the pipeline's lead-in.** With data starting at
`done`, the first pattern period held one bit that was not yet in the pattern, and its
mean was 7 to 8 mV away from the next (typical, 420 mV, mismatch sample 1), which the
bench took for an unsettled level. The windows now start two bits after the data.

**The wake-up transient stopped in the comparator at fast_cold, 420 mV.** With the data
clock starting 1 ns after the edge that raises `done`, the transient stopped at its second
data clock edge with 'The temperature limiting function received NaN' and 'timestep too
small' in the 10 uA follower `xefm` of arm n's comparator, whose bias was normal at that
moment (2.18 V base, 1.38 V emitter). A 50 uA follower stopped at the same edge, and so did
a start 3 ns after the edge, while a start 2 ns after it ran through (13.3 mV). The stop
was put down to the kit's self-heating model failing in a Newton iteration, so the bench
kept the 2 ns start and the follower stayed at 10 uA. That edge was a falling edge of the
data clock, on which the data PWL, written to five digits, changed a hair away from the
clock's pulse corner, the cause later found for the channel's stops (below, under Runs
that stop). The case was not run again with the mended sources, so the kit's model is
not shown to be its cause. A wake-up run that stops is a failed run, and the row then
stands open.

**The self-heating stop came from long steps into an edge.** The stop follows no circuit
state. At slow_hot with a 420 mV target the last accepted point before it, 123.82 ns, had
`xefm` at its normal 10 uA (2.265 V base, 1.600 V emitter), and the next step of 180 ps
was cut to land on the data clock edge at 124 ns, where every retry failed. With
self-heating switched off on both followers (selft=0, a diagnostic only) the same stop
moved to the latch device `xql2`, with the followers' collectors on vdd it stayed in
`xefm`, and with 1 Tohm from every node to ground (rshunt) it came at 110 ns. The kit's
model only reports the NaN that the whole solution picked up. The trims and the wake-up
transient now step at most 50 ps (they allowed 300 and 200 ps), and every case that had
stopped ran through by hand: slow_hot 420 mV (20.1 mV, schematic), and with the core
extracted slow_hot 900 mV (2.1 mV), typical 420 mV (7.2 mV), typical 420 mV mismatch seeds
2 and 3 (29.5 and 18.5 mV) and the channel at fast_hot_low (0 errors, eyes 86.6 and 88.1 %).
A wake-up run takes about a minute longer. In the signoff run of commit 202c8e5 every
corner run and every mismatch sample finished, but the run with 420 mV on arm p and
900 mV on arm n (slow_hot) still stopped in `xefm`, 80.1 ns into its trim, so a shorter
step makes the stop rarer and does not remove its cause.

**The comparator's headroom change still stops the wake-up.** The divided cascode base and
the 0.15 V latch of review case C7, retried with 50 ps steps, ran the channel at typical
(eyes and swing within 0.01 % of the first comparator's, core extracted) and the headroom bench at slow_hot, where the least Vce became
0.261 V in the encoder (`xqgone`) with every comparator HBT above it. The wake-up at
typical, 420 mV, extracted core, still stopped in `xefm` at 122.4 ns, 5.4 ns into data,
so the comparator stays at its first cut.

**The unequal-target stop went with the faster benches, and another came at a crossing.**
With the data clock and data held still during the trims (no pulse breakpoints) and KLU
as the linear solver, the run with 420 mV on arm p and 900 mV on arm n at slow_hot
finished its trim and gave 14.9 mV (`signoff sim`, core extracted, commit 8a05719). The
wake-up at the crossing fast_devices_slow_passives, 420 mV, then stopped 3 ns into data,
as the calibration clock fell, in the same follower `xefm` (schematic, run by hand). The
five other crossing runs finished. A different step sequence moves the stop to another
run, so its cause in the kit's model is still in place, and the case stands listed.

## Predriver and output stage, second cut

**The DC sweep deck printed no figures.** This ngspice refuses `min()` with more than two
arguments, and the last `print` named a vector of the first run's plot, so an 8-minute
sweep at slow_hot printed nothing. The deck now compares in pairs and prints only vectors
of the current plot.

**A loop of `op` runs lost its results.** Each `op` opens a new plot, and vectors made with
`let` vanished between them. The step deck (`outstage_steps.sp`) steps the codes in one
transient instead.

**A mod range sized for rppd alone was too narrow.** The mod cells sit at the switch
emitters, not at the reference diode's Vds, and the swing at code 0 came out 1.834 V at
fast MOS, bcs HBTs and wcs passives. The DAC is now 11.2 mA plus 0.56 mA a step, which
gives 1.456 V at code 0 there.

**2 mA cascode-base followers pushed the idle cascode over 1.6 V.** Their larger Vbe gave
1.615 V at fast_cold and 1.61 V at slow_cold at code 0. 1 mA followers of Nx=10 with a
9 x Rbt generator and a 0.01 mA offset give 1.544 and 1.561 V, and the loaded cascode keeps
0.537 V at slow_hot.

**Two instance names clashed.** The new lift resistors were first named like the load
resistors, and ngspice stopped with 'device already exists'.

**The predriver data pair sat at 1.69 V at slow_cold.** A 0.25 V lift of its bases brings
it to 1.444 V (DC). The raise of the drive and the cascoded mod DAC of the plan were
dropped, because the Vbe-multiplier rail cannot regulate at slow_cold (review D2 and D3),
which leaves the switch emitters at 0.186 to 0.266 V there.

## Drawn core

**LVS refused the estimated wire loads.** The cells keep their loads in an `Xwires`
instance, which LVS reads as ideal elements. `make layout` writes an empty wire
subcircuit (`build/layout/NAME_unwired.spice`), which is the drawn cell's second
schematic file.

**DRC at the HV PMOS well tap (NW.e1).** The tap needs 0.62 um of NWell around it inside
ThickGateOx, which the script now draws.

**DRC between neighbouring drops (M3.b, M3.e) and at via pads (M4.b, M4.d, M5.b).** Drops
0.65 um apart failed the wide-metal rules. The script checks every pin column against both
drop widths plus 0.25 um, moves single-finger source pins past the drain, draws Metal4
pads at the track width, and keeps the MIM's top-plate lead clear of the spines.

**Asymmetric clock tracks.** The first placement gave the precoder's gateshiftn 26.9 fF
against 12.4 fF on gateshiftp, and 8.6 ps of adder skew at typical where the schematic
gives 2.4 ps, because the master's track device and the slave's hold device sat at
opposite ends of the row. Mirroring the latch order brought it to 2.8 ps.

**Coupling between tracks.** Tracks 0.4 um apart coupled 12 to 15 fF, and both blocks
extracted gave 7.5 ps of skew at slow_hot (split +0.9 and -5.4 ps by edge direction).
A 1.2 um track pitch gave 4.47 ps against 3.11 ps on the schematic. Tails and bleeds in
the latch rows lengthened the y and clock tracks and made it worse, and 120 um of Metal4
on latch B's outputs took the skew from 5.0 to 9.5 ps.

**Latch B ran ahead of y in both drawn blocks.** The extracted blocks gave latch B about
3.2 ps ahead of y on average at slow_hot, with y's wiring adding spread, and the rising and
falling means differed by less than 0.25 ps, so the loads were not unequal between the
halves of a pair. The encoder's adder channel placed its tracks in name order, which ran
unrelated nets side by side over about 100 um (addtail2 beside shiftdn, 8.0 fF), and the
precoder's yn track was 76 um against 64 um for yp. The encoder now has shields between the
halves of y and latch B in the adder channel and 50 um of extra Metal4 on each half of
latch B's outputs, and the precoder has y low in its channel with empty tracks between its
halves and the clock followers beside the gate, with the latch and sink rows mirrored.
With one block extracted the skew at slow_hot went from 4.21 to 1.92 ps (encoder) and from
3.34 to 2.30 ps (precoder), and with both extracted to 1.08 ps, 0 errors (runs of the
coding bench by hand and by `signoff sim`).

**Stretching both halves of a pair over their common span slowed the precoder.** It
nearly doubled the gated-clock tracks (16.8 and 15.6 fF became 22.8 and 23.0 fF) and took
the skew from 3.34 to 4.73 ps. Only the shorter half is now grown to equal length.

**Shields cost the precoder more than they saved.** They added about as much capacitance
to ground as the coupling they removed, and pushed the other tracks up, so every drop got
longer (3.51 and 3.80 ps). Shields stay in the encoder's adder channel only.

**The precoder's 0.5 mA clock followers are sensitive to load.** About 1 fF more on each
half of the clock-shift lines took its skew from 2.90 to 3.07 ps, so the followers now sit
beside the gate, which cut those tracks to 25 and 17 um (6.9 and 6.6 fF).

**The coding rows do not catch a clock-wire slip.** A misplaced clock pair (skew 11.4 ps,
eyes 83 %), 100 fF on both gateshift lines (17 ps) and 50 fF on gp and gn (8.8 ps) all
kept 0 errors at slow_hot, so the planted layout fault is one that LVS catches.

## Coding core, second cut (not in the main line)

**Bleeds wrote the input into the held state.** With 0.13 mA on the precoder's data pairs
the coding bench gave 51 errors at the slow crossing (bcs passives, 0 C), because the
gated clock's pulses reached only 100 to 120 mV and the bleed wrote the master into the
slave between them. 50 uA holds the state.

**A 150 mV gated clock did not steer the latches** (18 errors in 33 bits at typical). The
gates keep 300 mV.

**The comparator's headroom change stopped the channel.** A divided cascode base, lower
latch swing and filtered preamplifier outputs kept every comparator HBT above 0.5 V in
its own bench, but stopped the channel's trim at 68.3 ns in the latch follower `xefm`,
so the first comparator was kept.

**The second cut cost the eye at slow_hot.** See the coding-core record in
`doc/plans/coding-core.md`: 53 % eyes at slow_hot with the extracted core and 46 % at the
420 mV codes, so it was not adopted.

## Runs that stop

**The channel stopped at data rates whose period is not a round number.** At 22 and
28 Gb/s the channel bench stopped with 'timestep too small' a few edges after the data
clock started, in a different device each time, and at the same simulated time at
typical and slow_hot. Data changes on the clock's falling edge, but the data PWL was
printed to five digits and the clock's pulse altered to nine, so the two breakpoints of
each such edge landed about 2e-19 s apart (first at 22.25 ns at 22 Gb/s and at 22.625 ns
at 28 Gb/s, found by placing the former sources' breakpoints as ngspice places them).
ngspice merges breakpoints closer than 1e-10 of the largest step, 2e-21 s at 20 ps, and
after the first of two that lie further apart it takes a tenth of their distance as its
next step, which is below its least step of 1e-11 of the largest step. The 2.5e-23 s
step in the message is that least step cut by eight, so it marks every stop of a run
with 20 ps steps and says nothing of the cause.

The data edges now trail the clock's falling edges by 1 ps, and every time in a deck or
an alter is written exact. We kept the edges apart rather than on one grid, because a
pulse's next corner is found by adding to the present time, so a PWL point meant to meet
it agrees only to a few units in the last place, and that margin against the merge
distance is thin where the step limit is small (1e-22 s at the coding bench's 1 ps). A
test places the breakpoints of every bench's sources, transient by transient, and fails
on two distinct ones closer than 1 fs. On commit fa287c9 the channel at 28 Gb/s and
typical then gave 0 errors, eyes of 86.2 and 87.5 % and 1.618 Vpp (schematic). At
25 Gb/s and typical the 1 ps moved the eyes by less than 0.03 % and the swing by 0.3 mV,
and the data transient took 50,220 Newton iterations against 49,078 (schematic, commit
e827b4d against 33fcacb). The wake-up at typical, 660 mV, whose data clock now starts
2.25 ns after `done`, moved from 5.30 to 5.57 mV of level error with the same 111.263 ns,
and its wake-up transient took 35,273 iterations against 34,792 (same commits).

**An alter of exact numbers lost its tail.** Exact times took the calibration clock's
alter past about 1000 characters, where ngspice cuts a command and reads what is left
of the last number as 3.7. The read-back check stopped the run (65 numbers for 108). The
calibration clock's edges now sit on whole picoseconds, and an alter longer than 900
characters is refused before ngspice sees it.

**The other stops, checked for close breakpoints.** Four stops had been put down to the
kit's self-heated HBT. For each we placed the breakpoints of the former sources around
the stop, and ran the case again after the fix (schematic, every run by hand).

| Run | Stop as reported | Breakpoints near it | After the fix |
|---|---|---|---|
| Channel, 28 Gb/s, typical | `xcascp` of arm p's comparator, 22.6 ns into its trim | a data edge and a clock corner 2.4e-19 s apart | finishes, 0 errors |
| Wake-up, fast_devices_slow_passives, 420 mV | `xefm`, 120.0 ns, as the calibration clock falls | the calibration and data clock corners on one float, merged | stops in `xefm` at 122.272 ns, 7 ps after a data clock corner |
| Comparator bench, mismatch sample 8, typical | `xqs1` | the clock's fall ended 14 ps before, no two corners within 100 ps | stops in `xqs1` at 510.114 ns, its deck unchanged |
| Wake-up, slow_hot, 420 mV, mismatch seed 23 | `xefm`, 110.1 ns | the calibration clock's fall ended 38 ps before, no second corner near | stops in `xefm` at 110.138 ns |

Only the channel's stop came from the bench. Run again on commit 33fcacb, before the
fix, it stopped at 22.625 ns of the data transient (it had been reported as in the trim)
in the same device, and ngspice printed no NaN before it. In the three others ngspice
reports 'The temperature limiting function received NaN' at the stop, no second
breakpoint lies near it, and the wake-up at the crossing moved with the data clock's
start (now 2.25 ns after `done`, off the calibration clock's corners) without going
away. They remain the
kit's self-heated npn13G2 failing in the comparator's low-current devices, as described
under the comparator above, and stay listed. With the comparator bench's largest step cut
from 20 to 10 ps, and to 5 ps (by hand, its deck otherwise unchanged), sample 8 finished
both times with an offset of -1.0 mV, so a shorter step again makes the stop rarer. All
eight samples then ran at 10 ps and finished (sigma 1.56 mV, signoff sim on commit 85f32dc with the
deck's largest step set to 10 ps),
and again over a ramp of 10 mV each side in place of 15 mV at the same 0.25 mV a cycle,
which read the same eight offsets in two thirds of the time. The bench now steps at most
10 ps over that ramp. This steers round the kit's model rather than mending the comparator.

**The 50 ps step limit is still needed.** With the mended sources and a 200 ps largest
step in the trim and the wake-up transient, the wake-up at slow_hot, 420 mV (no mismatch)
stopped with the self-heating NaN in `xefm` at 118.25 ns, on the data clock's second
rising edge, the case that the 50 ps limit first mended.

## Sign-off time

**Icarus could not serve the wake-up bench.** bias_cal was first to run through d_cosim
and Icarus, but the Icarus library refuses a second simulation in one process ('This VVP
simulation has already run and can not be reused'), and the bench runs a trim and then the
wake-up transient on one loaded circuit. It also found no ports on the wrapper. The
wake-up bench runs the synthesised netlist as XSPICE gates instead (`rtl/xspice_netlist.py`).

**A later fall overtook an earlier rise.** The first gate netlist gave each gate its
Liberty rise and fall delays. Where a gate's inputs changed twice within its delay, the
later fall arrived before the earlier rise and the gate kept the wrong level, so the
counter went from 6 to 5 at 85 ns and `done` rose one clock late (125.5 ns, typical,
660 mV). Each gate now takes one delay, the larger of its rise and fall.

**XSPICE devices tightened the whole circuit's time step.** With any XSPICE device in the
deck, ngspice sets trtol to 1 for the whole circuit. The wake-up bench sets `xtrtol=7`, so
the analog channel keeps trtol 7 as it had with the cells on transistors (checked in the
run logs by hand and under signoff).

**pd through a bridge stopped a trim.** With `pd` also passed through a bridge and a
buffer, it fell about 90 ps later than from the cell's inverter, and the wake-up at
fast_cold, 900 mV stopped in its trim at 4.90 ns with the self-heating NaN in arm n's
comparator follower `xefm`. The inverter from `en` to `pd` stays on transistors, and that
run then finished (3.2 mV). With every cell on transistors the same run stops 4.836 ns into its wake-up transient
in the same device (by hand, schematic, commit b9fa652). The signoff configuration runs
the cells on transistors only at typical, 660 mV, so this stop is listed in
`signoff/pending` rather than met by any row.

**Held Vce was read before it settled.** The headroom bench samples each held state 0.95 ns
into its 1 ns segment. A run that printed the drift over the last 0.2 ns found 339 of 340
states at typical still moving by more than 1 mV, and one state read after different
predecessors differed by up to 121 mV in the output stage and 499 mV in the comparator's
preamplifier (hold block, typical, a script outside the project on the run's sweep). The
figures therefore depend on the order of the states: stepping the codes in Gray order,
which cut the sweep's points by a tenth, moved vce_min at slow_cold from 0.124 to 0.131 V
and vce_max from 1.637 to 1.641 V (schematic, by hand, commits 2f23d7f and c46ab07).
Longer segments would cost more time than the sign-off has, and both rows stand open for
their own reasons, so the bench keeps 1 ns and prints `held_drift_mv`.

**The channel's figures depend on how long the chip has been warm.** Running the PRBS
straight after the trim in one transient (ngspice's `stop when` and `resume`) instead of
22 ns after cold rails moved the middle offset at typical from 9.15 to 7.05 % and the eyes
by up to 1 % (schematic, by hand, commit 8844f3d), while it saved 6 % of the iterations at
best. The bench keeps two transients, each from cold rails.

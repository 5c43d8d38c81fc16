# Output stage and predriver, second cut

This plan changes the output stage so that every HBT keeps its headroom at all corners
and at the two crossed corners of the review of the first cut, the switch pair's gain
and offset near balance are halved, and the held level matches the data. It is a change
of architecture and must be reviewed before it is built. Nothing of it is in the cells
yet, and one of its aims, a middle symbol that settles within the bit, rests on a cause
found in one run and a fix not yet simulated (see "Middle level and ripple").

## The design

We keep the cascoded current switch with 50 ohm rsil back-termination and change five
things around it.

1. The DAC currents track the back-termination. A new reference in the output stage
   turns a copy of iref into a voltage on an rppd resistor and puts that voltage across
   an rsil replica of the back-termination. Every cell of the mod DAC, both bias DACs and
   the cascode-base replicas is mirrored from that current, so the voltage a code step
   makes at the output follows rppd (0.90 to 1.11 of typical) instead of rsil (0.79 to
   1.40). The mod DAC then only trims out what is left, and at slow_hot the top bias
   codes drop 0.65 V instead of 0.90 V. That 0.25 V pays for the rest of the plan.
2. The switch pair is degenerated and the mod DAC is cascoded. Each side has ten
   separate Nx=1 instances, each with its own 50 ohm rppd to the tail (5 ohm a side).
   The mod DAC cells and their code switches sit below an LV NMOS cascode, so the tail
   sees one cascode drain instead of about 2 pF of DAC drains and code switches.
3. The drive common mode is raised by 80 mV. The rail's Vbe multiplier goes from
   2.56 to 2.65 Vbe (5.6 to 5.9 kohm in its upper resistor), which keeps the cascoded
   DAC above its knee in the middle state.
4. The predriver's data and hold pairs sit 0.45 V higher than today. Each data-pair base
   is lifted above its input follower's emitter by 0.3 mA from an HV PMOS source through
   1.5 kohm of rppd, bypassed by a MIM capacitor so the lift passes the edges. The hold
   pair's base gets the same lift, and the follower loads are resized to keep 1 mA. This
   takes back the first cut's 1.746 V at slow_cold and the 80 mV added by item 3.
5. The cascode bases are held harder. Each gets about 2 pF of MIM instead of 8 x 8 um,
   and its generator follower is sunk by 2 mA instead of 0.4 mA (see "Middle level and
   ripple").

The input and output followers of the predriver also go from five to ten instances a
side (Nx=1, at 0.1 mA and 0.5 mA each), because the kit draws HBT mismatch per instance
and the middle state needs the smaller offset (see below).

At code 0 the half-step cell of each arm stays off. A static gate on vlogic passes
`half` to the arm's half-step switches, in the DAC and in its replica, only while one of
the arm's five bias bits is set, so the search and `half` work as before at every other
code.

Item 2 follows the emitter-degenerated, cascoded driver of "A Low Power 2x28 Gb/s
Electroabsorption Modulator Driver Array with On-chip Duobinary Encoding", Section 3.3.
Its degeneration serves linearity there and the switch pair's gain and offset here.

### Ports

The ports of `predriver` and `outstage` do not change. The bias DAC LSB, the standing
current and the mod DAC's range change, so the DC trim needs new constants (see
"Swing and trim").

## Reference that tracks the back-termination

| Device | Job | Value at typical |
|---|---|---|
| PMOS copy of iref | feeds the voltage reference | 100 uA |
| HBT diode, Nx=1, over 4.5 kohm rppd | sets Vx + Vbe | Vx = 0.45 V |
| HBT follower, Nx=10, emitter on 450 ohm rsil | puts Vx across 9 x Rbt | 1 mA |
| HBT diode in the follower's collector | keeps its Vce between 0.7 and 1.3 V | |
| HV PMOS diode and mirror | feed the existing 1 mA lifting diode | 1 mA |

The follower runs at the diode's current density at typical. Over the corners its
current moves between 0.79 and 1.14 mA while the diode's stays at 100 uA, so the Vbe
error is at most 32 mV x ln 1.26 at 100 C, about 7 mV, or 1.5 % of Vx. The reference
is driven by iref and has no loop, so it needs no stability row and no start-up
circuit. A pd switch pulls the PMOS diode to vcc like the existing mirrors.

The first cut's crossed corner with fast MOS and hot passives (C9) read a DAC step 25 %
high. That was not traced. The PMOS doubling mirror is the first suspect, because its
output stands about 1 V further from vcc than its diode. We give it an HV cascode and
check the DAC current against iref at that crossing in a DC run before sizing the rest.

## Switch pair and modulation DAC

Ten Nx=1 instances at up to 2.1 mA each run at the same density as today's five Nx=2.
With 5 ohm a side, the per-arm gain near balance falls from the measured 4.1 mV per mV
to about 2 (Rbt over twice the sum of RE, re and the ohmic emitter resistance, scaled
by the first cut's measured-to-computed ratio of 0.73).

A fully switched outer state needs the drive to exceed RE x Imod by about 100 mV. At
fast_cold, Imod is 20.3 mA and RE x Imod is 0.10 V. The drive there is about 0.22 V
(62.5 ohm of rppd at 0.90 of typical, times 4 mA), which leaves 0.12 V, so the off side
carries under 1 %.

The mod DAC cells keep their gates on nref and switch their drains. Their shared node
sits about 0.2 V above vss, set by the cascode's gate line: a diode-connected cascode
replica on 2 kohm of rppd carrying 0.1 mA from the iref copy (0.18 to 0.22 V over the
corners). The cascode is an LV NMOS at about 40 uA/um and l=0.13 um, so it needs about
0.12 V more, and the tail must stay above 0.32 V. The cells go to about 5 uA/um so that
0.2 V keeps them saturated at ss. That doubles the mod DAC's share of the gate load on
nref, which the wake-up run must confirm still settles.

## Switch emitter window

The emitter of an on switch is the drive's high level less one Vbe. The tail is that
emitter less RE x Imod in the outer state, and less 84 mV plus RE x Imod/2 in the middle
state (84 mV is the first cut's measured outer-to-middle drop at typical). The idle
arm's off switch sits at the tail. Each corner's value comes from the first cut's
measured 0.407 V, the 80 mV lift, and 0.556 times the corner's Vbe difference from
typical (the multiplier less the two Vbe of the drive path). The same rule gives 0.30 V
middle and 0.42 V hold for the first cut at slow_hot, where its DC sweep measured the
tail between 0.298 and 0.435 V.

| Corner | On emitter | Tail, outer | Tail, middle | Tail, hold | Limits |
|---|---|---|---|---|---|
| typical | 0.487 | 0.405 | 0.362 | 0.487 | |
| slow_hot | 0.464 | 0.405 | 0.350 | 0.475 | on emitter at most 0.56 (lowest arm), tail at least 0.32 |
| slow_cold | 0.506 | 0.429 | 0.384 | 0.508 | tail at least 0.32 |
| fast_cold | 0.490 | 0.387 | 0.355 | 0.480 | outer tail at least 0.36 (idle arm) |
| ff MOS, bcs HBT, wcs passives, 100 C, low rails | 0.446 | 0.387 | 0.332 | 0.457 | as slow_hot |
| ss MOS, wcs HBT, bcs passives, 0 C, high rails | 0.506 | 0.403 | 0.371 | 0.496 | as fast_cold |

All values are volts, estimated, at the trimmed mod code plus one.

## Headroom

Lowest arm, slow_hot, bias code 31 with `half`, outer state, mod code 4 (the trimmed
code plus one): outp = 3.135 - 69.9 ohm x 11.8 mA - 0.648 V = 1.66 V. The cascode-base
generator is reset so that the cascode and switch share the 1.20 V above the emitter.

| HBT | Vce, slow_hot lowest arm | Vce, highest idle arm (fast_cold, code 0) |
|---|---|---|
| output cascodes, loaded arm | 0.60 | |
| switch pair, loaded arm | 0.60 | |
| output cascodes, idle arm | 1.04 (code 31) | 1.54 |
| switch pair, idle arm | 1.04 (code 31) | 1.54 |
| cascode-base followers xqbp, xqbn | 0.76 to 1.20 (first cut), set again by the generator | 0.85 to 1.14 (first cut) |
| lifting diode xqlift, cascode diode xqcd | 0.76, 0.75 | 0.84, 0.84 |
| gate line follower xqline | 0.68 | 0.86 |
| cascode-gate follower xqcf | 0.76 (0.96 less 0.2 V across a 700 ohm collector resistor) | 1.38 (1.58 less 0.2), about 1.47 at the high-rail crossing (was 1.667) |
| reference diode and its collector diode | Vbe | Vbe |
| reference follower | 0.86 | 1.28 |
| predriver input followers | 0.76 to 1.14, unchanged | 0.84 to 1.23, unchanged |
| predriver data pair | 0.61 (0.985 less 0.37) | 1.22 (1.593 less 0.37), 1.38 at slow_cold in data (1.746 less 0.37) |
| predriver hold pair | 0.59 (0.962 less 0.37) | 0.97 (1.338 less 0.37) |
| predriver output followers | 1.06 (1.14 less 0.08) | 1.44 (1.524 less 0.08) |
| rail shunt HBT (1.65 Vbe) | 1.34 (1.26 plus 0.08) | 1.46 (1.38 plus 0.08) |

The first-cut figures come from DC sweeps of every predriver and output-stage HBT at
slow_hot and fast_cold (trimmed mod codes 1 and 8, all 32 codes, both `half` levels, the
four states), with the plan's changes added by hand. The same sweeps show the first
cut's cascode-base generator splitting the stack unevenly both ways: 0.386 V on the
loaded cascode at slow_hot (code 31) and 1.617 V on the idle cascode at fast_cold
(code 3), with the switches at about 0.63 and 1.37 V. The generator's ratio and offset
are therefore set again from these two points, and the fast_cold sweep's tail (0.361 to
0.496 V) sits about 40 mV above the window rule, on the safe side there.

The idle arm at fast_cold has outp at 3.46 V and the tail at 0.39 V, so the two stacked
HBTs share 3.08 V. At slow_cold the idle arm's pair shares 2.70 V and the lowest arm has
1.18 V above a 0.51 V emitter. At slow_hot the two HBTs of the lowest arm keep 0.5 V
each up to mod code 15 (1.00 V together) and 0.55 V each up to code 9, so the headroom
does not rest on the trim landing at code 3. The cascode-gate follower takes a 700 ohm collector resistor instead
of 500 ohm, which we check at slow_hot where its Vce is lowest.

The predriver's data pair had 1.746 V at slow_cold in data, and the lift takes 0.37 V
net off it. Its lowest Vce at slow_hot was 0.985 V in hold, so it keeps 0.61 V there.
In data it reached 53 mV more than in DC at slow_cold, so the lowest value in data may
sit about that much lower, which still leaves 0.55 V.

## Swing and trim

The swing is 2 x Rbt x Imod. With the new reference, 2 x Rbt x Imod at the DAC's
nominal current is 1.6 V times the rppd ratio, so the mod DAC covers 0.85 to 1.15 of
nominal in 2 % steps (Imod = 13.6 mA + 0.32 mA x code at typical).

| Corner | Rbt (ohm) | rppd / typical | Mod code | Swing at that code (V) | Imod, codes 0 to 15 (mA) |
|---|---|---|---|---|---|
| typical | 50.0 | 1.00 | 8 | 1.616 | 13.6 to 18.4 |
| slow_hot | 69.9 | 1.11 | 3 | 1.613 | 10.8 to 14.6 |
| slow_cold | 52.2 | 1.09 | 3 | 1.590 | 14.2 to 19.3 |
| fast_cold | 39.5 | 0.90 | 13 | 1.601 | 15.5 to 21.0 |
| ff/bcs/wcs, 100 C, low rails | 69.9 | 1.11 | 3 | 1.613 | 10.8 to 14.6 |
| ss/wcs/bcs, 0 C, high rails | 39.5 | 0.90 | 13 | 1.601 | 15.5 to 21.0 |

Quantisation is at most 1.1 %, so 6.9 % of the 8 % is left for the trim's own error,
the reference's Vbe error and mismatch. The range leaves about 6 % on each side beyond
the rppd spread, so it does not cover the 25 % step error seen at the hot crossing. If
the mirror fix does not remove that error, the range must widen to 0.70 to 1.30 of
nominal, which costs 2.9 % of quantisation and raises the floor to about 415 mV.

The DC trim rule itself does not change. Its swing estimate is right whatever the bias
step's absolute value, as long as the standing current and the step keep the ratio the
trim assumes. The trim's constants become a 0.37 mA step and a 0.05 mA standing current
at typical, and its Rbt readout becomes a relative figure.

## Middle level and ripple

We ran the drive bench (predriver and output stage into the bond wires and EAM arms,
symbols from a linear bench source with 15 ps edges) at typical in schematic on the
first cut and on a prototype. The prototype had ten degenerated switch instances a side,
the mod DAC behind an LV cascode and the rail raised (0.494 V on the emitters in hold
against 0.443 V). A script read the bench's EAM waveform at the sampling phase that
best opens the eye.

| Figure | First cut | Prototype |
|---|---|---|
| exit from +1 into 0, 20 to 80 % | 21.3 ps | 21.3 ps |
| entry from 0 into +1 or -1, 20 to 80 % | 7.1 to 8.8 ps | 14.3 to 14.8 ps |
| tail in data | not saved | 0.378 to 0.417 V |
| spread of the middle samples at the sampling phase | 180 mV | 137 mV |
| middle level less the midpoint of the outer levels | -9.0 mV | -4.2 mV |
| peak-to-peak over the inner bit of a run of three middles | 15.6 mV | 13.0 mV |
| power, predriver and output stage | 171 mW | 172 mW |

The prototype's cascode gate was set by hand, and its DAC gave about 21 % less current
than intended at each code, so its trim landed at mod code 12. Its timing is fair to
compare, its levels less so.

Two things follow. First, the tail is not what makes the exit late. In both circuits the
drive reaches balance about 10 ps after the source's edge ends, and the pads then settle
with a time constant near 16 ps. The prototype's tail settles within 10 ps and moves
39 mV instead of 84 mV, yet its exit is unchanged. A third run of the first cut saved
the inner nodes through the exit from +1 into 0.

| Node, exit from +1 into 0 | Step | 20 ps after the drive balances |
|---|---|---|
| cascode base of the arm turning on | -23 mV | still -22 mV |
| cascode base of the arm turning down | +39 mV | still +27 mV |
| switch collectors xp, xn | -63 mV, +81 mV | settled |
| pad of the arm turning on | falls about 11 mV/ps | 0.28 V of its 0.4 V step |
| pad of the arm turning down | | within 5 mV |

The arm that turns on is the slow one. Its cascodes' base charge (about 6 fC, estimated,
for an 8 mA step across twelve emitters) lands on the 8 x 8 um MIM capacitor of the
cascode-base node, which a follower sunk by 0.4 mA restores only slowly, and the switch
collector follows it down. We therefore add a fifth change: about 2 pF of MIM on each
cascode base and 2 mA in each generator follower, so the base moves by a few mV. This is
the likely cause, not a proven one. The build starts with that change on the drive
bench. It must also run the exit at bias code 0, where the turning-on cascode starts
from the standing current alone. If the 0.05 mA standing current makes that exit slower,
the keep-alive moves off the back-termination (an HV PMOS from vcc into the output
feeding an equal sink at the switch collector) instead of being raised. Degeneration
also slowed the entries from about 8 to 14.5 ps at the present drive of 0.27 V, which a
larger drive would recover at the cost of more tail movement.

Second, with a clean symbol source the middle sits within 9 mV of centre and its ripple
is 2 % of the spacing. The channel's 74 mV offset and 0.21 to 0.26 Vpp of ripple
therefore come from the adder's glitch (latch B switching 1.5 ps before y) magnified by
the switch pair's gain near balance. Halving that gain brings the ripple to 0.11 to
0.13 Vpp against 0.12 Vpp (15 % of the 0.8 V spacing) and the offset to about 37 mV
against 40 mV (5 %). Both limits are met with margin only once the encoder aligns
latch B.

With ten instances a side in the switch pair and the followers and half the gain, the
middle state's mismatch sigma falls from about 12 mV per arm to about 5 mV. Three sigma
of the difference is then about 21 mV.

## Held level

In hold both drive lines sit at their high level, and the emitters are 40 mV higher than
in the outer state. The first cut's 13 to 16 mV error came from the uncascoded DAC
sinking more current there. Behind the cascode, Imod moves with the tail by the
cascoded cell's output conductance alone, about 0.3 % for the 0.1 V between the held
tail and the data's mean tail. That is about 1.2 mV at the arm with no mismatch, so we
keep the present hold scheme.

## Range floor and top

The lowest calibrated level is Rbt x Imod/2 plus Rbt times the standing current, since
the half step stays off at code 0. That is 0.400 V plus 2.5 mV (typical) to 2.8 mV
(slow_hot) at exactly 1.6 Vpp, and 400 to 406.5 mV at the trimmed codes above. The top is
Rbt x (Imod/2 + 31.5 steps + standing). At fast_cold, the tight end, it is 928 mV at the
trimmed code and 916 mV with the swing 3 % low.

Without the half step at code 0, a target just below code 1's level settles at code 0,
up to one step low (20.5 mV at slow_hot). That happens only near 420 mV and uses the
calibration budget's margin, which is the price of the floor. Keeping the half step at
code 0 instead would put the floor at 409 to 416 mV. Everywhere else the step is 16.7 to
20.5 mV at every corner instead of 15.8 to 28 mV, so the quantisation allowance at
slow_hot falls from 14 to 10 mV.

## Power

| Block | Change | Current at typical, mid code |
|---|---|---|
| outstage, vcc | Imod 16.2 mA, bias 2 x 6.2 mA, new reference 1.1 mA, cascode line 0.1 mA, generator followers 2 x 1.6 mA more | about 38 mA, 125 mW |
| predriver, vdd | lift sources 3 x 0.3 mA | about 25 mA, 62 mW |

The drive bench measured 171 mW for the first cut's predriver and output stage at
typical, and the channel stays near 280 mW against 650 mW. In power-down, the
reference's PMOS diode and the lift sources are switched off like the other mirrors, and
the new LV devices add under 2 uA of leakage at 100 C. The first cut measured up to 162
uA at 100 C, so the channel stays near 164 uA against 200 uA.

## Figures behind this plan

| Figure | Source |
|---|---|
| Rbt, rppd and Vbe at each corner and crossing | operating point of single kit devices (rsil 20/141.7 um, rppd 1/5.9 um, npn13G2 Nx=1 at 0.1, 1 and 2 mA), schematic |
| emitter levels, gain, ripple, held error, floor, cases C8 to C10 | review of the first cut, schematic with estimated wire loads |
| first cut's Vce at slow_hot and fast_cold, device by device | DC sweep of the headroom bench's states, schematic |
| exits, entries, middle level and ripple, power, inner nodes at an exit | drive bench at typical, first cut and prototype, schematic |
| every other value | hand calculation from the rows above |

## Risks and open points

- The middle-state tail has 30 mV over its 0.32 V floor at slow_hot and 12 mV at the hot
  crossing, where fast MOS need less. A 20 mV error in the rail's temperature slope uses
  most of it, so the headroom sweep at slow_hot follows the first drive-bench run.
- The idle output cascode runs at 17 uA an instance at code 0. The kit's self-heated
  HBT model has failed near zero current, so the wake-up transient must be watched there.
- The rppd lift at the data pair's bases adds a MIM capacitor and a PMOS drain to a fast
  node. If its edge cost is too high, the fallback is a lower multiplier with a smaller
  lift.
- The late exit into the middle is traced to the cascode bases only by one run, and the
  fix is not simulated. The middle level and ripple meet their limits only with the
  encoder's alignment of latch B.
- The DC trim's constants and the cascode replica's standing cells change with the bias
  DAC, so the trim, the headroom sweep and the wake-up bench must be rerun together.

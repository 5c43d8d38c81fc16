# Coding core latches with level-shifted bases

This note is the record of the coding core's headroom work. Its first part is the plan
for level-shifted latch bases, which was reviewed and not built. The second part is the
second cut of sizes and levels, which was built and measured on its own branch and is not
in the main line (see the last section).

We propose that no base in the coding core's latches is driven straight from a collector
any more. Each output of the input receiver, the retiming latch, the precoder's master and
slave and the encoder's latches A and B feeds a Schottky diode (schottky_nbl1, Nx=20)
into a 0.5 mA sink, and that shifted node drives the latch's own cross-coupled pair and
the data pair (or the precoder gate) that follows. The diode drops 0.30 V hot with fast
HBTs and 0.39 V at slow_cold, so every base sits that much under the collector levels it
faces. Around this change:

- the latch swing goes from 300 to 250 mV (125 ohm at 2 mA),
- the emitter node of every pair keeps a 50 uA bleed to its tail, so no node floats,
- the precoder gate, the encoder's dummy gate and the final clock stage of the input
  buffer, which drive only followers, hang 0.15 V under vdd on a common resistor, so the
  latches' clock pairs gain back what the shift takes,
- the gate's cascode base moves to about 0.3 V under vdd, on a bypassed node,
- the adder, its followers and the latch B to y alignment are not touched.

This is a change of the latches' feedback, so it is written here for review before it
is built.

## Why sizes and levels are not enough

A pair that is not selected has its emitter node one small-current Vbe under its higher
base. A latch holds one output high and one low, so one device of that pair always faces
a low collector, and its Vce is the Vbe at the bleed current, plus the height of its own
load top over the top of the stage driving its bases, less the swing. In a cross-coupled
pair, and around the precoder's master-slave ring, those tops cancel, so the bleed alone
must hold the device above 0.5 V.

We tried that with sizes, levels and bleeds. Every figure below is from schematic
simulation with estimated wire loads, the coding core's headroom bench over 6.2 ns of
PRBS7 at 25 Gb/s and four states with the clock stopped (high or low, bit 0 or 1) held
for 25 ns.

| Trial | Least Vce, data | Least Vce, clock stopped | Function |
|---|---|---|---|
| First cut, 300 mV, floating emitter nodes | 0.278 V slow_hot (precoder slave data pair) | 0.258 V slow_hot (encoder dummy gate) | coding bench 0 errors, eyes 98 % at slow_hot |
| 200 mV, 0.15 mA bleed on every emitter node | 0.497 V slow_hot, 0.452 V fast crossing, 0.557 V typical | 0.524, 0.493, 0.589 V | not run |
| 150 mV, same bleeds | 0.524 V fast crossing | 0.549 V | encoder bench at typical: 18 errors in 33, the 150 mV gated clock leaves latch B open in hold |
| 200 mV, 0.3 mA bleeds, 300 mV gates with inputs 0.2 V down | not run | not run | precoder bench at typical: 14 toggles for 13 zeros; in a run of ones master and slave decay together to balance in 60 ps |
| 200 mV, 0.4 mA bleed on hold pairs, 50 uA on data pairs, precoder and latch A 0.2 V down | 0.443 V slow_hot, 0.397 V fast crossing (input latch clock pair) | 0.431 V fast crossing (input latch clock pair), 0.465 V on the precoder slave data pair | coding bench 0 errors at typical and slow_hot, eyes 92 to 95 % |

The fast crossing is ff MOS, bcs HBTs, wcs passives, 100 C and low rails. Data switching
takes 25 to 45 mV off the clock-stopped figure. Single npn13G2 (Nx=1) from an operating
point, Vce near 0.6 V:

| Corner | Vbe at 50 uA | 0.2 mA | 0.5 mA | 1 mA | 2 mA |
|---|---|---|---|---|---|
| slow_hot | 0.702 | 0.754 | 0.797 | 0.839 | 0.899 |
| slow_cold | 0.806 | 0.845 | 0.880 | 0.916 | 0.970 |
| fast crossing | 0.684 | 0.734 | 0.772 | 0.807 | 0.853 |

So a 200 mV pair at the fast crossing needs Vbe(bleed) of about 0.77 V, which is a
bleed near 0.5 mA. A data pair that carries a quarter of its tail while its latch holds
writes its input into the held state, and the 0.3 mA trial already lost the precoder's
state. The swing can't go much under 200 mV either. At 2 mA an Nx=1 device is in high
injection (Vbe rises 46 mV from 1 to 2 mA at the fast crossing where 22 mV is ideal), so
the latch's loop gain falls quickly with swing, and the 150 mV gated clock did not steer.

An emitter follower in the feedback shifts a whole Vbe, and then the off device of a
pair sees the follower's Vbe plus its own, 0.916 + 0.970 = 1.89 V at slow_cold, over the
1.6 V limit. The shift has to lie between about 0.15 and 0.6 V, which is where a Schottky
diode sits.

## Headroom budget

Figures are static, from the two tables above and the diode's forward drop at 0.5 mA
(0.325 V slow_hot, 0.393 V slow_cold, 0.297 V fast crossing, 0.393 V slow crossing). The
swing and the 0.15 V clock drop scale with rppd (1.09 at wcs, 0.91 at bcs). Subtract up
to 45 mV for data switching.

| Device | slow_hot | slow_cold | fast crossing | slow crossing |
|---|---|---|---|---|
| selected, collector low | 0.95 | 1.09 | 0.88 | 1.14 |
| not selected, collector low, 50 uA bleed | 0.75 | 0.93 | 0.71 | 0.97 |
| off, collector high | 1.22 | 1.36 | 1.15 | 1.36 |
| latch clock pair, on | 0.64 | 0.65 | 0.64 | 0.62 |
| gate input pair, not selected, 0.2 mA bleed | 0.64 | 0.80 | 0.59 | 0.87 |
| MOS tail sink, Vds | 0.52 | 0.36 | 0.59 | 0.64 |

The clock pairs carry the least margin. They get the 0.15 V back from the gate and clock
buffer tops, and the 0.5 mA clock followers stay as they are.

## Timing

The diode's dynamic resistance is n Vt / I plus its series resistance, about 136 ohm at
100 C and 112 ohm at 0 C. Its substrate capacitance (about 15 fF) and two bases with
wire (about 30 fF) make each shift about 6 ps at slow_hot and 5 ps at slow_cold. The
first cut takes 38.2 ps from the input clock to y at the adder at slow_hot and 34.5 ps at
slow_cold (coding bench), and latch B is 2.0 and 1.7 ps earlier. The toggle loop of the
precoder gains two shifts, about 12 ps at slow_hot, and must still settle within one
bit. y and latch B reach the adder through the unchanged followers,
so their skew moves only with the changed loads and is set again afterwards.

## Power

Twelve sinks of 0.5 mA add 6 mA and the cascode-base shifts about 0.4 mA, 16 mW at
typical. The first cut draws 36.5 mA from vdd in the core at slow_hot (input buffer 10.9,
precoder 7.8, encoder 17.9 mA), about 91 mW at 2.5 V, so the core goes to about 107 mW,
above the planned 85 mW and far inside the channel's 650 mW.

## Risks

- The kit's Schottky diode is not yet characterised here for speed, mismatch and its
  substrate diode. A small bench of one shifter at the four corners and the two
  crossings comes first.
- The latches' clock pairs keep about 0.62 V static, so data switching leaves them
  with about 75 mV of margin.
- The gated clock drops from 300 to 250 mV. 300 mV steered the latches and 150 mV did
  not, so the precoder and encoder benches must confirm it at slow_hot first.
- The tail sinks see 0.36 V at slow_cold.
- The drawn precoder and encoder must follow the new netlists.
- The comparator's latch (case C7 of the review of the first cut) has the same cross-coupled limit and is not
  covered by this plan.

## Second cut: sizes and levels

The level shift above is not built in this cut. Its review found that the shifted nodes
reach only about 61 % of their swing in runs of zeros at slow_hot, and that the drawn
core's LVS can't match Schottky devices written with Nx. We built the best trial of the
table above into the cells instead and pushed it further with levels alone. The latch
feedback is unchanged, every pair still takes its bases straight from a collector.

### Levels and bleeds

Every pair's emitter node keeps a bleed resistor to its tail, so no node floats one
tiny-current Vbe under its high base. A cross-coupled or data pair that is not selected
then sits at Vce = Vbe(bleed) - swing + (its load top - the top of the stage driving its
bases). The tops are set by common resistors above the loads, and they carry the whole
tail current, bleeds included.

| Stage | Swing | Top under vdd | Bleed (hold pair, data or input pair) |
|---|---|---|---|
| inbuf data receiver | 150 mV | 0.30 V | none |
| inbuf first clock stage | 300 mV | 0.15 V | none |
| inbuf final clock stage (clkp/clkn) | 300 mV | 0.10 V | none |
| inbuf retiming latch (dp/dn) | 200 mV | 0.20 V | 0.4 mA, 50 uA |
| precoder and encoder gates (gp/gn) | 300 mV | 60 mV | 0.2 mA on the input pair, 50 uA on the cascode |
| precoder master | 200 mV | 0.20 V | 0.4 mA, 50 uA |
| precoder slave (y) | 200 mV | 0.195 V | 0.4 mA, 50 uA |
| encoder latch A | 200 mV | 0.20 V | 0.4 mA, 0.4 mA |
| encoder latch B | 200 mV | 0 | 0.4 mA, 50 uA |

The lowered clock tops raise every latch clock pair, whose emitter node above it dips by
half the data swing each time its data pair switches. The gate's own input pair pays for
that, because its collector is gp, so its bleed went up to 0.2 mA. The master and slave
data pairs close a ring, so their tops cancel and only the bleed and the swing are left,
Vbe(50 uA) - 0.2 V for both. The slave sits 5 mV above the master, which lifts the
slave's data pair, the lower of the two.

The tail sinks under the lowered clock tops see their lowest Vds at slow_cold. The gate
tails and the retiming latch's tail sit at 0.40 V on average there (0.36 V least in
data), the master, slave and latch tails at 0.43 to 0.47 V. A 20-unit sink mirrored from
100 uA gives 1.83 mA at 0.4 V against 1.93 mA at 0.6 V, so the gated clock loses about
5 % of its swing. Twice the width gives only 1.86 mA at 0.4 V, because the loss is the
short channel's output conductance and not Vdsat, so the sizes were kept. The coding
bench runs with 0 errors at slow_cold.

### Attempts

Least Vce over 6.2 ns of PRBS7 (data) and over the four clock-stopped states, from the
coding core's headroom bench, schematic with estimated wire loads. The fast crossing is
the crossed_fast corner of the block benches.

| Attempt | Least Vce, data | Least Vce, clock stopped | Function |
|---|---|---|---|
| Best trial above, built into the cells | 0.397 V fast crossing (inbuf xqlt) | not rerun | coding bench 0 errors at slow_hot, eyes 92 % |
| Final clock stage 0.1 V down, first stage 0.15 V down | 0.454 V fast crossing (precoder xqsdn) | not run | coding bench 0 errors at slow_cold |
| Gates 0.1 V down, 0.2 mA gate bleed, 0.1 mA data bleeds | 0.463 V fast crossing (precoder xqgone) | not run | coding bench 0 errors at slow_hot, eyes 93 % |
| Gates 60 mV down | 0.490 V fast crossing (precoder xqsdn), 0.527 V slow_hot | 0.4995 V fast crossing, 0.537 V slow_hot | precoder bench 13 toggles for 13 zeros at slow_hot |
| Data bleeds 0.13 mA, slave 5 mV above the master | 0.5015 V fast crossing (precoder xqmdp), 0.545 V slow_hot | 0.509 V fast crossing (precoder xqmdn), 0.552 V slow_hot | coding bench 0 errors at typical, slow_hot, slow_cold, fast_cold and the fast crossing, 51 errors at the slow crossing |
| Data bleeds 0.1 mA (slow crossing only) | not run | not run | coding bench 26 errors at the slow crossing |
| Data bleeds 75 uA (slow crossing only) | not run | not run | coding bench 1 error at the slow crossing, eye 51 % |
| Data bleeds 50 uA, slave 5 mV above the master (this cut) | 0.465 V fast crossing (precoder xqsdp) | 0.468 V fast crossing (precoder xqmdn), high clock and bit 0 only | coding bench 0 errors at typical, slow_hot and the slow crossing |

The precoder bench gives 13 toggles for 13 zeros with 0.13 mA data bleeds at slow_hot,
slow_cold and the fast crossing, yet at the slow crossing (bcs passives, 0 C) the master
and slave lose their state in the coding bench: on a run of alternating bits the gated
clock's pulses reach only 100 to 120 mV of their 300 mV, and the bleed writes the master
into the slave between them until both decay to balance. 50 uA is what holds there, so
the two data pairs of the ring stay under 0.5 V at the fast crossing.

### Figures of this cut

Schematic with estimated wire loads. Vce is from the headroom bench and errors, eyes and
the adder skew from the coding bench (PRBS7, 127 bits compared). The skew is latch B's
crossing at the adder less y's, on one edge where both change.

The cells as built (50 uA data bleeds, 27 fF on latch B) were run at these corners:

| Corner | Least Vce | Errors | Eyes | Skew |
|---|---|---|---|---|
| typical | not rerun | 0 | 96.2 %, 96.0 % | +0.40 ps |
| slow_hot | 0.5008 V data (precoder xqsdp), 0.505 V clock stopped high on a 0 (precoder xqmdn), greatest 1.255 V (encoder xqfyn) | 0 | 93.3 %, 90.2 % | -0.07 ps |
| slow crossing | not rerun | 0 | 91.7 %, 96.3 % | -2.13 ps |
| fast crossing | 0.465 V data (precoder xqsdp), 0.468 V clock stopped high on a 0 (precoder xqmdn), greatest 1.251 V (encoder xqfyn) | not rerun | not rerun | not rerun |

With 13 fF on latch B the skew was -1.53 ps at slow_hot and -3.86 ps at the slow
crossing, both with 0 errors. With 0.13 mA data bleeds every other figure below held, and
the 50 uA bleeds take about Vt ln 2.6 from the ring's data pairs alone:

| Corner (0.13 mA data bleeds) | Least Vce, data | Least Vce, clock stopped | Greatest Vce | Errors | Eyes |
|---|---|---|---|---|---|
| typical | 0.597 V inbuf xqlt | 0.619 V precoder xqmdn | 1.277 V encoder xqfyn | 0 | 95.3 %, 95.5 % |
| slow_hot | 0.545 V inbuf xqlt | 0.552 V precoder xqmdn | 1.245 V encoder xqfyn | 0 | 91.6 %, 92.1 % |
| slow_cold | 0.617 V inbuf xqlt | 0.644 V precoder xqmdn | 1.320 V encoder xqfyn | 0 | 94.1 %, 94.2 % |
| fast_cold | 0.621 V inbuf xqlt | 0.649 V precoder xqmdn | 1.265 V encoder xqfyn | 0 | 95.7 %, 95.8 % |
| fast crossing | 0.5015 V precoder xqmdp | 0.509 V precoder xqmdn | 1.241 V encoder xqfyn | 0 | 94.0 %, 94.6 % |
| slow crossing | 0.657 V inbuf xqlt | 0.679 V inbuf xqlt | 1.275 V encoder xqfyn | 51 | closed |

The least devices at the fast crossing are the two data pairs of the precoder ring,
whose sum is fixed by the bleed and the swing. More bleed writes the input into the held
state at the slow crossing and less swing costs the latch's loop gain, so the fast
crossing stays under 0.5 V with sizes and levels alone.

### Latch B and y

y carries two bases more than latch B's output (the master's and latch A's data pairs)
and the wire between the blocks, so latch B reached the adder 1.4 to 2.2 ps before y in
the first runs of this cut. A MIM capacitor on each of latch B's outputs takes up the
difference. It moves latch B by about 0.11 ps for each fF at slow_hot, and y's own delay
moves with the data bleeds, so the capacitor was set last (27 fF).

## Not adopted in the main line

The second cut's cells stayed out of the main line, which keeps the first cut's coding
core, drawn and extracted. In the whole channel they cost the eye at slow_hot more than
any row can spare. With the first cut's predriver and output stage the channel bench at
slow_hot gave 64 % eyes and 1.494 Vpp on the schematic. With the second cut of the
predriver and output stage and both blocks extracted (`signoff sim signoff/sugrix.toml
channel --corner slow_hot`) the eyes fell to 53 and 54 %, and at the codes calibration
picks for 420 mV to 46 and 45 % with 1.467 Vpp, which misses three rows the main line
meets (74 and 72 % eyes, 66 and 64 % at 420 mV, in the same run on the first cut's core).
The bleeds and the lowered tops shorten the latches' gain at slow_hot, and the larger
load on latch B slows it. The vce_min row therefore stands open with the attempts above
as its record: the coding core cannot reach 0.5 V at the fast crossing with sizes and
levels, and the level shifts that could are slow in runs of zeros or outside the kit's
LVS.

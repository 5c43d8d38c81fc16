# Output stage and predriver, third cut

The third cut gives the output stage's switch pair emitter degeneration and pays for its
drop with lower current density in the switch pair and in the predriver's output
followers. Each switch instance gets its own rsil emitter resistor, 0.12 Rbt a side, so
the drop at full current is the same 96 mV at every corner. The predriver's loads grow
from 62.5 to 72 ohm so that the degenerated pair still steers fully, and in `hold` the
predriver's hold pair is replaced by matched MOS sinks that put the switch emitters at
their mean level in data. The cascode-base generator gets a follower at a tenth of its
current density and an offset that grows with temperature, to lower the idle cascode's Vce
in the cold without taking headroom from the loaded cascode when hot.

The aim is the calibrated level under mismatch, which fails at slow_hot because `hold`
balances a switch pair whose offsets then move the held level by twice as much as they
move the data's mean. The middle level, its ripple and the idle cascode's Vce also gain,
but by hand they do not all reach their limits from this cut alone (see "Risks and open
points").

Nothing was simulated for this plan. Every new number is a hand estimate from the kit's
npn13G2 model parameters (IS, RE and their corner factors and temperature exponents, no
self-heating unless a line says so), and every measured number names the run it comes
from. Measured figures are schematic unless marked extracted.

## Why the switch pair

Over duobinary data each arm spends a quarter of the bits at each outer level and half at
the middle. The outer levels do not depend on offsets, because the pair is fully steered
there, so the data's mean is the midpoint of the outer levels plus half of the middle
level's distance from that midpoint. Under `hold` the pair is balanced, so the held level
is the midpoint plus the whole current split of the balanced pair. The search nulls the
held level, and the level in data then misses its target by half the middle's split less
the held split.

The kit draws each npn13G2 instance with 10 % of area mismatch. Area scales both IS and
RE, so an instance carrying I has an input-referred offset of 0.1 x (n Vt + I x RE), and a
pair of n instances a side has sqrt(2/n) times that. Through the pair's gain near balance,
Rbt / (2 x (r_e + RE/n + Rdeg)) per arm for each mV at its input (r_e is the side's n Vt /
(Imod/2)), this gives the held split. At slow_hot with the second cut's devices the table
below adds up to 21.9 mV per arm, against 21.6 mV measured in `make mismatch-slow-hot`
(commit 8a05719). The same sum for the middle level in data, with the data path in place
of the hold path, gives 25 mV where that run measured 17.4 mV, so the middle in data
carries only about 0.7 of the static split. We do not understand that factor yet and take
it as 1 below, which is the cautious side.

Offsets at the switch pair's input at slow_hot (hand, one sigma, mV):

| Source | Second cut | Third cut |
|---|---|---|
| switch pair (5 a side, Nx=2, then Nx=4, 1.14 mA each at balance) | 3.26 | 2.67 |
| output followers (5 a side, Nx=1 at 1 mA, then 10 a side, Nx=2 at 0.5 mA) | 4.16 | 1.83 |
| hold path (hold pair into the loads, then MOS sinks) | about 2 | about 0.5 |
| data path (adder, input followers, data pair, through the predriver's gain) | about 3.7 | about 4.3 |
| gain near balance, mV per arm for each mV (Rdeg 0, then 8.4 ohm a side) | 3.87 | 2.22 |
| held split per arm | 21.9 | 7.3 |
| data mean less held level per arm | 14.7 | 6.1 |

The last row is the gain times sqrt((switch^2 + followers^2 + data path^2) / 4 +
hold path^2). For two zero-mean normal arms, the worse arm's mean plus three sigma is
2.93 times one arm's sigma. The measured 46.9 mV then means 16.0 mV per arm, of which
6.3 mV is not the pair's (quantisation of a 21.6 mV step alone is 6.2 mV). With 6.1 mV
in place of 14.7 mV the figure falls to about 26 mV. It reaches about 30 mV if the data
path's offset is half as large again as our estimate, and 35 mV, the limit, if it is
twice. The second cut's own figures argue against so large a data path, since with twice
the offset they would give 19 mV per arm where 16.0 mV was measured.

## The design

Output stage:

1. Switch pair of five instances a side, Nx=4 instead of Nx=2, each with its own emitter
   resistor of 30 ohm of rsil (8 um wide, about 33 um long), so 6 ohm a side at 27 C.
   Rsil tracks Rbt, and the trim holds Rbt x Imod at 0.8 V, so the drop at full current
   is 96 mV at every corner and crossing. Five instances of Nx=4 rather than ten of Nx=2
   keep the substrate capacitance on the cascode emitters at 85 fF instead of 100 fF
   (200 fF for ten of Nx=2), which matters for the idle cascode (see below).
2. Bias-DAC cascodes at 44 uA/um instead of 22 uA/um, half as wide, with the replica in
   the cascode-gate stack sized to match. This takes about 0.2 pF off each cascode
   emitter node (hand).
3. Cascode-base followers Xqbp and Xqbn as ten instances of Nx=10 at 0.1 mA each (a tenth
   of the present density), and a replica offset that rises with temperature (see "The
   idle cascode while the other arm switches").
4. The mod DAC stays uncascoded at the switch emitters. There is no room for a cascode at
   slow_cold, for the reasons the review of the second cut found (D2, D3).

Predriver:

5. Output followers of ten instances a side, Nx=2 at 0.5 mA each, on the same 5 mA sinks.
6. Loads of 72 ohm instead of 62.5 ohm, so the differential drive is 0.29 V at typical.
7. In `hold` the data tail switches off as now, and three HV-cascoded NMOS cells on nref
   sink 1.55 mA from each load and 0.9 mA from the rail. The rail's load stays 4 mA in
   both modes. The hold pair and its base diode (11 HBTs) are removed. The
   data pair keeps its 2 uA keep-alive in hold.

The ports of both blocks do not change, nor do the trim, the bias DACs' currents or the
generator's 9 x Rbt replica ratio.

### Gain near balance and full steering

The pair must still steer fully at the outer levels. Leaving a fraction e of Imod in the
off side costs 2e of swing in data, since the trim reads Imod from the balanced held
state and does not see it. Full steering to e = 0.5 % needs a drive of 5.3 n Vt +
Imod x (RE/n + Rdeg). The drive is 4 mA through the loads, which are rppd (0.9 to 1.1 of
typical with the passives).

| Corner | Imod (mA) | Rbt (ohm) | Rdeg a side (ohm) | Gain near balance, second / third | Slope at balance over secant, second / third | Drive, second / third (mV) | Drive needed, third (mV) | Off-side share, third |
|---|---|---|---|---|---|---|---|---|
| typical | 16.0 | 50.0 | 6.0 | 4.07 / 2.33 | 2.54 / 1.68 | 250 / 288 | 258 | 0.16 % |
| slow_hot | 11.4 | 70.0 | 8.4 | 3.87 / 2.22 | 2.70 / 1.78 | 278 / 321 | 288 | 0.18 % |
| slow_cold | 15.3 | 52.2 | 6.3 | 3.79 / 2.31 | 2.59 / 1.82 | 274 / 315 | 252 | 0.04 % |
| fast_cold | 20.3 | 39.4 | 4.7 | 4.35 / 2.41 | 2.44 / 1.56 | 224 / 258 | 245 | 0.29 % |

The gain near balance is per arm for each mV of differential input, and the second cut's
4.07 at typical agrees with the 4.1 that the review of the first cut measured. For
example, 1 mV of Vbe mismatch between the sides moves each arm by 3.9 mV at slow_hot now
and by 2.2 mV with the degeneration. The slope over the secant says how much the pair
magnifies a small disturbance near the middle against a proportional response. It falls
by about a third. The ripple in runs of middle
symbols and the middle's offset, which come from the adder's glitches near balance (review
of the first cut, C1), should fall by about that share, no more. The level spacing is
0.8 V on the differential output, so the middle may sit 40 mV from the midpoint of the
outer levels and ripple by 120 mV peak to peak.

At the slow-device, fast-passive crossing the drive is 258 mV against 261 mV needed, so
about 0.5 % stays in the off side, worth 1 % of swing. At fast_cold the swing in data was
1.717 V (signoff run of commit 202c8e5, extracted core) against the 1.728 V limit, so a
little less there does no harm.

### Headroom for the degeneration at slow_cold

At slow_cold (2.375 V vdd, 0 C) the predriver's rail runs out of room under its feed, so
the switch emitters sat at 0.186 to 0.266 V in the second cut's DC sweep and the mod DAC
cells sat at the edge of saturation. The degeneration's 96 mV is paid by lower Vbe along
the drive.

| Change at slow_cold | Vbe, before and after (hand, no self-heating) | Effect on the switch emitter at the outer level |
|---|---|---|
| followers from 1 mA in Nx=1 to 0.5 mA in Nx=2 | 0.913 V, 0.852 V | +44 to +61 mV |
| switch instances from Nx=2 to Nx=4 at 3.06 mA | 0.943 V, 0.898 V | +35 to +45 mV |
| degeneration at full current | | 96 mV between the emitter and the DAC |
| net on the DAC node (tail) at the outer level | | -17 to +10 mV |

The lower ends allow for self-heating, which lowers the present devices' Vbe more than
the new ones' (about 17 mV on the followers and 10 mV on the switch, rth from the kit).
The tail moves between the outer and the middle level by half the drive less the change of
Vbe less half the degeneration's drop, 79 mV instead of 91 mV at slow_cold (hand; the same
formula gives 84 mV at typical for the second cut, as the review of the first cut
measured). So the tail's lowest level at slow_cold stays within about 20 mV of the second
cut's 0.186 V. The mod DAC stays where it was, at the edge of saturation in the middle
state at slow_cold, and no worse.

The switch's own emitter rises by 0.08 to 0.11 V at slow_cold, which its Vce at code 31
can give (0.693 V before, 0.59 to 0.61 V after, and 0.64 to 0.67 V with the cascode base
that sits higher in the cold, see below).

### The tail's time constant

The tail carries the DAC's drain capacitance, about 1.5 pF by hand. Its time constant is
that capacitance times half the side's resistance, which grows from 4.6 to 8.0 ps at
typical and from 6.8 to 11.8 ps at slow_hot. The tail also moves less (66 instead of 84 mV
at typical). The charge it takes from the arms at each entry into the middle is about the
same, but it is returned more slowly. Whether the middle then settles earlier or later is
a question for the channel bench, and it is the main risk to the middle-level rows.

## Hold

### What we considered

A held level equal to the data's mean needs the held split to be half the middle's split,
sample by sample. Three ways were considered.

- Balance only half the mod current in the pair and send the other half straight into the
  cascode emitters through matched cells. An undegenerated pair splits in proportion to
  its current, so this halves the split, but a degenerated pair does not. It also needs
  code-tracking copies of the mod DAC under HV cascodes whose ratio to the uncascoded DAC
  at the switch emitters moves with the tail's voltage by several percent, which is
  several mV at the arm.
- Hold at the midpoint of the outer levels, with the mod current split exactly by a large
  MOS pair. The error is then half the middle's split, about the same as now, and the
  splitter puts 0.3 pF more on the tail.
- Alternate between states while holding. The specification has the comparator sense with
  data held, and the data clock is stopped during calibration.

None of these beats shrinking the split in both states, which degeneration and more
instances do. The remaining job of `hold` is to leave no DC difference between held and
data states other than the split.

### The held state

In hold the predriver balances the pair with both drive lines at the rail less
1.55 mA x 72 ohm. This puts the tail at the mean of its outer and middle levels, which is
where it sits on average in data, so the uncascoded mod DAC gives its data current while
held. The load current for this is 1 mA plus (the change of the switch's Vbe between full
and half current, halved, plus a quarter of Imod x Rdeg) over the load, which is 1.52 to
1.56 mA over the four corners (hand). A fixed 1.55 mA leaves the tail within about 3 mV
of its data mean.

The second cut sets this current with three of five hold-pair HBTs a side, each with
250 ohm, whose area and resistor mismatch leave about 2 mV at the drive (hand). The
third cut uses three HV-cascoded LV NMOS cells on nref (1.55, 1.55 and 0.9 mA, 10 uA/um at
0.5 um, with an LV switch on `hold` between cell and cascode like the DAC bits). Their
mismatch is about 0.3 % (hand), about 0.5 mV at the drive. Each cascode is 70 um wide at
22 uA/um and puts about 60 fF on its load, about what the three hold-pair collectors put
there now.

Note that the second cut's documents say the loads carry 1.2 mA in hold "as in the middle
state". With a 4 mA data tail the middle state carries about 2 mA in each load, and
1.2 mA is instead what puts the tail at its data mean with 62.5 ohm loads. The drive
testbench should read both load currents in the middle state before we rely on either.

## Headroom of every HBT it touches

The second cut's figures are the `drive_headroom` DC sweep (schematic, the `outstage_dc`
states). The third cut's are hand estimates, the second cut's figure moved by the changes
above, with self-heating taken as the spread.

| HBT | slow_hot | slow_cold | fast_cold |
|---|---|---|---|
| switch pair, on at code 31 | 0.738 becomes 0.63 to 0.65 | 0.693 becomes 0.64 to 0.67 | 0.863 becomes 0.83 to 0.86 |
| switch pair, off at code 0 | 1.432 becomes 1.42 to 1.44 | 1.319 becomes 1.36 to 1.39 | 1.481 becomes 1.54 to 1.57 |
| output cascodes, loaded at code 31 | 0.537, about unchanged | 0.696 becomes about 0.64 | 0.740 becomes about 0.69 |
| output cascodes, idle at code 0 (DC) | 1.335, about unchanged | 1.561 becomes about 1.51 | 1.544 becomes about 1.49 |
| cascode-base followers xqbp, xqbn | 0.718 to 1.142, about unchanged | 0.823 to 1.196 becomes 0.77 to 1.14 | 0.820 to 1.203 becomes 0.77 to 1.15 |
| offset diodes and follower (new) | diodes at their Vbe, follower about 1.3 V | follower about 1.0 V | follower about 1.4 V |
| predriver output followers | 1.158 to 1.411 becomes 1.09 to 1.40 | 1.168 to 1.420 becomes 1.11 to 1.42 | 1.251 to 1.533 becomes 1.20 to 1.54 |
| predriver data pair | 0.763 to 1.221 becomes 0.72 to 1.22 | 0.992 to 1.444 becomes 0.95 to 1.44 | 0.843 to 1.351 becomes 0.80 to 1.35 |
| rail shunt xqdrop, xqrail | unchanged, same 4 mA in hold | unchanged | unchanged |
| switch emitters, DAC node (V) | 0.291 to 0.375 becomes about 0.30 to 0.39 | 0.186 to 0.266 becomes about 0.18 to 0.28 | 0.351 to 0.454 becomes about 0.34 to 0.45 |

The off switch at the cold corners gains what the idle cascode gives up, and the switch
at code 31 what the loaded cascode gives up. The off switch's emitter is the tail, since
its resistor carries no current. The new offset's follower needs about 460 ohm of rppd in
its collector, or it would reach about 1.67 V at fast_cold (a diode there instead would
leave it 0.4 V at slow_cold). The second cut's sweep has no table at typical, where the
figures lie between those of the corners.

The four crossings, with the kit's npn13G2 limits of 0.5 to 1.6 V (its own vce_max is
1.6 V, and it is specified for 0.4 to 2.0 V and up to 3 mA x Nx):

| Crossing | Second cut | Third cut (hand) |
|---|---|---|
| fast_devices_slow_passives (100 C, low rails) | least 0.512 V, loaded cascode at code 31; greatest 1.433 V, predriver output follower; tail 0.321 to 0.440 V (DC sweep) | loaded cascode unchanged; follower about 1.40 V; switch on about 0.58 to 0.61 V, from the slow_hot figure moved by this crossing's higher tail, since the record gives only its least device |
| slow_devices_fast_passives (0 C, high rails) | greatest 1.580 V DC and 1.649 V switching, idle cascode at code 0; tail 0.304 to 0.367 V | idle cascode about 1.53 V DC and 1.58 V switching; off switch about 1.52 to 1.55 V plus what the cascode gives up, so 1.57 to 1.60 V, the tightest point of this plan |
| slow_cold_high (0 C, high rails) | idle cascode 1.645 V switching (`make crossed`, commit 8a05719) | about 1.58 V switching, with the same limit on the off switch as above |
| fast_hot_low (100 C, low rails) | greatest 1.444 V on xqcf (commit 0d09863 benches) | unchanged, since xqcf is not touched |

Peak switch currents are 4.2 mA in Nx=4 at fast_cold with the next mod code, and 0.5 mA in
the followers' Nx=2, well inside 3 mA x Nx.

At the two high-rail cold crossings the idle arm sits near 3.465 V and the tail near
0.34 V, which leaves 3.12 V for the idle cascode and the off switch together, against
3.2 V less the cascode's lag when switching. That sum does not depend on the generator,
so only a higher tail at high rails would widen it. The predriver's rail is
ground-referenced on purpose (design review R9), so this plan leaves it and names the
point for review.

## The idle cascode while the other arm switches

At code 0 the idle arm's cascode carries only the 0.05 mA standing current. When its
switch turns off, its emitter node must rise by the change of the cascode's Vbe between
loaded and idle current, about 0.19 V at slow_cold. The cascode charges the node fast at
first, but the last few n Vt take about C x n Vt / 0.05 mA, about 300 ps with the 0.65 pF
of bias-DAC cascode drains, switch collectors and cascode emitters on that node (hand). So
within one to three bits the emitter stays 30 to 50 mV under its DC level, and the idle
cascode sees that much more Vce. With some overshoot at outp from the bond wire, this
accounts for the step from 1.561 V in the DC sweep to 1.646 V while switching
(slow_cold, signoff run of commit 202c8e5). The list of open items puts this down to the
cascode's base not following the other arm's edges. The two readings can be told apart by
the waveforms of xp, vbp and outp at slow_cold with codes 0/31.

The idle cascode's Vce after a time t is about Vbe_follower + n Vt ln(C n Vt / (IS t)),
the Vbe it would have at an effective current of C n Vt / t (about 0.4 mA for one bit).
Below that current the peak does not depend on the idle current, because more current
raises the idle Vbe by as much as it cuts the lag. Only a higher cascode base, a lighter
emitter node (logarithmically) or more cascode area help. With the base at vcc less one
follower Vbe at most, the follower's Vbe and its temperature drift set the idle cascode's
peak in the cold, while the loaded cascode's least Vce (0.537 V at slow_hot) is set by the
same follower when hot.

The third cut therefore does three things.

- The bias-DAC cascodes at twice their density and the Nx=4 switch instances take the
  emitter node from about 0.65 to 0.45 pF, about 9 mV off the peak.
- The cascode-base follower at a tenth of its current density raises the base by
  n Vt ln 10, 55 mV at 0 C and 75 mV at 100 C.
- A replica offset of a fixed 0.65 mA less Vbe over 1.3 kohm sinks close to nothing at
  0 C and about 0.135 mA at 100 C. Through the 9 x Rbt replica (about 550 ohm when hot)
  it lowers the hot base by about 75 mV, as much as the follower raised it, so the loaded
  cascode keeps its 0.537 V at slow_hot. At typical the base sits about 45 mV higher than
  now. The fixed current comes from iref through the existing mirrors, and the Vbe is put
  across rppd by two stacked diodes and a follower. The difference is formed in mirrors
  and sunk from each replica node through an HV cascode like the replica's own cells,
  since the replica node sits within a few mV of vcc at code 0 and cannot take a sourced
  current. There is no loop and no self-biased start-up, and one offset circuit serves
  both arms. Process spread of Vbe moves the hot offset by about 15 mV.

By hand the idle cascode then peaks at 1.56 to 1.58 V at fast_cold and slow_cold while
switching, with 20 to 40 mV to spare, and the off switch at the high-rail cold crossings
reaches 1.57 to 1.60 V, as above. These are the least certain numbers of this plan.

The comparator's preamplifier cascode, the device of the open vce_min row, is not touched
by this plan.

## Rows and benches

| Point | Row | Bench that shows it |
|---|---|---|
| held level against the data's mean under mismatch | cal_error_mismatch; the slow_hot run at 3 sigma | `wakeup` under mismatch; `make mismatch-slow-hot`, which must print the held split per arm (21.6 mV now, about 7 mV by hand) and the middle's split |
| no DC difference between hold and data | cal_error at every corner and target | `drive` at typical read in steady state (30 ns or more after the rails), with the tail and both load currents in hold, outer and middle states |
| full steering and swing | swing, swing_calibrated | `outstage_steps` for the held swing, channel bench for the swing in data at every corner and the two cold crossings |
| floor under 420 mV less half a step | cal_error at 420 mV | `outstage_steps` floor table, which the degeneration must leave unchanged |
| gain near balance and tail motion | middle_offset, middle_ripple | `drive` at typical (tail in each state, settling of the middle after an outer level), then the channel bench at every corner |
| headroom in DC | vce_min, vce_max | `drive_headroom` at every corner and crossing |
| idle cascode while switching | vce_max | channel-level `headroom` at slow_cold, fast_cold and the two high-rail cold crossings, with xp, vbp and outp saved at codes 0/31 |
| errors and eyes | prbs_errors, eye rows, and the calibrated-code rows at slow_hot | channel bench at every corner, 420 and 900 mV codes at slow_hot |
| power and power-down | power, powerdown_current | channel at typical (about 275 mW by hand), power-down deck at 100 C (the new sinks sit on nref, which pd pulls low) |

The block benches come first, one corner at a time: `drive_headroom` at slow_cold, then
`drive` at typical, then the channel at slow_hot and fast_cold.

## Power

The followers keep their 5 mA a side and the new sinks run only in hold, when the data
tail is off. The cascode-base followers keep 1 mA, and the replica offset adds about
1.5 mA on vcc for both arms (5 mW). The channel should stay near 275 mW at typical, from
the 270 mW of the signoff run of commit 202c8e5.

## Risks and open points

- The tail's time constant grows by about 1.7 times. If the middle then settles later, the
  middle offset can grow even though the gain near balance falls.
- By hand the ripple falls by about a third, which does not take the 62.7 % at slow_hot
  (signoff run of commit 202c8e5, before the core's tracks were balanced) under 15 %. The
  middle-level rows still rest on the adder's skew. With the balanced core the signoff run
  of commit 6a0d726 gave 25.1 to 30.6 % over the corners, so a third off still leaves
  about 17 to 20 %.
- The mod DAC stays at the edge of saturation in the middle state at slow_cold, as in the
  second cut.
- The Vbe changes that pay for the degeneration are 35 to 60 mV each by hand. Self-heating
  can take 10 to 20 mV off each, and the slow_cold tail then ends about 20 mV under the
  second cut's.
- The idle cascode and the off switch at the high-rail cold crossings are within 20 to
  30 mV of 1.6 V by hand. The shaped replica offset is a new bias circuit whose spread over
  process has only a hand estimate.
- The middle in data shows about 0.7 of the static split in the mismatch run. If the hold
  state is the one that differs, the estimate above is pessimistic, and if the data path's
  offset is larger than we think, it is optimistic.
- The 30 ohm rsil resistors are long (about 33 um). Their capacitance, about 25 fF each,
  sits on the switch emitters and the tail.
- The wake-up transient still stops now and then in the comparator's follower `xefm`, so
  a mismatch run may lose samples, as seed 23 did.

## Figures behind this plan

| Figure | Source |
|---|---|
| held split 21.6 mV per arm, middle 17.3 mV above the midpoint with 17.4 mV sigma, 46.9 mV at 3 sigma | `make mismatch-slow-hot`, commit 8a05719, schematic |
| Vce of every predriver and output-stage HBT, tail range, at three corners and two crossings | `drive_headroom` on the second cut, schematic |
| vce_max 1.646 V (slow_cold), 1.628 V (fast_cold), 1.581 V (typical) while switching; swing 1.717 V at fast_cold; power 270 mW | signoff run of commit 202c8e5, core extracted |
| vce_max 1.649 V and 1.645 V at the high-rail cold crossings | `make crossed`, commits 8a05719 and 0d09863, schematic |
| gain near balance 4.1 mV per mV, tail 0.447, 0.407 and 0.323 V in hold, outer and middle (typical) | review of the first cut, case C1 |
| floor and code-1 levels, volts per bias step | `outstage_steps` on the second cut, schematic |
| every third-cut figure | hand estimate from the kit's npn13G2, rppd and rsil model parameters |

## Questions for the review

1. Does the offset model (area mismatch scaling both IS and RE) hold for the kit's
   mismatch library, and does it really reproduce the 21.6 mV held split?
2. Is the data path's offset at the switch input (about 4.3 mV at slow_hot) right? It is
   now the largest term in the calibration error.
3. Check the full-steering drive at the slow-device, fast-passive crossing (258 against
   261 mV) and what the off-side share does to the swing in data there.
4. Rework the slow_cold stack with self-heating: does the tail stay above 0.18 V in the
   middle state, and does the switch keep 0.5 V at code 31?
5. Does a 1.7 times slower tail settle the middle later at the sampling instant, at
   typical and fast_cold?
6. Is the hold sink current (1.55 mA) right at every corner, and do the load currents in
   the middle state agree with it (see "The held state")?
7. Is the idle cascode's lag, rather than its base, the cause of the 85 mV between the DC
   sweep and switching at slow_cold?
8. Does the shaped replica offset keep the loaded cascode at 0.537 V at slow_hot over
   process, and how far does it move at the crossings?
9. At the high-rail cold crossings, do the idle cascode and the off switch both stay under
   1.6 V with 3.12 V between them?
10. Does anything here need a row that is not listed above, for example the new offset
    circuit's start-up from ramped rails?

The review of this plan (design review, cases E1 to E4) found the replica offset unable to
reach zero in the cold, the slow_hot mismatch budget missing each target's systematic
error, the hold-sink cascodes loading the predriver's outputs and the tail's slower
settling after outer entries. The plan is not built until those are answered.

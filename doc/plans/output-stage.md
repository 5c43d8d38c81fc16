# Output stage and predriver, second cut

The second cut keeps the cascoded current switch with 50 ohm rsil back-termination and
changes what feeds it. The DAC currents now follow the back-termination, so a code step
moves the output by a nearly fixed voltage at every corner. The iref entry and every
bias-DAC cell sit at the Vds of the diode they copy. The mod DAC covers both crossings,
the range floor sits half a step under the lowest target, and the hold state is set up
to match the data mean.
The plan was reviewed before it was built, and the findings and what we did with them
are under "Review of the plan". Figures below are schematic simulation with estimated
wire loads unless a row says otherwise.

## The design

1. A new reference in the output stage turns a copy of iref into a voltage on rppd and
   puts that voltage across an rsil replica of the back-termination. Every DAC cell and
   cascode-base replica is mirrored from that current, so Rbt times a cell current
   follows rppd (0.91 to 1.12 of typical) instead of rsil (0.79 to 1.40).
2. The iref entry and the cell mirrors are matched in Vds. The entry diode sits under an
   HV cascode exactly like its copy. The bias cells' cascode gate line is set by a
   replica of the 1 mA reference diode that is forced to carry a fifth of the reference
   current, so it settles at that diode's Vds and so do the cells.
3. The mod DAC gives 11.2 mA plus 0.56 mA a step at typical. That covers the hot
   crossing, where rppd is high, down to the cold one, where it is low.
4. The standing current falls from 0.3 to 0.05 mA, the half-step cell of each arm is
   gated off at code 0, and the trim aims 1 % under 1.6 Vpp. Together they keep the
   range floor half a step under 420 mV.
5. In hold, three of the five hold-pair instances a side collect from the predriver
   loads, so the drive lines, the switch emitters and the mod DAC's Vds sit where they
   sit on average in data.
6. Each cascode base gets about 2 pF of MIM instead of 8 x 8 um, and its follower is sunk
   by 1 mA instead of 0.4 mA through ten emitters, to hold the base while the cascodes'
   base charge lands. The generator's replica goes from 7 to 9 x Rbt and its offset
   cell from 0.1 to 0.01 mA, so the loaded cascode keeps 0.5 V at code 31 at slow_hot
   and the idle one stays under 1.6 V at code 0 in the cold.
7. The cascode-gate follower's collector resistor goes from 500 to 700 ohm for the
   high-rail crossing.
8. The predriver's data-pair bases sit 0.25 V above the input followers' emitters. A
   0.2 mA HV PMOS source drives 1.25 kohm of rppd into the follower emitter, with a MIM
   capacitor across it for the edges, and the follower loads take the extra 0.2 mA.

Three changes of the reviewed plan were not built: the degenerated switch pair, the
cascoded mod DAC and the raised rail. The review showed that the rail has no room for
them at slow_cold (D2, D3), so they wait for a rail that does. The hold pair is not
lifted, because with three instances a side on the loads it has only 0.7 V at slow_hot.

### Ports

The ports of `predriver` and `outstage` do not change. The trim's constants change
(0.05 mA standing, 1.585 V target), and its Rbt readout is now a relative figure.

## Reference that tracks the back-termination

| Device | Job | Value at typical |
|---|---|---|
| xmpvx, HV PMOS on the doubling mirror | copy of iref | 0.1 mA |
| xqvx, HBT diode Nx=1, over xrvx (rppd) | sets Vx + Vbe | Vx = 0.45 V on 4.5 kohm |
| xqvf, HBT follower Nx=10, emitter on xrvf (rsil) | puts Vx across 9 x Rbt | 1 mA on 450 ohm |
| xqvc, HBT diode Nx=10 in the follower's collector | keeps the follower's Vce near 0.9 V | |
| xmpvt, xmpout, HV PMOS mirror | feeds the lifting diode and the reference diode | 1 mA |
| xmcout, HV PMOS on the same mirror | feeds the cascode-gate stack | 0.2 mA |

Diode and follower run at 0.1 mA per emitter, so their Vbe cancel and the follower's
emitter sits within 1 to 9 mV of Vx at every corner. The reference has no loop and no
zero-current state. A pd switch pulls the new PMOS gate to vcc like the other mirrors.

The entry is the one loop. iref flows through the HV cascode into the LV diode, whose
gate is driven by an emitter follower from the cascode's drain. A 0.5 pF MIM capacitor
on that drain makes it the dominant pole, with the loop crossing near 0.5 GHz and the
follower's emitter pole near 4 GHz. The `outstage_entry` testbench starts the block from
ramped rails and then steps iref by 10 % up and back down.

| Corner | Gate above 0.1 V after the rails start (ns) | Overshoot (%) | Undershoot on the way back (%) | To 90 % (ns) |
|---|---|---|---|---|
| typical | 5.0 | 0.03 | 0.09 | 1.14 |
| fast_hot_low | 4.2 | 0.03 | 0.07 | 1.27 |
| slow_cold | 5.7 | 0.03 | 0.09 | 1.23 |

The response is first order at all three, so the loop has ample phase margin.

| Corner | Entry less copy, Vds (mV) | Bias cell less reference diode, Vds (mV) | Volts per bias step (mV) |
|---|---|---|---|
| typical | 1.8 | -15 | 20.0 |
| slow_hot | 4.6 | -33 | 21.6 |
| slow_cold | 8.5 | -24 | 21.2 |
| fast_cold | -3.4 | -7 | 18.3 |
| fast_hot_low | -1.3 | -7 | 18.7 |
| fast_devices_slow_passives | -1.5 | -6 | 22.9 |
| slow_devices_fast_passives | 3.0 | -21 | 17.6 |
| slow_cold_high | 2.8 | -20 | 21.6 |

The review measured 146 mV between entry and copy and up to 210 mV between the
reference diode and the cells at the hot crossing. The step follows rppd to within a few
percent, and the bias DAC keeps its 0.4 mA step at typical.

The mod DAC cells still sit at the switch emitters, which move with the drive and not
with the reference diode's Vds, so the mod current keeps an error of about 10 % across
the corners. The wider mod range covers it.

## Swing and trim

The swing is 2 x Rbt x Imod. The trim picks the mod code whose estimated swing is
nearest 1.585 V, which puts the trimmed swing between 1.555 and 1.615 V with a step of
about 3.8 %. The DC rule is unchanged: the bias step and the standing current scale
together, so the Rbt readout and the Imod estimate err by inverse factors and the swing
estimate does not.

| Corner | Mod code | Swing at code 0 (V) | Swing at code 15 (V) | Swing at the trimmed code (V) |
|---|---|---|---|---|
| typical | 7 | 1.195 | 2.005 | 1.573 |
| slow_hot | 6 | 1.269 | 2.122 | 1.610 |
| slow_cold | 8 | 1.159 | 1.928 | 1.571 |
| fast_cold | 9 | 1.132 | 1.908 | 1.599 |
| fast_hot_low | 8 | 1.168 | 1.972 | 1.597 |
| fast_devices_slow_passives | 2 | 1.456 | 2.456 | 1.588 |
| slow_devices_fast_passives | 13 | 1.012 | 1.692 | 1.602 |
| slow_cold_high | 6 | 1.259 | 2.104 | 1.598 |

These come from the `outstage_steps` testbench, which holds the predriver and steps the
codes in a transient from ramped rails. They are held-state figures. The swing in data is
the channel bench's.

## Range floor and top

The lowest calibrated level is Rbt x (Imod/2 + standing), because the half step stays
off at code 0. The top is Rbt x (Imod/2 + 31.5 steps + standing). A 420 mV target needs
the floor at least half a step under it, so that the search can still settle at code 1
with `half` when the arm sits a little low.

| Corner | Floor (mV) | Floor limit, 420 less half a step (mV) | Code 1 with half (mV) | Top (mV) |
|---|---|---|---|---|
| typical | 396.3 | 410.0 | 426.1 | 1025 |
| slow_hot | 406.1 | 409.2 | 438.0 | 1084 |
| slow_cold | 395.7 | 409.4 | 427.3 | 1059 |
| fast_cold | 402.2 | 410.8 | 429.6 | 977 |
| fast_hot_low | 402.0 | 410.6 | 429.9 | 990 |
| fast_devices_slow_passives | 400.4 | 408.5 | 434.6 | 1119 |
| slow_devices_fast_passives | 402.8 | 411.2 | 429.0 | 954 |
| slow_cold_high | 402.6 | 409.2 | 434.7 | 1079 |

The tightest margin is 3.1 mV at slow_hot, where the trimmed swing came out 0.6 % over
1.6 V. The top clears 900 mV by at least 54 mV.

## Headroom

The `drive_headroom` testbench runs the `outstage_dc` states (trimmed mod code and its
neighbours, bias codes 0 and 31 on either arm, both `half` levels, the three symbols and
hold) on the predriver and output stage together and reads the Vce of all 69 HBTs at
the end of each 4 ns state. The table gives the least and greatest Vce of each group.

| HBT | slow_hot | slow_cold | fast_cold |
|---|---|---|---|
| predriver input followers xqip, xqin | 0.754 to 1.140 | 0.843 to 1.232 | 0.838 to 1.229 |
| predriver data pair xqdp, xqdn | 0.763 to 1.221 | 0.992 to 1.444 | 0.843 to 1.351 |
| predriver hold pair xqhp, xqhn | 0.700 to 1.144 | 0.998 to 1.380 | 0.865 to 1.251 |
| predriver output followers xqfp, xqfn | 1.158 to 1.411 | 1.168 to 1.420 | 1.251 to 1.533 |
| rail shunt xqdrop, xqrail; hold base xqhb | 0.751 to 1.261 | 0.820 to 1.296 | 0.834 to 1.380 |
| output cascodes xqcp, xqcn | 0.537 to 1.335 | 0.696 to 1.561 | 0.740 to 1.544 |
| switch pair xqsp, xqsn | 0.738 to 1.432 | 0.693 to 1.319 | 0.863 to 1.481 |
| cascode-base followers xqbp, xqbn | 0.718 to 1.142 | 0.823 to 1.196 | 0.820 to 1.203 |
| cascode-gate follower xqcf | 1.114 to 1.190 | 0.894 to 0.964 | 1.414 to 1.437 |
| reference follower xqvf | 0.717 | 0.528 | 1.041 |
| entry follower xqentry, gate line follower xqline | 0.675, 0.705 | 0.649, 0.651 | 0.877, 0.852 |
| diodes xqvx, xqvc, xqlift, xqcd | 0.718 to 0.753 | 0.824 to 0.854 | 0.810 to 0.840 |
| switch emitters (V) | 0.291 to 0.375 | 0.186 to 0.266 | 0.351 to 0.454 |

At the crossings the same sweep gives the following extremes.

| Crossing | Least Vce | Greatest Vce | Switch emitters (V) | Mod code |
|---|---|---|---|---|
| fast_devices_slow_passives | 0.512, loaded cascode at code 31 | 1.433, predriver output follower | 0.321 to 0.440 | 2 |
| slow_devices_fast_passives | 0.764, gate line follower | 1.580, idle cascode at code 0 | 0.304 to 0.367 | 13 |

The first cut had 0.216 V on an output cascode at the first of these and 1.667 V on the
cascode-gate follower at a high-rail crossing, which now has 1.284 V.

The loaded cascode at code 31 is the low end at slow_hot and the idle cascode at code 0
the high end in the cold, and the generator is set between the two. The reference
follower at slow_cold is the next-lowest device, with 28 mV to spare. These are DC
figures. The channel's headroom bench adds the states in data at speed.

At slow_cold the switch emitters sit at 0.19 to 0.27 V, which leaves the mod DAC cells
at the edge of saturation. The trim takes up what they lose, but it is the reason the
cascoded DAC and the degenerated pair were not built.

## Held level

The first cut held both drive lines at their high level, so the switch emitters sat about
40 mV above their data mean and the uncascoded mod DAC sank more current in hold than in
data (13 to 16 mV on both arms). In hold, three of the five hold-pair instances a side
now collect from the loads, so each load carries 1.2 mA as it does in the middle state,
and the switch emitters sit at their data mean.

The drive testbench at typical holds the output stage for 10 ns from ramped rails and
then runs data. Its held level came out 32.7 mV under the data mean, the other way from
the first cut, with both drive lines at the middle state's 1.174 V in hold and the
switch emitters at 0.357 V. The hold starts only 8 ns after the rails, inside the
thermal settling that the review of the first cut measured at about 5 ns, so this figure
is not yet a steady-state one. The wake-up bench, which reads cal_error in steady
state, is the check that counts.

## Middle level and ripple

With a clean symbol source the first cut's middle sat within 9 mV of centre and its ripple
was 2 % of the level spacing. The channel's 74 mV offset and 0.21 to 0.26 Vpp of ripple
come from the adder's glitch (latch B switching 1.5 ps before y) magnified by the switch
pair's gain near balance, about 4.1 mV per arm for each mV at its input. Latch B's
alignment with y is being done in the encoder, and the middle-level and ripple limits
rest on it.

Every offset in the budget belongs to a differential pair, so it moves the two arms in
opposite directions and the differential middle by twice the per-arm figure. With the
first cut's 12 mV sigma per arm, three sigma of the middle is 72 mV against the limit of
40 mV (5 % of 0.8 V). More instances in the switch pair and followers and a degenerated
pair would bring it to about 30 mV, and they wait for the rail (see "Review of the plan").

The channel bench (schematic) gives these figures for the second cut with the coding
core of the present main line, where latch B is not yet aligned.

| Corner | Mod code | Errors | Eyes, upper and lower (%) | Swing (V) | Middle offset (%) | Middle ripple (%) | Open share (%) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 7 | 0 | 86.9, 89.5 | 1.612 | 9.4 | 38.8 | 56 | 270 |
| slow_hot | 6 | 0 | 74.6, 74.8 | 1.534 | 3.7 | 32.1 | 38 | 217 |
| slow_cold | 8 | 0 | 84.6, 86.8 | 1.585 | 7.6 | 39.2 | 50 | 240 |
| fast_cold | 9 | 0 | 88.4, 87.8 | 1.677 | 14.4 | 41.3 | 75 | 325 |
| fast_devices_slow_passives | 2 | 0 | 76.9, 78.9 | 1.562 | 5.5 | 33.7 | 42 | 238 |
| slow_cold_high | 6 | 0 | 85.8, 88.0 | 1.636 | 8.5 | 41.8 | 53 | 281 |
| slow_devices_fast_passives | 12 | 0 | 90.1, 91.0 | 1.566 | 9.5 | 35.2 | 67 | 303 |

The channel bench stopped at fast_hot_low with 'timestep too small' in a comparator
sense follower 6.6 ns into the trim, so that crossing has no row.

The middle offset at typical is 75 mV, the same as the first cut's 74 mV, and the ripple
is 32 to 42 % of the spacing against the limit of 15 %. Neither improved, as expected
while the adder's glitch and the undegenerated pair's gain are unchanged.

## Power

| Block | Change | Current at typical |
|---|---|---|
| outstage, vcc | new reference 1.3 mA, generator followers 2 x 0.6 mA more, standing 2 x 0.25 mA less | 35.7 mA |
| predriver, vdd | lift sources 2 x 0.2 mA | 22.6 mA |

The block currents come from the drive testbench at typical in data, 174 mW for both
blocks. The channel takes 270 mW at typical against 650 mW.

In power-down the entry follower's base is pulled low, the new PMOS mirrors are switched
off like the others, and the reference draws no current. The power-down deck gives
45.8 uA for the whole channel at slow_hot (100 C) against 200 uA.

## Review of the plan

The plan was reviewed before it was built, by hand at the four corners and two crossings
and with short DC runs of the first cut. Every finding was accepted.

| Case | Finding | What we did |
|---|---|---|
| D1 | The DAC error at the crossings comes from two NMOS Vds mismatches, the iref entry diode against its copy and the 1 mA reference diode against the cells, and the plan kept both. The same error shows at the normal corners in the trim's Rbt readout. | The entry diode sits under an HV cascode like its copy, and the bias cells sit at the reference diode's Vds through the replica in the cascode-gate stack (see "Reference that tracks the back-termination"). The HV cascode on the doubling mirror was not added. The mod cells stay at the switch emitters, and the mod range was widened to cover them. |
| D2 | The 5.9 kohm multiplier raises the drive by 20 to 50 mV, not 80 mV, because the feed PMOS loses current as the rail rises. | The raise was dropped together with the cascoded mod DAC it was for. The emitter window is now taken from the DC sweep of both blocks (see "Headroom"). |
| D3 | At slow_cold the rail cannot reach 2.56 Vbe under a feed from 2.375 V, so the switch emitters sit near 0.2 V and a cascoded mod DAC has no room. | The mod DAC stays uncascoded and the switch pair undegenerated. The sweep confirms the finding, with the emitters at 0.19 to 0.27 V at slow_cold. The held level is handled in the predriver instead (see "Held level"). |
| D4 | The offsets the plan counts move the two arms in opposite directions, so the differential middle moves by twice the per-arm figure. | The middle-level budget carries 2 x 3 x sigma per arm (see "Middle level and ripple"). Latch B's alignment with y is a precondition of the middle-level and ripple limits, and it is being done in the encoder. |
| D5 | The plan's ripple estimate reaches 0.13 Vpp against 0.12 Vpp while latch B is not aligned. | As D4. |
| D6 | With the half step gated off at code 0, a 420 mV target settles a whole step low at slow_hot, which overruns the quantisation allowance. | The floor sits at least half a step under 420 mV at every corner and crossing, with 3.1 mV to spare at slow_hot (see "Range floor and top"). The trim aims 1 % under 1.6 Vpp and the standing current is 0.05 mA. |
| D7 | Mod DAC cells on nref cannot reach 5 uA/um, so their saturation at ss and the gate-load figure were not supported. | With the mod DAC uncascoded its cells stay at 10 uA/um on nref. Its width falls from 2100 to 1960 um, so nref carries less gate than in the first cut. |

## Figures behind this plan

| Figure | Source |
|---|---|
| Vds of the entry, its copy, the reference diode and the cells; volts per step; swing at codes 0 and 15; floor and top | `outstage_steps` at every corner and crossing, schematic |
| entry loop step response | `outstage_entry` at typical, schematic |
| Vce of every HBT of both blocks over the DC states | `drive_headroom` (the `outstage_dc` states), schematic |
| held level against the data mean, block currents | `drive` at typical, schematic |
| errors, eyes, middle offset and ripple, swing in data, power | channel bench, schematic |
| power-down current | power-down deck at slow_hot, schematic |
| first-cut figures | review of the first cut, schematic |

## Risks and open points

- The mod current still depends on the switch emitters' level. A rail that moves the
  emitters moves the trimmed code.
- The idle output cascode runs at 17 uA an instance at code 0. The kit's self-heated HBT
  model has failed near zero current, so the wake-up transient must be watched there.
- The degenerated switch pair and the cascoded mod DAC need a rail that regulates at
  slow_cold. A rail of two Vbe plus a fixed voltage, fed by a wider PMOS, is the
  candidate.
- The wake-up bench stopped in its own trim step on this cut, so cal_error, the floor's
  use at 420 mV and the nref settling with the new reference are not yet shown.
- The held level's only figure so far is the drive testbench's, which is not read in
  steady state.
- The Vce figures are DC. The channel's headroom bench, which adds data at speed, was not
  run on this cut.
- The middle-level and ripple limits are not met at any corner run and wait for latch B's
  alignment.

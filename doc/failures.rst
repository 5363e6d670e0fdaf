.. ---------------------------------------------------------------------------
.. failures.rst      design failures met and their fixes
.. ---------------------------------------------------------------------------

Design failures
===============

Each note gives the failure as it was seen in simulation, its cause and the
fix now in the design. All were met on schematic netlists, in `signoff sim
signoff/ruttrimsense.toml BENCH --corner CORNER` runs of the bench named in
brackets, or in the error budget (`make budget`) where a note says so. The
logs of the runs that showed a failure were not kept. A figure for the
design as it now stands, where a note gives one, is from the whole sign-off
run given in the README's results section (Results).

Sense core
----------

Trim settling at ss_cold
   [trim_settle, trim_loop] The trim settling error at ss_cold was 1.64 mV
   against the 1 mV limit. The
   0.3 um trim switches sat near threshold on both devices at 1.08 V and -40 C,
   so their resistance stretched the trim time constant. They are now 0.8 um,
   which gives 0.61 mV with a phase margin of 68.5 degrees or more. The
   narrow switch is kept as a planted fault.

Equalizer too weak at ss_cold
   [a first-cut sense-core bench, not kept] The equalizer left 150 mV between BL and BLB at ss_cold, because its gate
   is only VDD/2 above VBLP. The shorting device is now 16 um and the two
   precharge devices 4 um, which leaves about 32 mV. The trim stores what
   remains, and the error budget carries the common-mode part as a signal loss.

Equalizer charge injection
   [a first-cut sense-core bench, not kept] As EQ fell, the channel and
   overlap charge of the 24 um of equalizer moved both bitlines by about
   -43 mV at ff_hot. The trim stores the
   difference, but the common-mode step moved the charge-sharing start and
   cost signal. Dummy devices with source and drain on each bitline, driven by
   eq_b, now take the charge back and leave under 10 mV.

Offset budget without the untrimmed devices
   [error budget] The first offset budget held only the trimmed pair. The
   set devices and
   the restore latch are untrimmed and act on the bitlines, so the budget now
   carries the set pair referred to the input (about 2 mV) and the latch's
   3 sigma offset, which is compared with the weakest bitline signal. The
   offset bench judges each trial at the restored bitlines, with mismatch in
   every device.

Metastable bisection trial
   [offset] The offset search stopped on a trial whose bitlines had not
   restored. The
   trial nearest the flip point is metastable at the end of the access, as is
   expected in a bisection, so search trials are judged by the sign of
   BL - BLB. The directed read still requires a full restore.

Trim settling after the smaller equalizer
   [trim_settle at ss_cold, schematic] With the equalizer's short device cut
   to 6 um, the bitline split was still 38 mV and moving at EQ fall, and the
   trim ended 1.01 mV from its trip point against the 1 mV limit. With a
   10 um short device and EQ slowed to a 0.6 to 1.3 ns edge (see Held pair
   input past its rail) the error was 1.016 mV, because the slow fall ate
   into the trim window after EQ. EQ is again driven by kit inverters with a
   0.15 ns edge (0.95 mV), and the trim switches are back at their first-cut
   0.8 um (0.37 mV).

Held pair input past its rail
   [cycle at 1.32 V] A write that held the pair as a latch from its first
   half tick (change E1 as planned) started the next write with each pair
   input a rail away from its bitline, and the EQ step drove the inputs to
   1.56 V and -0.21 V. lv_stress reached 1.68 V at fs_hot, 105 C, 1.32 V,
   against its 1.5 V row. A slower EQ edge (0.6 to 1.3 ns, through a kit
   high-ohmic resistor) gave 1.57 V at best. A write now trims while EQ
   moves the bitlines. That gave 1.52 V at ss_cold, 105 C, 1.32 V, from the
   write's own bitline swing against an input held at the rail by the
   scaled 0.55 um cross-couple switches. The cross-couple switches are
   back at 1.0 um (1.485 V), and a write also trims in its last half tick
   (review finding G1), so the next access starts at the trip points. A
   write now holds the pair from its first half tick and trims only at its
   end, so it no longer regenerates from the trip points with no signal.

Bitline signal at ss_cold after narrowing the equalizer
   [hold, crossings] With a 6 um short device and 1.5 um precharge devices,
   the read of a 0 after a read of a 1 gave 44 to 56 mV at ss, -40 C and
   1.08 V against the 60 mV limit, because the equalizer left 60 to 66 mV
   of the previous split at EQ fall. The 10 um short device with the fast
   EQ edge gives 102.7 mV at ss_cold and 86.7 mV at the crossing of ss
   devices with bcs capacitors (schematic). The case is kept as the
   project row bitline_signal_cold.

Offset budget summed at 3 sigma
   [error budget] The budget added every offset term at 3 sigma and gave
   6.6 to 7.7 mV for the first-cut pair, over its own 6 mV, while the
   offset bench measured 2.3 to 2.8 mV. It now adds the history term to
   the quadrature sum of the independent 3-sigma terms (residual,
   injection, set pair).

Planted trim-switch fault no longer caught
   [trim_settle with the narrow_trim_switch patch] Once the trim switches
   were scaled to 0.45 um with the pair, the planted slip to 0.3 um gave
   0.60 mV at ss_cold, so trim_startup no longer failed on it. With the
   drawn core in the column, a patch to the schematic alone no longer
   reached the simulated netlist. The patch now sets the switches back to
   0.8 um in both the schematic and the layout script, and the fault's
   build redraws the core, so the extracted netlist carries the slip.

Trim settling on the drawn core
   [trim_settle and offset at ss_cold, extracted] On the extracted core the
   trim ended 7.05 mV from its trip point at ss_cold (0.37 mV on the
   schematic), and the offset after trim was 23.3 mV (30 samples, mean
   near 16 mV). Three attempts were made, each run with `signoff sim
   signoff/ruttrimsense.toml offset trim_settle --corner ss_cold`.

   1. A routing pass that separates the pair's inputs from its outputs
      (see Pair slow on the first drawn core). It left 12 fF of wiring on
      each pair net, and the figures above are for this layout.
   2. Trim switches of 2.0 um in place of 0.8 um. At ss_cold both switch
      devices sit near threshold at the trip point, so the switch, not the
      inverter, set the trim time constant. trim_startup fell to 0.31 mV,
      and the pair's own history in the stored trip points from 15.7 mV to
      under 2.3 mV. The offset was still 13.8 mV, a mean near 7.6 mV and a
      sigma of 2.1 mV. Trial runs on a copy of the extracted netlist
      showed the rest of the mean to follow the previous read: 6.6 mV
      after a read of 0 and -1.2 mV after a read of 1 with nominal
      devices. The equalizer left 7 to 12 mV of the previous split at EQ fall.
      The trim stores that split at the pair's inputs, but the restore
      latch, which is untrimmed, sees it on the bitlines, and at ss_cold
      the pair has moved the bitlines too little by the time the latch is
      enabled. In trial runs 3.2 and 4.0 um switches settled worse (1.0 and
      1.4 mV). The 2.0 um switches raise the read of a 0 on the energy
      bench from 1.48 to 1.496 pJ at tt.
   3. EQ held for one more half tick (0 to 4 in place of 0 to 3), which
      costs no energy. A wider short device did as well in trial runs but
      adds about 20 fJ, which the access energy no longer has. The offset
      is now 10.4 mV at ss_cold and trim_startup 0.85 mV, with two half
      ticks of trim after EQ.

   The error budget carries neither the drawn wiring nor the split that
   the latch sees, so it did not predict this case. The core has since been
   redrawn (Redrawn sense core below).

Pair slow on the first drawn core
   [sense at ss_cold, extracted] The first layout's pair resolved in 3.2 to
   3.7 ns at ss_cold against 1.26 ns on the schematic, because its pair nets
   carried long Metal4 trunks. A routing pass that separated the pair's
   inputs from its outputs brought it to about 3 ns. The redraw removes the
   trunks (Redrawn sense core below).

Split left by the equalizer on the drawn core
   [sense_core_read at ss_cold, extracted] With a 10 um short device the
   drawn core's second read began with 35 mV of the first read's split, and
   a -15 mV step was read as 1, because the untrimmed latch decided before
   the slow pair. Wider precharge devices made it worse (82 mV), since they
   lift the low bitline faster than they lower the high one. A 16 um short
   device with 2 um precharge devices leaves 5 mV.



Redrawn sense core
------------------

The core was redrawn at the 18.4 um column pitch by the layout rules of
the Ruttrimsense column architecture, Section 6. These notes come from
`make layout` (the pair-net table), `signoff run signoff/sense_core.toml`,
and `signoff sim signoff/ruttrimsense.toml BENCH --corner CORNER` runs on
the column with the extracted core, and from trial runs on copies of the
extracted netlist, which were not kept.

Pair wire set the gain
   [offset at ss_cold, nominal] The first drawing of the redraw put 16.5 fF
   on each pair input and 18.8 fF on each output, so k was 0.46, the gain
   at the trip point 6.2 and the nominal offset 11.3 mV. The tracks were
   0.5 um apart, the inputs coupled to their own outputs, and the
   generator's via stacks put 0.24 fF between the drain and source of every
   switch. The switches are now chained on Metal1 with partial contacts and
   no vias (0.05 fF across each), and the pair channels are wider, which
   gives 9.1 fF on each input and 12.6 fF on each output.

Coupling across a device row
   [make layout] The extraction couples a track to the first track beyond
   a row of devices when no metal of the same layer lies between them, so
   xt saw 0.18 fF of TRIM against 0.04 fF on xc. Rail tracks on Metal3 now
   shield every pair and bitline track from the control lines.

Crossed control couplings
   [make layout] With true and complement swapped between the n and p
   halves, yt coupled 0.73 fF to TRIM_B against 0.37 fF on yc. The control
   tracks now lie nearest the switch rows, so that every output stub passes
   them alike.

Split trim fingers
   [trim_settle at ss_cold] The common-centroid rows split each 2.0 um trim
   switch into two 1.0 um fingers, which conduct about a quarter less near
   threshold at ss and -40 C (1.17 against 1.58 uA for the NMOS in a DC
   run). The trim ended 1.30 and 2.13 mV from its trip points against the
   1 mV row. Two 1.3 um fingers a side (2.6 um) give 0.66 mV.

Split equalizer short
   [offset at ss_cold, nominal] A 16 um short device drawn as four 4 um
   fingers added about 6 mV of offset at ss_cold, because the split that it
   leaves at EQ fall rises steeply as its fingers narrow. It is drawn as two
   8 um fingers.

Bitline neighbours
   [make layout, offset at tt] BL and BLB passed different nets in the
   lower channels (BL to the latch sink 3.09 fF against 0.79 fF on BLB),
   which gave -1.17 mV at tt without mismatch. The bitline tracks now lie
   between rails, and the latch contacts are ordered so that BL and BLB see
   the same neighbours (-0.23 mV).

Bitline wire and access energy
   [energy at tt] The redraw's dense full-width tracks and bitline tracks
   in four channels gave 69 and 71 fF of wire on BL and BLB, and the worst
   access rose to 1.596 pJ against the 1.5 pJ limit. Trials that removed
   parts of it gave 1.66 fJ for every fF between BL and BLB. Partial
   contacts on wide fingers, one stub a contact group, rails 1 um off the
   bitline trunks, bitline tracks that end at their last contact, and the
   latch drains innermost and outermost bring BL and BLB to 27.3 and
   25.7 fF with 4.1 fF between them, and the worst access to 1.499 pJ with
   the 2.6 um trim switches.

Mixed pair channels
   [make layout] Trim and set rows facing cross-couple and inverter rows,
   so that each pair net had tracks in two channels, gave 14 to 18 fF on
   every pair net and 3.5 to 4.7 fF from each input to its own output,
   because sidewall coupling between neighbouring wires dominates the
   extraction (0.15 fF/um at 0.3 um). It was not kept.

Track table short
   [signoff run sense_core, LVS] The script's track table was keyed by
   channel alone, so a net with two tracks in one channel was always
   reached on the last one, and BL was shorted to VSS. It is keyed by
   channel and net.

Track ends at vias
   [signoff run sense_core, DRC] Metal3 track ends less than 0.145 um past
   their last via failed M3.c1 twice. They now end clear of it.

Nominal offset of the redrawn core
   [offset --samples 0 at every corner] The nominal offset is under 1 mV at
   tt, ff_hot, sf_cold and fs_hot (0.87 mV), and missed at ss_cold after
   three attempts.

   1. The first redraw: 4.30 mV at ss_cold (k 0.61, gain 7.0, history
      term 3.2 mV), 0.55 mV or less elsewhere.
   2. Trim switches of 2.6 um, so that the trim settles from the previous
      rails: 2.50 mV.
   3. The bitline section and the latch drains above: 2.22 mV. A latch
      head of 6 um in place of 8 um gave 2.07 mV but raised the offset
      spread (Offset spread at ss_cold), and was not kept.

   Trials on copies of the extracted netlist show the cause. With every
   wire capacitor of the two output nets removed the offset is 0.23 mV and
   the gain 17, and with half of it the trim settles to 0.98 mV. The
   outputs carry 12.6 fF of wire against about 9 fF of devices, so at
   ss_cold the pair has split the bitlines by only about 160 mV when the
   untrimmed latch is enabled, and the latch shares the decision. The
   attempts to shorten the output tracks within these floorplans saved
   under 1 fF. The warm corners' 0.87 mV is about 0.6 mV more than the
   first redraw read there, from the bitline section or the moved rails,
   which was not isolated.

Offset spread at ss_cold
   [offset, 30 samples, and make latch-share] The offset after trim meets
   its 12 mV row at every corner, but its sigma misses the 2 mV stretch row
   at ss_cold, and |mean| + 3 sigma misses the 6 mV aim there (Results
   gives the CI seed and two more). With mismatch on the restore latch
   alone the sigma is 1.59 mV, and with mismatch on every other device
   1.73 mV, against 2.23 mV with all of it. Three attempts were made.

   1. The first redraw: sigma 2.17 mV, 11.3 mV.
   2. Trim switches of 2.6 um and the bitline section: sigma 2.23 mV,
      8.4 mV. A 6 um latch head, tried for the access energy, raised it to
      2.54 mV and 10.3 mV.
   3. SET held 0.5 ns past LAT_EN rise (a trial of the offset bench's
      control sources on the first redraw, not kept): sigma 2.17 to
      2.09 mV and the latch-only sigma 1.39 to 1.08 mV, with the mean
      unchanged. It would add 0.5 ns to the sense time through the CSL
      gate, which the small gain did not justify.

Latch share at ss_cold
   [offset at ss_cold, 30 and 90 samples, on the bench that drives the core
   as the column does; trials on copies of the extracted netlist] The
   offset after trim at ss_cold was 9.76 mV on seeds 1 to 30 and 10.32 mV
   on seeds 1 to 90, with 11.30 mV on seeds 61 to 90, 0.7 mV from the
   12 mV limit. With no signal after a read of 0 the pair's outputs were
   11 mV apart when LAT_EN rose and the bitlines 4.4 mV, so the untrimmed
   latch and the column select still shared the decision. Trials with the
   same draws on seeds 1 to 30 gave (nominal offset in brackets, 1.76 mV
   before):

   - latch head 1.5 times as wide: 9.84 mV (1.92 mV); latch foot half and
     1.5 times: 9.79 and 9.73 mV; set foot twice: 9.51 mV;
   - latch pairs 1.5 times as wide: 8.78 mV; 0.5 um long: 9.67 mV;
   - set devices 1.5, 2 and 3 times as wide: 8.80 mV (1.91 mV), 8.41 mV
     (1.90 mV) and 8.09 mV (2.05 mV); twice, with latch pairs 1.5 times as
     wide: 7.92 mV.

   The set devices are now 2.0 um. They put the pair's decision on the
   bitlines before the latch is enabled. Three times raised the nominal
   offset by 16 %, and wider latch pairs load the bitlines and were not run
   on the energy bench against the 1.40 pJ row. With the same draws over
   seeds 1 to 90 the offset went from 10.32 to 8.86 mV and its sigma from
   2.69 to 2.15 mV. The redrawn core's extraction lists its devices in
   another order, so each sample draws differently there: 9.86 mV on seeds
   1 to 30, 9.19 mV on seeds 1 to 90, and 8.35 and 7.77 mV on the sample
   sets of signoff's --seed 31 and --seed 61. The 1.0 um set fingers' contact
   strips left a Metal1 notch (M1.b) beside the set dummies, whose straps
   now reach their via spots' edges.

Bitcell
-------

Wordline coupling against a stored 0
   [hold, --at preset=1] The hold bench preset to 90 % of the rail gave
   55 mV for a stored 0 at
   ff_hot against the 60 mV limit. The budget had taken only the overlap of
   the access device, while once it conducts its whole channel charge lands
   on the bitline and the cell. The access device is now 0.5 um wide instead
   of 0.6 um and the equalizer dummies remove the common-mode step, which
   gives 62.2 mV (the README's hold run with --at preset=1).

Presets on the extracted cell
   [hold at ff_hot, extracted cell] The column benches set each cell's
   storage node and the MIM's inner node behind its series resistor,
   because they start from their initial values. In the extracted cell the
   MIM is renamed (x0), and with both the schematic's and the extracted
   name on one .ic line ngspice stopped with an .ic syntax error and gave no
   figure. The presets now name the extracted MIM alone.

Bitline wire counted twice on BL
   [hold at ff_hot, extracted cell] Each drawn cell brings 0.89 fF of its
   own bitline wire, and bitline_load still spans the whole 953.6 um on
   both sides, so BL carries 14.2 fF (16 rows) that BLB does not. The
   signal at ff_hot fell from 73.8 to 71.3 mV, most of it from this. It is
   left until the bitline load is recalibrated from a drawn strip of cells,
   since the load's 0.2 fF/um estimate is itself above the single cell's
   extracted 0.12 fF/um.

Wordline driver
---------------

Slow wordline fall
   [wordline] The wordline fell in 1.8 ns at tt and sf_cold while its
   pull-down was
   driven from the level-shifter node, which rises only through the weak
   cross-coupled PMOS. The pull-down is now driven from the input side through
   an lv device under an hv cascode.

Two-stage hv buffer
   [wordline] A second hv stage behind the level shifter rose in 1.6 to
   1.9 ns at
   sf_cold, because a cascoded NMOS with its gate at VDD gives only about
   40 uA/um there. It was dropped.

Wordline energy
   [wordline] The first driver took 1.09 pJ from VPP for each access at tt,
   most of it
   contention in the level shifter and crowbar current in the output stage
   while its pull-up turned off. The level-shifter loads are now 0.3/1.0 um,
   the cascodes 4 um and the output pull-up 0.4 um, which gives 0.60 pJ with
   the wordline still at 50 % within 0.70 ns at sf_cold.

Level-shifter node below ground
   [wordline at every corner] The largest hv voltage, 3.73 V at VPP 3.6 V,
   is across the gate and source of a cross-coupled load. The select node
   whose pull-down has just released is kicked below ground by the other
   select node's fall through the load PMOS gate and by the input edge
   through the lv pull-down's overlap. Smaller cascodes and loads for
   energy made it worse (190 mV below ground, 3.79 V). Loads of 0.15 by
   0.6 um, with a third of the gate of 0.25 by 1.0 um at the same
   strength, bring it to 0.13 V below ground and 3.75 V. The rest is left,
   since a clamp on the select nodes would slow the wordline.

Narrow cascodes lift a stored 0
   [wordline, hold and cycle at sf_cold] With both level-shifter cascodes
   at 2.0 um, WL fell up to 58 ps later, because the select side's cascode
   turns the output pull-up off and the crowbar lasted longer, so EQ rose
   before the access device was off. The stored 0's signal fell from 92.2
   to 87.2 mV and restore from 97.8 to 96.7 %. Only the select_b cascode,
   which sets the WL rise, is narrowed to 2.0 um.

Stored 0 lifted by the next EQ
   [cycle at ss, 105 C, 1.08 V, VPP 3.6 V] The cycle bench read the cell
   when WL passed 50 % of VPP, while the access device still conducted.
   Read at the next access's EQ fall tick, a stored 0 kept 159 mV (85.2 %)
   after a write and 154 mV after a read, and sf at the same condition kept
   89.4 %. The only pull-down was the cascode with VDD on its gate, which
   at slow, hot devices and 1.08 V let WL fall at 1.45 V/ns, 1.48 ns from
   the driver input to 50 %, so EQ rose with WL still near 2 V. A wider
   cascode (3.0 and 4.0 um) brought the fall to 1.09 and 0.91 ns for 19
   and 43 fJ more an access at tt, beyond the 1.40 pJ row. The output
   stage is now an hv inverter on select_b (a 0.30 um pull-down with VPP
   of gate drive) with the cascoded pull-down cut to 0.6 um as an early
   start, and the select_b cascode at 2.2 um. The fall takes 1.00 ns, the
   worst restore level over 40 conditions is 97.6 %, and the access
   costs 7 fJ less.

Column select
-------------

Floating write stack node
   [cycle at tt, with a probe copy of its deck] The write driver was two
   NMOS in series a side, wen over the data bit.
   With wen low, a falling data bit kicked the middle node 0.25 V below
   ground, which put 1.57 V across the wen device at 1.32 V. Each side is now
   one 3 um NMOS whose gate is wen and the data bit combined in the control
   buffers (nor2b and and2 cells), so there is no middle node.

Write lost at sf_cold
   [a column-select block bench, since removed in favour of checkerboard]
   A write over a latched pair failed at sf_cold with 1.5 um transfer gates
   and 4 um write stacks, which lost to the latch PMOS. With 3 um gates and
   6 um stacks the pair flipped in 0.95 ns. The stacks have since become one
   3 um device a side of the same strength (see Floating write stack node),
   and writes now reach
   the pair before the latch is enabled.

I/O line kick and sense time
   [sense at ss_cold] I/O precharge and equalize PMOS of 0.5 um kick the
   floating I/O lines less far above VDD as they turn off (1.108 against
   1.119 V at CSL rise), which costs about 40 ps of sense time. They were
   first left at 1 um for this, and are now 0.5 um for the access energy
   (Access energy, second closure).

Sequencer and control lines
---------------------------

Write swung the bitlines twice
   [energy] A write sensed and latched the old data first, and the write
   driver then
   overturned the latch, so both bitlines went rail to rail twice. A write
   over the opposite data took 2.30 pJ at tt. Writes now have no set phase
   and open CSL with SENSE, a half tick before the latch, so the latch is set
   by the new data. See Access energy below for the figures.

SET and CSL on one edge
   [sequencer_cosim] SET falls and CSL rises on the same half tick, so equal
   buffer paths left
   no gap between them. CSL is now gated by the SET line itself through a
   kit NOR cell, which gives 0.12 to 0.22 ns.

Sequencer setup at the slow corner
   [flow] The routed sequencer missed setup at the slow corner with the 5 %
   derate. Three attempts on the flow's settings came short. With the
   stock synthesis the slack was -0.75 ns, because ABC's speed script merged
   the row decode of the two clock edges, which are equal as functions, and
   so pulled the request and start logic into the half-period paths. Area
   mapping without Yosys's own ABC pass kept them apart (-0.38 ns), and
   clock-tree buffers of drive 8 and 16 with a 0.2 ns setup margin gave
   -0.17 ns. The path left ran from the tick register through the phase
   decode and the output XOR into a falling-edge register, 1.21 ns against
   the 1.06 ns that the half period leaves. The sequencer now decodes the
   odd half tick's levels a full period ahead into a rising-edge register,
   so that each half-period path is one XOR. Its outputs are unchanged (the
   reset test and the sequencer bench pass as before), and setup is met with
   0.06 ns of slack.

Complement skew
   [sequencer_cosim] Complement pairs built from an inv_1 against a lone
   inv_1 were 24 ps apart
   at tt and 40 ps at ss_cold. An inv_4 first stage brings them within 8 ps.

Column model
------------

These notes come from `signoff sim signoff/ruttrimsense.toml model` runs at
one corner and from copies of their decks.

Schematic pair without its wire
   [sense with --schematic, and the extracted sense run] The schematic sense
   core resolved in 1.30 ns at ss_cold where the extracted one takes 2.97 ns,
   and its sense time was 3.7 ns against 4.9 ns. The pair's nodes carry 13 to
   15 fF of wire each in the drawn core, and the schematic has none since it
   lost its estimated wire loads when the core was drawn. The model's block
   runs therefore add the extracted capacitance of every net of the core,
   grounded, inside the schematic blocks. On a copy of the column deck this
   brought the schematic to 3 to 5 % below the extraction on both figures.

Resolve fit from injected steps
   [copies of the model bench's resolve deck at ss_cold] The first resolve
   run stepped the bitline through a MIM capacitor at the wordline tick. Its
   fit, taken at the sense bench's splits, gave resolve times 9 to 18 %
   below the extracted column, because a step reaches the pair
   about 0.5 ns before charge sharing from a cell does, so the open-loop
   inverters amplify it for longer before SENSE. The resolve run now reads
   two cells preset at VDD and 0.2 VDD through the wordline, which gives
   splits either side of the sense bench's. The model then agreed with the
   column within 7 % at every corner (Results gives the CI figures).

Weak 0 at ff_hot
   [model at ff_hot] A cell preset at 0.25 VDD gave a split of -35 mV, and
   the I/O lines never split by 80 % of VDD. The latch had not yet parted
   the bitlines when CSL rose, so the high I/O line shared its charge with
   a bitline near VDD/2 and stayed at 0.854 V. The resolve run now presets
   0.2 VDD (about -44 mV at ff_hot). A read at the restore floor keeps a
   split of 70 mV or more, where the I/O lines part fully. The planted pair
   fault shows the same at ff_hot and fs_hot on that read, so the model
   bench then leaves the I/O law out, compares the resolve times alone and
   leaves model_agreement unmeasured.

Parameter run stopped by a listed miss
   [make model-params] The target stopped at ss_cold because the offset
   run's nominal row, a listed miss, made signoff sim exit with 1, so only
   the tt file could be rewritten. The target now prints that status and
   goes on, and the parameter writer still fails on any sample that gave
   no figure.

Benches
-------

Directed read on one seed
   [directed_read] The directed read used a fixed seed whose trip mismatch
   fell below the
   20 mV it requires once the inverter sizes moved. The bench now scans seeds
   from 1 upwards for the first sample with at least 20 mV and puts the cell
   on the side that the mismatch works against.

Device stress bound
   [cycle] The first lv stress figure was the widest swing of any lv node,
   taken as
   if every pair of nodes could meet on one device. That gave 2.2 V. The
   cycle bench now takes the largest voltage between the terminals of each
   lv device.

Lost initial data at -40 C
   [cycle at tt, -40 C] The column's operating point failed at -40 C, and
   ngspice then starts the
   transient from its own solution and drops the .ic values, so the preset
   cells read back as 0. The column benches now start the transient from
   their initial values (uic) with every supply at 0 V, and set the MIM
   capacitor's inner node beside each storage node.

Co-simulation time reversal
   In the cycle bench at 105 C and 1.32 V and in the checkerboard at tt,
   ngspice took back a time step after the co-simulated sequencer had already
   run past it, and Icarus reported a time reversal. d_cosim cuts the step
   back whenever the sequencer's output comes more than its output delay
   before the step's end. The sequencer's output delay is now 50 ps, and each
   column bench puts a breakpoint 20 ps after every clock event, so no step
   after an event is longer than that delay. A 20 ps maximum time step alone
   still left reversals in the checkerboard.

Operating point of the column
   The column's operating point failed to converge with its latches, level
   shifters and co-simulated sequencer. The column benches now ramp the
   supplies from 0 V over 2 ns, so the operating point is the trivial one and
   every latch settles in transient before the first access.

Breakpoint edges in the column decks
   [sense at ss_cold] The co-simulation breakpoint source had 1 ps edges,
   which forced 1341 of the sense deck's 5877 time steps below 1 ps. It is
   now a triangle whose first corner falls where the edge did, and the
   checkerboard, cycle and energy decks cap the step at 1 ns like the hold
   deck. Every figure of the checkerboard, cycle, hold, sense and energy
   decks moved by under 0.5 mV, 0.1 ps or 0.3 fJ at the corners run.

Half-width cascode fault with no figure
   [wordline at every corner, planted fault] With the select_b cascode at
   2.0 um, entering it as one 1.0 um finger left the level shifter unable to
   flip at sf_cold, 1.08 V and VPP 3.6 V, so the run gave no figure rather
   than a miss, and a crash is no catch. The fault now enters both
   cascodes as one 1.25 um finger, which misses the wordline delay in 8 of
   20 conditions (2.98 ns at sf_cold).

Budget test that could not fail
   [make test] A test of the control lines' capacitance compared farads
   with pytest's default absolute tolerance of 1e-12, so any difference
   passed. It now compares femtofarads.

Print step as time-step limit
   ngspice caps the time step at the print step when no maximum is given, so a
   1 ms retention deck with a 20 ps print step and the 10 us hold ran for many
   minutes. Each deck now states its print step and maximum step, and the hold
   bench's clock is two pulse trains of set length, so no clock edge falls
   inside the hold.

Offset bench drive and load
   [offset at ss_cold, 30 samples, seeds 1, 31 and 61] The offset bench
   drove the core from ideal phase edges through 200 ohm, without the
   column's control buffers, column select or I/O lines, on lumped kit
   capacitors. A miss of 12.74 mV at ss_cold was reported for the core
   driven and loaded as in the column. The bench now drives the core from
   sequencer outputs with 50 ps edges through 200 ohm into control_buffers,
   loads it with column_select, 50 fF I/O lines precharged as in a read and
   bitline_load with 128 drains a side, and measures a read that follows a
   read of 0. The miss was not reproduced: 9.68, 8.76 and 8.99 mV for the
   three seeds (sigma 2.24 to 2.55 mV, nominal 1.76 mV), against 8.36 mV on
   the former bench. A kit buffer behind each sequencer output, 0.1 ns
   source edges, an idle start and reads judged on the I/O lines at CSL fall
   each left the nominal offset at 1.76 mV. The set devices were then
   widened (Latch share at ss_cold).

Offset bench run time
   [.ci/run on 8 cores] Driven through the control buffers and loaded with
   the column select, the offset bench took 24 s a sample, and CI took
   1406 s against 638 s for the CI run before this bench. The bench now starts at half tick
   14.5 of the first read from nodesets that hold its data, and its
   calibration trials stop at SENSE, which gives 13.7 against 23.6 s for
   the nominal run at ss_cold with the threshold moved by 0.001 mV. CI then
   took 1103 s.

Plot script behind the sense bench
   [make plots] The read plot asked the sense deck for t_one and t_zero,
   which the bench no longer has since it reads four rows, so the target
   failed. It now reads t_first and span.

Access energy
-------------

The energy bench runs a read of a 1, a read of a 0, and writes of a 1 and
a 0 over the opposite data, and integrates every column supply over each
access. Each attempt is recorded with its figures from that bench at tt.
Attempts 1 to 4 are on schematic netlists, and attempt 5 on the column with
the extracted sense core.

.. list-table:: Access energy attempts
   :header-rows: 1
   :widths: 8 42 25 25

   * - Attempt
     - Change
     - Before (pJ)
     - After (pJ)
   * - 1
     - Wordline driver resized (level-shifter loads 0.3/1.0 um, cascodes
       4 um, output pull-up 0.4 um), VPP energy 1.09 to 0.60 pJ an access
     - reads 2.06 to 2.2, writes about 2.75
     - reads 1.61 and 1.70, writes 2.30 and 2.28
   * - 2
     - Writes without a set phase, CSL opened with SENSE
     - writes 2.30 and 2.28
     - writes 1.81 and 1.72, reads unchanged
   * - 3
     - Wordline driver variants on a copy of the wordline bench at tt,
       fs_hot and sf_cold (not kept): output pull-up 0.3 um, loads 0.4 um,
       cascodes 3 um. None of the variants was kept.
     - VPP 0.60 a pulse at tt
     - 0.58, 0.62 and 0.56; the 0.3 um pull-up puts the wordline delay at
       1.12 ns at fs_hot, over its 1 ns row
   * - 4
     - Pair and coupling capacitors at 0.57 of the first cut, equalizer
       24 um of gate in place of 44 um, level-shifter cascodes 2.5 um in
       two fingers and loads 0.25 um, writes that hold the pair from their
       start, EQ slowed through a kit high-ohmic resistor
     - 1.61, 1.70, 1.81, 1.72
     - 1.32, 1.39, 1.27, 1.07, every access under the limit. Not kept,
       because lv_stress reached 1.68 V (see Held pair input past its rail)
   * - 5
     - As 4, with EQ from kit inverters again, a write that holds the pair
       from its start and trims at its end, EQ held to half tick 5 in a
       write, cross-couple and trim switches at their first-cut 1.0 and
       0.8 um, loads 0.15 by 0.6 um, and a 16 um equalizer short device
     - 1.61, 1.70, 1.81, 1.72
     - 1.39, 1.48, 1.34, 1.27 (extracted sense core), every access under
       the limit, the 1.35 pJ aim missed by reads
   * - after 5
     - Trim switches at 2.0 um for the drawn core's trim at ss_cold (see
       Trim settling on the drawn core), not an energy change
     - 1.39, 1.48, 1.34, 1.27
     - 1.41, 1.496, 1.34, 1.28 (extracted sense core, CI run), 4 fJ
       under the limit on the read of a 0

Before attempt 4, a copy of the energy bench at tt, whose column had its
VDD split by block (not kept), gave the share of each supply for one
access. The table gives the range over the four accesses.

.. list-table:: Access energy by supply before attempt 4, tt, schematic
   :header-rows: 1
   :widths: 40 20

   * - Supply
     - pJ
   * - VDD, sense core (inverters at their trip points, restore)
     - 0.61 to 0.70
   * - VDD, control buffers
     - 0.26 to 0.35
   * - VDD, column select and I/O precharge
     - 0.09 to 0.12
   * - VDD, row buffers and level-shifter inputs
     - 0.04
   * - VPP, wordline driver
     - 0.60
   * - VBLP
     - 0.01 to 0.02

The two sense inverters draw about 15 uA each at their trip points from the
start of trim to SENSE, 0.3 to 0.4 pJ of the sense core's share. Halving
their widths with the coupling capacitors was taken through the error budget
only: it saves about 0.18 pJ, but the trim then needs 6 half ticks at
ss_cold against the 5 it has, and the access would still be near 1.6 pJ.

Of the wordline driver's 0.60 pJ, the wordline itself (20 fF of wire, the
cell and the driver's drains) takes about 0.26 pJ at 3.3 V, and the rising
edge 0.39 pJ in all. The wordline, the bitline restore (about 0.22 pJ) and
the I/O line recharge (0.07 to 0.12 pJ) take 0.55 to 0.6 pJ between them.
The level shifter's own switching (about 0.34 pJ), the trim bias (0.3 to
0.4 pJ) and the control buffers (0.26 to 0.35 pJ) take the rest. The first
three attempts showed that resizing alone does not reach 1.5 pJ, which led
to the change of architecture of attempts 4 and 5: a write that does not
sense, so the pair draws its bias only in reads.

Access energy, second closure
-----------------------------

With the drawn bitcell and the first core the worst access, a read of a 0,
was 1.503 pJ at tt. The aim is 1.40 pJ, so that 0.1 pJ of the limit is left
(project row access_energy_margin). A copy of the energy bench at tt whose
column fed each block and each control line from its own source (not kept)
gave the split in the first table for a read of a 0. The kit cells of the
control buffers spent 155 fJ on their own switching against 202 fJ into the
lines they drive, because their first stages had been sized for edges that
the loads do not need.

.. list-table:: Read of a 0 by block, tt, before and after the periphery changes (fJ)
   :header-rows: 1
   :widths: 50 15 15

   * - Block
     - Before
     - After
   * - Control buffers, line and gate load
     - 202
     - 198
   * - Control buffers, kit cells' own switching
     - 155
     - 86
   * - Row buffers (16 buf_1)
     - 24
     - 24
   * - Wordline drivers from VDD
     - 12
     - 12
   * - VPP, level-shifter loads
     - 148
     - 140
   * - VPP, output stage (crowbar and drains)
     - 52
     - 37
   * - VPP, wordline (cell and 20 fF)
     - 259
     - 259
   * - Column select and I/O precharge
     - 88
     - 87
   * - Sense core
     - 558
     - 559
   * - VBLP
     - 6
     - 6

The attempts below were each run on `signoff sim signoff/ruttrimsense.toml
energy --corner tt` and give the read of a 0, with the rows that each change
could move rerun at their worst corner.

.. list-table:: Access energy attempts, second closure (read of a 0, pJ)
   :header-rows: 1
   :widths: 8 52 12 28

   * - Attempt
     - Change
     - After
     - Kept, and why
   * - 6
     - EQ from an inv_2 pair (was inv_4), eq_b from inv_1 (was inv_2)
     - 1.484
     - kept, EQ still falls in 0.10 ns at ss_cold
   * - 7
     - SET from buf_1 (was buf_4)
     - 1.465
     - kept, SET still falls 0.13 ns or more before CSL
   * - 8
     - CSL straight from its nor2b_1 gate, without the buf_2
     - 1.442
     - kept, set_csl_gap 0.124 ns at fs_hot as before
   * - 9
     - Latch enables and iopre_b from inv_1 (were inv_2)
     - 1.431
     - kept, lat_en skew 20 ps at ss_cold
   * - 10
     - Level-shifter loads 0.15 by 0.5 um (were 0.6 um long), output
       pull-down cascode in two fingers on one drain
     - 1.419
     - kept, wordline delay 0.927 ns at fs_hot
   * - 11
     - select_b cascode 2.0 um, select cascode kept at 2.5 um
     - 1.409
     - kept (see Narrow cascodes lift a stored 0)
   * - 12
     - Driver input inverter 1.5 and 0.75 um
     - 1.420
     - not kept, hv stress 3.757 V
   * - 13
     - trim and sense first stages inv_2 (were inv_4)
     - 1.416
     - not kept, complement skew 17.7 ps at ss_cold against 8 ps
   * - 14
     - The redrawn core with 2.6 um trim switches and its bitline section
       (Redrawn sense core), on the periphery of attempt 5
     - 1.499
     - kept, the core's own change
   * - 15
     - I/O precharge and equalize PMOS of 0.5 um (were 1 um), on attempts
       6 to 11 and 14
     - 1.399
     - kept, sense time at ss_cold 40 ps longer
   * - 16
     - Latch head at twice the PMOS pair's width (6 um, was 8 um)
     - 1.395
     - not kept, the offset after trim at ss_cold rose from 8.4 to
       10.3 mV (sigma 2.23 to 2.54 mV); restore was 98.5 % at fs_hot

A trial of the phase table (not kept) moved TRIM's rise one and two half
ticks later, which saves 27 fJ a half tick on a read that follows another
access. On the first redraw trim_startup then rose from 0.85 to 1.71 and
7.90 mV at ss_cold, on the bench's entry with the inputs a rail from their
bitlines, so the change was not taken further.

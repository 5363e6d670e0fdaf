.. ---------------------------------------------------------------------------
.. design_review.rst      findings against the column plan and their cover
.. ---------------------------------------------------------------------------

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the specification and the plan. They worked concrete cases by
hand, and nothing was simulated at that stage. A second reading of the plan and
the specification added cases C1 and C2. Each finding below has its failing
case, its severity, the fix taken and the test or run that covers it. The
figures in the failing cases are the review's hand estimates. A cover marked
*not built yet* stands in the pending list (signoff/pending).

.. list-table:: Review findings
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - Set devices used as switches from the pair's outputs to the bitlines
       short the coupling capacitors once the cross-couple closes, so the pair
       becomes a plain latch on the bitlines. At tt with 20 mV of trip
       mismatch a 15 mV stored 1 reads 0.
     - The set NMOS are gate-driven by the pair's outputs, with drains on BL
       and BLB and sources on a foot NMOS driven by its own sequencer output.
     - offset bench at every corner (after-trim figure beside the before-trim
       one); directed sense_core read with at least 20 mV of trip mismatch
       and a 15 mV step.
   * - R2
     - fatal
     - Set held through column select fights a write of the opposite data, so
       every inverse-checkerboard write fails.
     - SET is half a tick (tick 4 to 4.5) and ends before CSL rises. A
       write has no set phase at all and opens CSL with SENSE.
     - checkerboard bench writes each pattern over its inverse; the sequencer
       test checks on every half tick that SET and CSL, and TRIM and SENSE,
       are never high together.
   * - R3
     - major
     - Pair inputs left floating while the latch swings the bitlines: at
       fs_hot a coupling capacitor lifts an lv gate to about 1.75 V.
     - The cross-couple stays closed from sense through restore and opens
       before the next trim.
     - cycle bench prints the largest lv device voltage; project row
       lv_stress holds it within 1.5 V.
   * - R4
     - major
     - The signal budget used typical Cs at ff_hot, took the 90 % restore loss
       from VDD/2, left out channel charge and used a MIM pitch below the
       rules. Stored 0 came to 52 to 57 mV against 60 mV.
     - The budget takes each corner's capacitor model, the loss
       ratio x (1 - level) x VDD, overlap and channel charge, and a pitch from
       rules MIM.b and MIM.c.
     - budget unit tests with a known answer (63.7 mV); hold bench at ff_hot,
       as written and once with the cell preset to 90 % of its rail.
   * - R5
     - major
     - The offset budget left out the latch term 2/(A-1), the Miller load on
       the inverter input and the history term, and came to 9.6 mV at tt.
     - Full expression in the budget, with A, k and the trip mismatch taken
       from operating-point and mismatch runs at every corner.
     - offset bench enters trim from a latched previous read and prints k, A,
       the trip difference and the history difference for each sample.
   * - R6
     - major
     - Sense time is set by the sequencer's ticks, so a pair 2.4 times slower
       still meets it and the locked model agreement cannot see the pair.
     - Project row model_resolve compares the pair's resolve time between
       model and transistors, and the model's planted fault is aimed at the
       pair.
     - model bench at every corner (model_resolve). Its planted fault
       halves the pair's widths in the schematic and leaves the drawn core,
       and fails model_resolve while the extracted column's sense time does
       not move (README, Column model).
   * - R7
     - major
     - The worst row cycle is not at the five corners: restore of a 1 is
       slowest at ss, 1.32 V, VPP 3.0 V and 105 C.
     - The cycle rows run at -40 and 105 C and at 1.08 and 1.32 V at every
       corner, with writes over the opposite data.
     - cycle bench at those 20 conditions.
   * - R8
     - major
     - VPP up to 3.6 V is 9 % over the hv rating at L 0.45 um, held by idle
       drivers.
     - hv devices at L 0.5 um or more, pull-downs cascoded with gates at VDD,
       the remaining stress stated in the datasheet.
     - cycle bench prints the largest hv and lv device voltages.
   * - R9
     - minor
     - A 1.25 ns trim window after EQ fell was short of the trim time
       constant at ss_cold.
     - EQ falls a full tick before TRIM.
     - trim_settle at every corner (trim_startup, 1 mV).
   * - R10
     - major
     - CI time: a 1 ms hold with a running clock and a doubled model run put
       the total at 150 to 220 CPU minutes.
     - Clock stopped during holds, retention driven by PWL without the
       sequencer, every run counted.
     - CI prints each run's time and the total, the model bench and the
       planted faults included (README, Building and sign-off).
   * - R11
     - minor
     - The before-trim figure was divided by k, and a pair with trim left out
       cannot be run.
     - VM_T - VM_C is printed without division.
     - unit tests of the offset measurement: 10 mV prints 10 mV and the sign
       flips with the sides.
   * - C1
     - major
     - Nothing precharged the I/O lines or enabled a write driver. A write
       leaves io high and iob low, the next read dumps about 160 mV against a
       100 mV signal, and an NMOS gate lifts iob only to VDD - Vt.
     - column_select holds an I/O precharge to VDD and NMOS write
       pull-downs. The sequencer drives iopre (off from tick 3.5 until CSL
       has closed) and wen, which the control buffers combine with the data
       bit into one gate a side.
     - every column bench runs the real precharge and write driver and counts
       their energy.
   * - C2
     - major
     - At ss_cold the pair regenerates with a time constant near 1 ns, so the
       untrimmed set devices and latch may take the decision, and a bench
       judged at the pair's outputs would not see it.
     - Each offset trial is judged at the restored BL and BLB at the phase
       table's edges, with mismatch in every device of the sense core. The
       error budget carries the set pair referred to the input and compares
       the latch's 3 sigma offset with the weakest bitline signal. The latch
       enables a half tick (1.25 ns) after SENSE, and the pair resolves in
       1.14 ns at ss_cold (sense bench in the whole sign-off run,
       schematic).
     - offset bench at every corner; error budget; sense bench prints
       resolve_ns.

Findings from running the first column
--------------------------------------

Reading and running the landed column gave five more findings. Each
is listed with the run that now covers it.

.. list-table:: Findings from the first column
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - major
     - The logic bench listed a cell, so signoff asked its command to read
       the netlist and took no figure from the reset test. logic_reset stood
       in the pending list under a reason that was not true.
     - The logic bench lists no cell, and logic_reset is a row like any
       other.
     - `signoff sim signoff/ruttrimsense.toml logic` prints logic_reset met
       at 0 outputs, and the whole sign-off run holds it.
   * - L2
     - major
     - access_energy was 1.81 pJ at tt against 1.5 pJ.
     - The energy closure below (E1 to E4, with the review findings G1 and
       G2 applied).
     - energy bench at tt, four accesses, each printed with its share by
       supply.
   * - L3
     - minor
     - The wordline bench printed 3.73 V of hv stress at VPP 3.6 V without
       naming a device.
     - The bench names the device and terminal pair of its largest hv and
       lv voltage and prints how far each level-shifter node goes beyond
       its rail. The cause is an undershoot of the released select node,
       kicked below ground by the other select node's fall through the load
       PMOS gate and by the input edge through the lv pull-down's overlap.
       Loads of 0.15 by 0.6 um in place of 0.25 by 1.0 um cut the kick.
       About 0.13 V below ground remains (see Design failures).
     - wordline bench at every corner, 1.08 and 1.32 V, VPP 3.0 and 3.6 V.
   * - L4
     - minor
     - The I/O lines are kicked above VDD when the precharge turns off, so
       the 80 % sense-time threshold is reached from above the rail.
     - The measurement is kept as specified, and the sense bench prints the
       I/O level at CSL rise (io_at_csl_v) for the model.
     - sense bench at ss_cold, 1.120 V at 1.08 V on the schematic.
   * - L5
     - major
     - Driven and loaded as in the column, the pair at ss_cold has barely
       regenerated when LAT_EN rises, so the untrimmed latch shares the
       decision.
     - Set devices 2.0 um, were 1.0 um.
     - offset bench at every corner.

Energy closure and layout
-------------------------

The energy closure (changes E1 to E4 of the plan) and the drawn core were
read once more before design work (F1 to F4). The change of architecture
that was then built, a write that trims while EQ moves the bitlines and then
holds the pair as a latch without bias, was given with the specification
alone to a reviewer who had no part in it. The reviewer
worked cases by hand and with small decks of their own sizes and loads, and
showed G1 to G3. The figures in the failing cases are the reviewers'.

.. list-table:: Findings on the energy closure and the layout
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - major
     - E1 and E2 both booked the pair's bias on writes, and reads gain
       nothing from E1.
     - The error budget books each energy item once, item by item as the
       energy bench splits them.
     - energy bench at tt, four accesses; `make budget` beside it in the
       README.
   * - F2
     - major
     - Halving the pair raises the trip mismatch, and where the inverter
       gain is lowest the offset after trim nears 12 mV.
     - The budget takes A and k at every corner from operating-point runs.
       The pair stops at 0.57 of the first cut, where the lowest-gain
       corner (ff_hot) totalled 6 mV. The 2.0 um trim switches that the
       drawn core later needed raise the budget there to 8.1 mV, against
       7.9 mV on the offset bench (extracted core, the CI run of the README).
     - offset bench at every corner, 30 samples, with A and k printed a
       sample.
   * - F3
     - minor
     - A half tick of latch delay adds 1.25 ns to the sense time.
     - No latch delay was added. The wordline still rises three half ticks
       before the latch.
     - sense bench at ss_cold on the extracted core.
   * - F4
     - minor
     - With the pair held through a write, a fast EQ edge steps a held
       input past its rail.
     - A write trims while EQ moves the bitlines, so no input is held
       during EQ. A slowed EQ edge was tried and dropped (see Design
       failures).
     - cycle bench, write after an opposite write at 1.32 V, held by
       lv_stress. trim_settle enters trim from that state.
   * - G1
     - major
     - A write leaves the pair latched in a state set by its own offset.
       When that state is opposite to the written data, the next EQ step
       drives a pair input about 0.2 V past its rail, up to 1.56 V at fs,
       105 C, 1.32 V.
     - A write releases SENSE at half tick 14 and trims in its last half
       tick, while the latch still holds the bitlines, so every access
       starts with the inputs at their trip points. With that, a write no
       longer needs a trim at its start and holds the pair from half tick 0,
       which also ends its regeneration from the trip points with no signal.
     - cycle bench at every corner, 1.08 and 1.32 V, -40 and 105 C
       (lv_stress). The sequencer reset test checks the new TRIM edges.
   * - G2
     - major
     - When SENSE closes at half tick 4 the bitlines already float, and
       the latching pair splits them through its coupling capacitors by
       up to 0.28 V, which the write must then reverse.
     - A write holds EQ until half tick 5, so the pair latches while the
       bitlines are still equalized.
     - checkerboard at every corner (every write over opposite data).
   * - G3
     - major
     - In a read after a write that left the pair opposite, the trim starts
       about 1 V from its trip point and the settling error rises by 1.5 to
       1.7 times.
     - G1 removes the case. trim_settle still enters trim from it.
     - trim_settle at every corner (trim_startup).
   * - G4
     - major
     - The wordline falls one half tick before EQ rises. At ss, 105 C,
       1.08 V and VPP 3.6 V, EQ reached a stored 0 through its access
       device and left it at 85.2 % of its rail.
     - The wordline's output stage is an hv inverter on select_b (Wordline
       output inverter below).
     - cycle bench, the cell read at the next EQ fall tick (restore_level
       over 40 conditions, restore_level_hot_rail).

Wordline output inverter
------------------------

The wordline driver's output stage gained an hv NMOS pull-down gated by
select_b, so that it is an hv inverter with VPP of gate drive, and the
cascoded pull-down from the input side was cut to an early start. One
reviewer who had no part in the change was given the specification and the
project's description of it, and ran decks of its own on the driver with an
estimated load at every corner, -40 and 105 C, both supplies and both rail
ends. Its findings are below. Figures in the last column are from the CI
run on commit b5d28ff, on the schematic driver.

.. list-table:: Findings on the wordline output inverter
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - minor
     - VDD and VPP ramped together over 10 to 100 us with the row input
       low: the new pull-down's gate on select_b lets the level shifter
       start with select_b low, and an idle wordline rose to about 2 V for
       up to 45 us at 105 C. With VDD up first it stayed under 13 mV.
     - VDD must be in range before VPP ramps. The cells hold no data
       before both supplies are up. The datasheet states the order.
     - The reviewer's ramp runs. The column benches ramp both supplies
       together in 2 ns, and every cell is preset after the ramp.
   * - V2
     - major
     - The new pull-down holds VPP (3.6 V) from drain to source while WL
       is high and switches with up to 3.3 V across it, at 308 uA/um and
       38 fC/um a fall at ff, -40 C. The old cascode reached 3.53 V at
       84 uA/um. The kit gives no hot-carrier data, so no lifetime follows.
     - None. A cascode with its gate at VPP kept both devices under 3.0 V
       but cost 15 fJ an access at tt (over the 1.40 pJ row) and brought
       the wordline delay at fs_hot to 0.983 ns. The stress is stated in
       the datasheet.
     - wordline bench (hv_stress_v, with the new device's terminal pairs)
       at every corner.
   * - V3
     - minor
     - The pull-down was drawn at 0.25 um, under the hv model's 0.30 um.
     - 0.30 um.
     - wordline_delay, 0.940 ns at fs_hot, 1.08 V, VPP 3.0 V.
   * - V4
     - minor
     - The wordline delay has 60 ps of margin, which about 1 fF of wire on
       select_b takes, and the driver carries no estimated wire load.
     - None yet. The driver is not drawn. The margin was the same before
       the change (50 ps).
     - wordline_delay at every corner, both supplies and rail ends.

.. ---------------------------------------------------------------------------
.. datasheet.rst      column datasheet with the origin of each figure
.. ---------------------------------------------------------------------------

Ruttrimsense datasheet
======================

1 Description
-------------

Ruttrimsense is one embedded-DRAM column in IHP SG13G2. A folded bitline pair
(BL, BLB) carries 128 1T1C cells a side, each an hv access device and a MIM
store, and BLB is the reference while a BL cell is read. The pair is read by
an offset-trimming sense amplifier. During trim each of its two inverters is
closed on itself, so that its input settles at its own trip point, and a
coupling capacitor from the bitline stores that level with the device
mismatch in it. In sense the inverters are cross-coupled and regenerate, and
a short set phase hands the decision to a restore latch on the bitlines,
which writes the cell back. Two NMOS transfer gates connect the bitlines to
a pair of precharged I/O lines for reads and writes. The wordlines are driven
by hv level shifters from a 3.0 to 3.6 V rail. A SystemVerilog sequencer
steps every phase on both edges of a 400 MHz clock and reaches the column
through kit standard cells.

The bitcell and the sense core (equalizer, sense amplifier and restore
latch) are drawn, each signed off on its own, and simulated in the column
from their extracted netlists. Every other block is a schematic netlist
with junction areas and estimated wire loads. In the
testbenches 16 BL cells are transistors, and the other cell positions on
both bitlines are matched drain and wire loads.

The block diagram shows the column and its sequencer.

::

              VPP                                   VDD   VBLP
               |                                     |     |
   row[3:0] +--------+   wl_in   +-----------------+ |     |
   req, we  |        |---------->| wordline_driver |-+--- WL0..WL15
   clk ---->|  seq-  |   x16     |  (hv shifter)   |      |
   rst_n    | uencer |           +-----------------+      v
            |  (SV)  |                              +-----------+
            |        |  eq trim sense set lat_en    | 16 bitcell|   + bitline_load
            |        |--> control_buffers --------->|  on BL    |     (112 BL, 128 BLB)
            |        |  csl iopre wen               +-----------+
            +--------+        |                       BL |  | BLB
                              |             +-------------------------+
                              |             | sense_core              |
                              +------------>|  equalizer              |
                                            |  offset_trim_sa (pair,  |
                                            |    Cc, trim, set foot)  |
                                            |  restore_latch          |
                                            +-------------------------+
                                                   BL |  | BLB
                                            +-------------------------+
                       din ---------------->| column_select           |--> io, iob
                                            |  (gates, I/O precharge, |
                                            |   write pull-downs)     |
                                            +-------------------------+

2 Pins
------

The column subcircuit (cells/column.sp) has the pins below. Every input is
a logic level between VSS and VDD.

===================================  ========  ======================================
Pin                                  Type      Description
===================================  ========  ======================================
io, iob                              inout     I/O line pair, precharged to VDD
                                               between accesses (50 fF each in the
                                               testbenches)
din_in                               in        write data, held while wen_in is high
eq_in, trim_in, sense_in, set_in     in        sequencer phase outputs
lat_en_in, csl_in, iopre_in, wen_in  in        sequencer phase outputs
wl_in0 to wl_in15                    in        one-hot row enables
vdd                                  supply    core, 1.08 to 1.32 V
vpp                                  supply    wordline rail, 3.0 to 3.6 V
vblp                                 supply    bitline precharge, VDD/2
vss                                  supply    ground and MIM plate
===================================  ========  ======================================

VDD must be within its range before VPP ramps up. If both ramp together, a
level shifter can start with its wordline high, and an idle wordline can
rise for the length of the ramp. The cells hold no data until both supplies
are up.

The sequencer (rtl/sequencer.sv) has the pins below.

===================================  ========  ======================================
Pin                                  Type      Description
===================================  ========  ======================================
clk                                  in        400 MHz, both edges step the phase
                                               counter
rst_n                                in        reset, asserted asynchronously and
                                               released on a rising edge
req, we, row[3:0]                    in        access request, write and row
                                               address, sampled at the access start
eq, trim, sense, set                 out       phase levels, buffered by kit cells
lat_en, csl, iopre, wen              out       phase levels, buffered by kit cells
wl_en[15:0]                          out       one-hot wordline enables
ready                                out       high in the last two half ticks of an
                                               access and while idle
===================================  ========  ======================================

3 Operation
-----------

One access takes 16 half ticks of 1.25 ns (20 ns). The phase table
(ruttrimsense/phases.py) sets every edge of both access types and generates
the sequencer's and the testbenches' copies. Figure 1 is drawn from it.

.. figure:: plots/timing.png
   :width: 100%

   Figure 1. One read followed by one write, drawn from the phase table by
   doc/plots/make_plots.py.

A read starts with EQ, which pulls both bitlines to VBLP while the inverters
trim. EQ falls two half ticks before TRIM, so the trim also stores the
release of the equalizer. The wordline then shares the cell's charge with
BL, and the open-loop inverters pre-amplify the signal. SENSE closes the
cross-couple, and SET pulls the losing bitline for one half tick and ends
before CSL rises. LAT_EN enables the restore latch, which drives the
bitlines to the rails and restores the cell, and CSL passes the result to
the I/O lines. The I/O precharge is off from half tick 8 until CSL has
closed.

A write never senses. The pair is held cross-coupled from the access start,
so it draws no bias current and its inputs stay driven while the bitlines
swing. EQ is held one half tick longer, so that the pair latches while the
bitlines are still equalized. CSL and WEN open a half tick before the latch,
so the latch is set by the new data, and the pair trims in the last half
tick of the write, so that the next access starts with both inputs at their
trip points.

The table gives the interval in which each phase is high, in half ticks
from the access start.

=======  ============  ============  ========================================
Phase    Read          Write         Action
=======  ============  ============  ========================================
eq       0 to 4        0 to 5        bitlines to VBLP
trim     0 to 6        15 to 16      each inverter closed on itself
wl       7 to 15       7 to 15       charge sharing, then restore
sense    9 to 15       0 to 14       inverters cross-coupled
set      9 to 10       never         set NMOS pull the losing bitline
lat_en   10 to 16      10 to 16      restore latch on
csl      10 to 13      9 to 13       I/O lines connected to the bitlines
iopre    off 8 to 14   off 8 to 14   I/O lines precharged to VDD
wen      never         9 to 13       write pull-downs
=======  ============  ============  ========================================

Figure 2 shows a read of a stored 1 and a read of a stored 0 on the sense
testbench at ss_cold (ss, 1.08 V, -40 C, VPP 3.0 V), with the extracted core
and schematic blocks elsewhere. It was made by ``make plots``, which reruns
the sense testbench's deck of the CI run on commit 37874cd with its
waveforms written out (sense time 4.45 ns).

.. figure:: plots/read.png
   :width: 100%

   Figure 2. Wordlines, pair outputs (YT, YC), bitlines and I/O lines of the
   sense testbench at ss_cold. Rows 0 and 1 hold 90 % and 10 % of VDD.

4 Characteristics
-----------------

Every figure in this section comes from the whole sign-off run that CI made
on commit 37874cd (``signoff run signoff/ruttrimsense.toml``). Each row's
figure is the worst over its corners and conditions, and the netlist column
says whether the sense core was simulated from its extracted layout, the
testbench uses schematic blocks alone, or the figure compares the model
with the extracted column.
Stretch rows gate nothing. The corners are tt (1.2 V, 27 C, VPP 3.3 V),
ss_cold and sf_cold (1.08 V, -40 C), ff_hot (1.08 V, 105 C) and fs_hot
(1.32 V, 105 C), with VPP at 3.0 V for ss and fs and 3.6 V for ff and sf.

4.1 Specification rows
~~~~~~~~~~~~~~~~~~~~~~

The table lists every row of the specification with its limit.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 18 18

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist (CI, 37874cd)
   * - checkerboard_typical
     - 16 bits, checkerboard and its inverse
     - 16 and 16 bits
     - tt
     - extracted core
   * - checkerboard
     - 16 bits, both patterns, every corner
     - 16 bits in all 10 runs
     - every corner
     - extracted core
   * - offset_after_trim
     - within 12 mV, \|mean\| + 3 sigma of 30 samples
     - 9.86 mV
     - ss_cold
     - extracted core
   * - offset_before_trim (stretch)
     - printed only
     - 27.2 mV
     - tt
     - extracted core
   * - offset_sigma_stretch (stretch)
     - at most 2.0 mV sigma
     - 2.65 mV, unmet
     - ss_cold
     - extracted core
   * - bitline_signal
     - at least 60 mV after a 10 us hold
     - 76.2 mV (stored 0)
     - ff_hot
     - extracted core
   * - sense_time
     - at most 6 ns
     - 4.45 ns
     - ss_cold
     - extracted core
   * - row_cycle
     - at most 25 ns
     - 20.0 ns
     - every corner at -40 and 105 C, 1.08 and 1.32 V, VPP 3.0 and 3.6 V
     - extracted core
   * - restore_level
     - at least 90 % of the rail, the cell read once its wordline is off and
       the next access has equalized the bitlines, at both VPP ends
     - 97.8 %
     - ss_cold, 105 C, 1.08 V, VPP 3.0 V
     - extracted core
   * - access_energy
     - at most 1.5 pJ
     - 1.397 pJ (read of a 0)
     - tt
     - extracted core
   * - trim_stability
     - at least 60 degrees
     - 80.3 degrees
     - ss_cold
     - schematic (the loop is broken in the sense amplifier's netlist)
   * - trim_startup
     - at most 1 mV
     - 0.73 mV
     - ss_cold
     - extracted core
   * - retention_1ms (stretch)
     - 2 bits after a 1 ms hold
     - 2 bits
     - ff_hot
     - schematic
   * - model_agreement
     - within 15 %
     - +7.9 % (-5.2 to +7.9 % over the corners)
     - fs_hot
     - model against extracted core
   * - logic_bench
     - 0 failures
     - 0 of 10,608 checks
     - none (Icarus)
     - RTL and model
   * - logic_reset
     - 0 unknown outputs
     - 0
     - none (Icarus)
     - RTL
   * - flow_setup
     - at least 0 ns slack, 5 % derate
     - 0.059 ns
     - slow
     - routed sequencer
   * - flow_hold
     - at least 0 ns slack, 5 % derate
     - 0.124 ns
     - fast
     - routed sequencer
   * - flow_routing
     - 0 violations
     - 0
     - slow and fast
     - routed sequencer

4.2 Project rows
~~~~~~~~~~~~~~~~

The project adds the rows below to cover cases that the specification's
rows do not reach.

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 18 18

   * - Row
     - Limit
     - Figure
     - Corner
     - Netlist (CI, 37874cd)
   * - lv_stress
     - at most 1.5 V on any lv device
     - 1.476 V
     - sf_cold, 105 C, 1.32 V, VPP 3.6 V
     - extracted core
   * - directed_read
     - reads 1
     - 1 (trip mismatch 21.0 mV against the 1)
     - tt
     - extracted core
   * - set_csl_gap
     - at least 0 ns
     - 0.124 ns
     - fs_hot
     - schematic
   * - trim_sense_gap
     - at least 0 ns
     - 1.24 ns
     - ss_cold
     - schematic
   * - wordline_delay
     - at most 1 ns
     - 0.940 ns
     - fs_hot, 1.08 V, VPP 3.0 V
     - schematic
   * - bitline_signal_cold
     - at least 60 mV after a read of the opposite data
     - 96.6 mV
     - ss_cold
     - extracted core
   * - restore_level_hot_rail
     - at least 90 %, as restore_level
     - 97.9 %
     - ss devices, 105 C, 1.08 V, VPP 3.6 V
     - extracted core
   * - offset_nominal
     - within 1 mV, one run without mismatch
     - 1.90 mV, unmet (0.88 mV or less at the other corners)
     - ss_cold
     - extracted core
   * - access_energy_margin
     - at most 1.40 pJ
     - 1.397 pJ (read of a 0)
     - tt
     - extracted core
   * - sense_time_min_signal
     - at most 6 ns, a read that leaves about 60 mV at sense enable
     - 4.89 ns
     - ss_cold
     - extracted core
   * - model_resolve
     - within 15 %
     - +8.8 % (-4.0 to +8.8 % over the corners)
     - fs_hot
     - model against extracted core

5 Offset
--------

The offset after trim is \|mean\| + 3 sigma of 30 fixed-seed samples on the
extracted core with lumped bitlines. It is measured on a read that follows
a read of 0, with the core driven through the column's control buffers and
loaded by its column select and 50 fF I/O lines. The offset before trim is the
difference of the two trip points stored at the end of trim, which is the
offset of the same pair without trim. An offset is positive when a stored 1
needs more signal than a stored 0, that is, when the true inverter trips
above the complement one. The table gives what the CI run on commit
37874cd reports at each corner, all on the extracted core.

=========  ==============  ===============  ================  ==================
Corner     After trim      Mean after trim  Sigma after trim  Before trim
=========  ==============  ===============  ================  ==================
tt         5.33 mV         0.86 mV          1.49 mV           27.2 mV
ss_cold    9.86 mV         1.90 mV          2.65 mV           26.7 mV
ff_hot     6.11 mV         0.89 mV          1.74 mV           26.0 mV
sf_cold    5.58 mV         0.80 mV          1.59 mV           27.1 mV
fs_hot     5.86 mV         0.99 mV          1.62 mV           26.4 mV
=========  ==============  ===============  ================  ==================

The offset comes closest to its limit at ss_cold, with a mean of 1.90 mV.
There the pair resolves after the restore latch is enabled, so the
untrimmed latch shares the decision and also sees the split that the
equalizer leaves from the previous read (Design failures, Nominal offset of
the redrawn core). The set devices are 2.0 um, so that the pair's decision
reaches the bitlines before the latch is enabled (Design failures, Latch
share at ss_cold).

.. figure:: plots/offset.png
   :width: 90%

   Figure 3. Offset before and after trim at every corner, mean less and
   plus 3 sigma of 30 samples, from the CI run on commit 37874cd (extracted
   core), drawn by ``make plots``.

6 Access energy
---------------

The energy testbench integrates VDD, VPP and VBLP over each of four accesses
at tt, on the column with the extracted core. The table gives each access by
supply, from the CI run on commit 37874cd.

================  ==========  ========  ========  ==========
Access            Total (pJ)  VDD (pJ)  VPP (pJ)  VBLP (pJ)
================  ==========  ========  ========  ==========
read 1            1.333       0.902     0.429     0.003
read 0            1.397       0.961     0.432     0.005
write 1 over 0    1.285       0.848     0.426     0.012
write 0 over 1    1.212       0.781     0.432     -0.000
================  ==========  ========  ========  ==========

The error budget (``make budget``, run on the sources of commit 37874cd) books the energy
item by item at tt on the schematic. It leaves out the drawn core's wiring,
which adds about 0.06 pJ to a read of a 0 on the energy testbench.

===========================================  =========  ==========
Item                                         Read (pJ)  Write (pJ)
===========================================  =========  ==========
pair bias (read TRIM to SENSE, write trim)   0.239      0.027
pair switching                               0.033      0.033
bitline restore                              0.211      0.211
control lines and kit buffers                0.313      0.316
column select and I/O recharge               0.086      0.086
wordline and level shifter, VPP              0.415      0.415
row enable, VDD                              0.024      0.024
VBLP                                         0.009      0.009
total                                        1.33       1.12
===========================================  =========  ==========

7 Layout and area
-----------------

The sense core is drawn by a Magic script from the kit's device generators
(``make layout``). The inverter pair, the set pair and the latch pairs are
common-centroid rows with dummies, and the two coupling capacitors lie side
by side, mirrored about the core's axis. Its width is the column pitch, two
drawn bitcells of 9.2 um, which their MIM capacitors and the spacing rules
set. The bitcell has its own sign-off (``signoff run signoff/bitcell.toml``)
with the same checks and a charge-sharing read. The sense core's own
sign-off (``signoff run signoff/sense_core.toml``) runs the kit's DRC deck
in KLayout, LVS with Magic and netgen, capacitance extraction, and a read of
a +15 mV and a -15 mV bitline step, which reads 2 bits at tt, ss_cold and
ff_hot on the extracted core. The table gives the reported sizes.

=========================  =================  =====================================
Figure                     Value              Origin
=========================  =================  =====================================
column pitch               18.4 um            two bitcells, GDS of ``make layout``
bitcell                    9.2 by 7.45 um     GDS of ``make layout``
bitcell area               74.06 um2          signoff, bitcell.area_um2, CI run
                                              on 37874cd
sense core width           18.4 um            GDS of ``make layout``
sense core height          66.61 um           GDS of ``make layout``
sense core area            1225.6 um2         signoff, sense_core.area_um2, CI
                                              run on 37874cd
routed sequencer area      30,730 um2 die     ``make flow``, CI run on 37874cd
=========================  =================  =====================================

.. figure:: plots/layout.png
   :height: 640px

   Figure 4. The drawn sense core, built by ``make layout`` on commit 37874cd
   and rendered by KLayout in the kit's layer colours.

8 Range crossings
-----------------

Each block's shortest testbench was run once, outside CI, at the crossings
of the specification's ranges: ss and sf at -40 C and 1.08 V, ff and fs at
105 C and 1.08 V, each at VPP 3.0 and 3.6 V, and ss devices with bcs
passives and ff devices with wcs passives. The run (``make crossings`` on
the sources of commit 37874cd before they were committed) met every row. The sense core was simulated
from its extracted layout and every other block from its schematic, except
that the trim_loop deck includes the sense amplifier's schematic. The full
record is the Range crossings document (section 2, Rows).

================  ===============  ==============================================
Row               Worst figure     Crossing
================  ===============  ==============================================
wordline_delay    0.940 ns         fs, 105 C, 1.08 V, VPP 3.0 V
trim_stability    79.3 degrees     ss devices with bcs passives, -40 C
trim_startup      0.73 mV          ss, -40 C, 1.08 V, VPP 3.0 V
sense_time        4.67 ns          ss devices with bcs passives, -40 C, 1.08 V
bitline_signal    76.2 mV          ff, 105 C, 1.08 V, VPP 3.6 V
row_cycle         20.0 ns          every crossing
restore_level     97.8 %           fs, 105 C, 1.08 V, VPP 3.6 V
lv_stress         1.20 V           ff devices with wcs passives, 105 C, 1.08 V
set_csl_gap       0.124 ns         ff, 105 C, 1.08 V, VPP 3.0 V
trim_sense_gap    1.24 ns          fs, 105 C, 1.08 V, VPP 3.0 V
retention_1ms     2 bits           ss, -40 C, 1.08 V, VPP 3.0 V (stretch)
================  ===============  ==============================================

9 Column model and bit-error rate
---------------------------------

The real-number model (model/column_model.sv) takes the bitline split from
the transfer ratio, the restore level less its droop, the wordline
coupling and the equalizer's residual, draws a residual offset for each
read, and gives the pair's resolve time and the I/O time as
base + slope * ln(1 V / \|split - offset\|). Its parameters come from three
block runs at each corner (a cell run, a resolve run and a 10 us hold run)
on the schematic sense path with the drawn core's extracted wire
capacitance. The model testbench checks it against the column with the
extracted core at every corner. The table gives the read with the larger
sense-time error at each corner, from the CI run on commit 37874cd.

=========  =========================  ======  =========================  ======
Corner     Sense time, model / ext.   Error   Resolve, model / ext.      Error
=========  =========================  ======  =========================  ======
tt         3.387 / 3.368 ns           +0.6 %  1.318 / 1.234 ns           +6.8 %
ss_cold    4.213 / 4.445 ns           -5.2 %  2.573 / 2.681 ns           -4.0 %
ff_hot     4.009 / 3.729 ns           +7.5 %  1.598 / 1.474 ns           +8.4 %
sf_cold    3.579 / 3.484 ns           +2.7 %  1.700 / 1.625 ns           +4.6 %
fs_hot     3.427 / 3.177 ns           +7.9 %  1.370 / 1.259 ns           +8.8 %
=========  =========================  ======  =========================  ======

The bit-error rate is recorded by ``make ber`` (model/ber_results.md). It
runs the model over 10^6 random accesses (reads and writes of random data
to random rows, back to back, a 10 us hold after every 100th access, seed
1) with the parameters of the corner whose worst read has the least margin
over the residual offset, here ss_cold (``make model-params`` on the
sources of commit 37874cd, offset mean 1.90 mV and sigma 2.65 mV from 30 samples of the
offset testbench on the extracted core). The specification sets no limit on it. The table gives
the result.

=============================================  ===============================
Figure                                         Value
=============================================  ===============================
reads, writes, holds                           499,569, 500,431, 9,999
bit errors                                     0
counted rate, one-sided 95 % upper bound       6e-6 per read
least read split, least margin over offset     98.3 mV, 88.2 mV
margin estimate, worst read                    37.8 sigma, Gaussian tail
                                               about 1e-312
=============================================  ===============================

The counted bound is set by the length of the pattern. The margin estimate
is the Gaussian tail of the residual offset beyond the weakest read (held
10 us and read after the opposite data), and it holds only as far as the offset
stays Gaussian, which no sample of 30 can show.

10 Device stress
----------------

The lv devices must stay within 1.5 V (project row lv_stress), and the hv
devices are rated for 3.3 V. Because VPP reaches 3.6 V, the hv devices run
up to 9 % over their rating at the top of the range. Every hv device is
drawn at L 0.5 um or more, and the NMOS pull-downs of the level shifter are
cascoded with their gates at VDD. The wordline's own pull-down is an hv
NMOS gated by select_b. It holds VPP from drain to source while its
wordline is high and switches with up to 3.3 V across it, and the kit gives
no hot-carrier data from which a lifetime would follow. The table gives the
largest voltages.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Device
     - Voltage
     - Condition
     - Origin
   * - any lv device of the column
     - 1.476 V
     - sf_cold, 105 C, 1.32 V, VPP 3.6 V
     - cycle, extracted core, CI run on 37874cd
   * - any lv device of the column
     - 1.20 V
     - ff devices with wcs passives, 105 C, 1.08 V
     - cycle, crossings run on the sources of 37874cd
   * - hv load of the level shifter, gate to drain
     - 3.74 V
     - fs_hot, 1.32 V, VPP 3.6 V
     - wordline, schematic, CI run on 37874cd
   * - hv nodes of the column, highest to lowest
     - 3.79 V
     - ff, 105 C, 1.08 V, VPP 3.6 V
     - cycle, crossings run on the sources of 37874cd

The 3.74 V across the level shifter's cross-coupled load is 13 % over the
hv rating. The select node whose pull-down has just released is kicked up
to 0.13 V below ground as the other one falls, and a clamp was not added
because it would slow the wordline. The 3.79 V of the cycle testbench is
the spread between the highest and the lowest hv node, a bound taken as if
both met on one device. The I/O lines are kicked above VDD when their
precharge turns off, to 1.108 V at ss_cold on the sense testbench (CI run
on commit 37874cd, extracted core).

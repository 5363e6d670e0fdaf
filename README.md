# Ruttrimsense

Ruttrimsense is one embedded-DRAM column in IHP SG13G2. A folded bitline pair
carries 128 1T1C cells a side (hv access device, MIM store) and is read by an
offset-trimming sense amplifier: two inverters whose feedback switches store
each trip point on a coupling capacitor, so that device mismatch is removed
before the wordline rises. A set phase hands the decision to a restore latch
on the bitlines, and NMOS transfer gates connect the pair to two precharged
I/O lines for reads and writes. Wordlines come from hv level shifters on a
3.0 to 3.6 V rail. A SystemVerilog sequencer steps every phase on both edges
of a 400 MHz clock and reaches the column through kit standard cells.

The bitcell and the sense core (equalizer, sense amplifier and restore
latch) are drawn by Magic scripts from the kit's device generators, each
signed off on its own, and simulated in the column from their extracted
netlists. Every other block is a schematic netlist with junction areas and
estimated wire loads. A
real-number SystemVerilog model of the column, whose parameters come from
block runs at each corner, is held against the extracted column and gives
the bit-error rate. The sequencer has a self-checking testbench around the
model and goes through the kit's stock OpenROAD flow. The datasheet
(doc/datasheet.rst, Ruttrimsense datasheet) gives every figure with the run
it comes from.

## 1 Block diagram

```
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
                                          |  (gates, I/O precharge, |    50 fF each
                                          |   write pull-downs)     |
                                          +-------------------------+
```

## 2 Ports

The column subcircuit (cells/column.sp) has these ports.

| Port | Direction | Description |
|---|---|---|
| io, iob | inout | I/O line pair, precharged to VDD between accesses |
| din_in | in | write data, held while wen_in is high |
| eq_in, trim_in, sense_in, set_in, lat_en_in, csl_in, iopre_in, wen_in | in | sequencer phase outputs, VDD logic |
| wl_in0 to wl_in15 | in | one-hot row enables, VDD logic |
| vdd | supply | core, 1.08 to 1.32 V |
| vpp | supply | wordline rail, 3.0 to 3.6 V |
| vblp | supply | bitline precharge, VDD/2 |
| vss | supply | ground and MIM plate |

VDD must be within its range before VPP ramps up, or an idle wordline can
rise while the supplies ramp. The cells hold no data until both are up.

The sequencer (rtl/sequencer.sv) has these ports.

| Port | Direction | Description |
|---|---|---|
| clk | in | 400 MHz; both edges step the phase counter |
| rst_n | in | asynchronous assert, synchronous release |
| req, we, row[3:0] | in | access request, write, row address; sampled at the access start |
| eq, trim, sense, set, lat_en, csl, iopre, wen | out | phase levels |
| wl_en[15:0] | out | one-hot wordline enable |
| ready | out | high in the last two half ticks of an access and when idle |

## 3 Operation

One access is 16 half ticks of 1.25 ns (20 ns). The phase table in
ruttrimsense/phases.py sets every edge and generates rtl/phases.svh and
benches/phases.inc. A read trims the pair and senses. A write never senses:
it holds the pair cross-coupled from its start, so the pair draws no bias
and its inputs stay driven while the bitlines swing, and it trims in its
last half tick, so that the next access starts with both inputs at their
trip points. The table gives each phase's high interval.

| Phase | Read (half ticks) | Write (half ticks) | Action |
|---|---|---|---|
| eq | 0 to 4 | 0 to 5 | bitlines to VBLP; a write holds EQ until the pair has latched |
| trim | 0 to 6 | 15 to 16 | each inverter closed on itself |
| wl | 7 to 15 | 7 to 15 | charge sharing, then restore |
| sense | 9 to 15 | 0 to 14 | pair cross-coupled |
| set | 9 to 10 | none | foot on, the set NMOS pull the losing bitline; off before CSL |
| lat_en | 10 to 16 | 10 to 16 | restore latch on |
| csl | 10 to 13 | 9 to 13 | I/O lines read, or written before the latch is on |
| iopre | off 8 to 14 | off 8 to 14 | I/O precharge, off until CSL has closed |
| wen | none | 9 to 13 | write pull-downs |

An offset is positive when a stored 1 needs more signal than a stored 0, that
is, when the true inverter trips above the complement one.

## 4 Results

The tables give each row with the worst figure over its corners and
conditions, from the whole `signoff run signoff/ruttrimsense.toml` that CI
made on commit 37874cd (report in build/signoff/ruttrimsense/report.json).
The netlist column says whether the sense core was simulated from its
extracted layout, the bench uses schematic blocks alone, or the figure is
the model's. Every binding row of the specification is met. The project's
nominal offset row is missed at ss_cold and stands in signoff/pending. The
datasheet gives the same table with the origin of each figure.

Specification rows:

| Row | Limit | Worst figure | At | Bench | Netlist |
|---|---|---|---|---|---|
| checkerboard_typical | 16 bits, both patterns | 16 and 16 | tt | checkerboard | extracted core |
| checkerboard | 16 bits, both patterns, every corner | 16 in all 10 runs | every corner | checkerboard | extracted core |
| offset_after_trim | within 12 mV, \|mean\| + 3 sigma of 30 samples | 9.86 mV (6.11 mV or less at the other corners) | ss_cold | offset | extracted core |
| offset_before_trim (stretch) | printed only | 27.2 mV | tt | offset | extracted core |
| offset_sigma_stretch (stretch) | at most 2.0 mV sigma | 2.65 mV, unmet (1.74 mV or less at the other corners) | ss_cold | offset | extracted core |
| bitline_signal | at least 60 mV | 76.2 mV (stored 0) | ff_hot | hold | extracted core |
| sense_time | at most 6 ns | 4.45 ns | ss_cold | sense | extracted core |
| row_cycle | at most 25 ns | 20.0 ns | all 40 conditions | cycle | extracted core |
| restore_level | at least 90 % | 97.8 % | ss_cold, 105 C, 1.08 V, VPP 3.0 V | cycle | extracted core |
| access_energy | at most 1.5 pJ | 1.397 pJ (read of a 0) | tt | energy | extracted core |
| trim_stability | at least 60 degrees | 80.3 degrees | ss_cold | trim_loop | schematic (the deck breaks the loop in the sense amplifier's own netlist) |
| trim_startup | at most 1 mV | 0.73 mV | ss_cold | trim_settle | extracted core |
| retention_1ms (stretch) | 2 bits | 2 bits | ff_hot | retention | schematic |
| logic_reset | 0 outputs | 0 | | logic (Icarus) | RTL |
| model_agreement | within 15 % | +7.9 % (all corners within -5.2 to +7.9 %) | fs_hot | model | model against extracted core |
| logic_bench | 0 failures | 0 | | logic (Icarus) | RTL and model |
| flow_setup | at least 0 ns, slow and fast, 5 % derate | 0.059 ns | slow | flow | routed sequencer |
| flow_hold | at least 0 ns, slow and fast, 5 % derate | 0.124 ns | fast | flow | routed sequencer |
| flow_routing | 0 violations | 0 | | flow | routed sequencer |

The row cycle and the restore level run at -40 and 105 C, 1.08 and 1.32 V
and VPP 3.0 and 3.6 V at every corner. The restore level is the cell's
level once its wordline is off and the next access has equalized the
bitlines, read at that access's EQ fall tick.

The project adds these rows of its own:

| Row | Limit | Worst figure | At | Bench | Netlist |
|---|---|---|---|---|---|
| lv_stress | at most 1.5 V on any lv device | 1.476 V | sf_cold, 105 C, 1.32 V | cycle | extracted core |
| directed_read | reads 1 | 1 (trip mismatch 21.0 mV against the 1) | tt | directed_read | extracted core |
| set_csl_gap | at least 0 ns | 0.124 ns | fs_hot | sequencer_cosim | schematic |
| trim_sense_gap | at least 0 ns | 1.24 ns | ss_cold | sequencer_cosim | schematic |
| wordline_delay | at most 1 ns | 0.940 ns | fs_hot, 1.08 V, VPP 3.0 V | wordline | schematic |
| bitline_signal_cold | at least 60 mV | 96.6 mV | ss_cold | hold | extracted core |
| restore_level_hot_rail | at least 90 % | 97.9 % | ss devices, 105 C, 1.08 V, VPP 3.6 V | cycle | extracted core |
| offset_nominal | within 1 mV, one run without mismatch | 1.90 mV, unmet (0.88 mV or less at the other corners) | ss_cold | offset | extracted core |
| access_energy_margin | at most 1.40 pJ | 1.397 pJ (read of a 0) | tt | energy | extracted core |
| sense_time_min_signal | at most 6 ns | 4.89 ns | ss_cold | sense | extracted core |
| model_resolve | within 15 % | +8.8 % (all corners within -4.0 to +8.8 %) | fs_hot | model | model against extracted core |

The offset after trim comes closest to its limit at ss_cold (9.86 mV, a
mean of 1.90 mV and a sigma of 2.65 mV). It is measured on a read that
follows a read of 0, with the core driven through the column's control
buffers and loaded by its column select and 50 fF I/O lines. There the
pair resolves after the restore latch is enabled (sense bench, resolve_ns
2.68 ns for both data at ss_cold, extracted), so the untrimmed latch shares
the decision and also sees what split the equalizer leaves from the
previous read. The set devices are 2.0 um, so that the pair's decision
reaches the bitlines before the latch is enabled. Design failures, Nominal
offset of the redrawn core, Offset spread at ss_cold and Latch share at
ss_cold, give the attempts and their figures.

The largest hv device voltage is 3.74 V, across the gate and drain of a
cross-coupled load of the level shifter (wordline bench, fs_hot, 1.32 V,
VPP 3.6 V), which is 13 % over the hv devices' 3.3 V rating. The select
node whose pull-down has just released is kicked up to 0.13 V below ground
as the other one falls. VPP itself is 9 % over the rating at 3.6 V. Every
hv device is at L 0.5 um or
more, and the level shifter's NMOS pull-downs are cascoded with their gates
at VDD. The wordline's own pull-down is gated by select_b and holds VPP from
drain to source while its wordline is high. The sense bench prints the I/O
line level at CSL rise, 1.108 V at ss_cold (1.08 V), where the I/O
precharge gates have kicked the floating lines above VDD.

## 5 Access energy

The energy bench integrates VDD, VPP and VBLP over each of four accesses at
tt on the column with the extracted sense core. The table gives each access
by supply, from the CI run on commit 37874cd.

| Access | Total (pJ) | VDD (pJ) | VPP (pJ) | VBLP (pJ) |
|---|---|---|---|---|
| read 1 | 1.333 | 0.902 | 0.429 | 0.003 |
| read 0 | 1.397 | 0.961 | 0.432 | 0.005 |
| write 1 over 0 | 1.285 | 0.848 | 0.426 | 0.012 |
| write 0 over 1 | 1.212 | 0.781 | 0.432 | -0.000 |

The error budget (`make budget`) books the same items at tt on the
schematic, so it leaves out the drawn core's wiring, which adds about
0.06 pJ to a read of a 0 on the energy bench. Its items are
the pair's bias from TRIM to SENSE, the pair's switching, the bitline
restore, the control lines and their kit buffers, column select and I/O
recharge, the wordline and level shifter from VPP, and VBLP.

| Item | Read (pJ) | Write (pJ) |
|---|---|---|
| pair bias (read: TRIM to SENSE; write: closing trim) | 0.239 | 0.027 |
| pair switching | 0.033 | 0.033 |
| bitline restore | 0.211 | 0.211 |
| control lines and kit buffers | 0.313 | 0.316 |
| column select and I/O recharge | 0.086 | 0.086 |
| wordline and level shifter, VPP | 0.415 | 0.415 |
| row enable, VDD | 0.024 | 0.024 |
| VBLP | 0.009 | 0.009 |
| total | 1.33 | 1.12 |

The closure took four changes, each recorded with its figures in Design
failures, Access energy: the pair and its coupling capacitors at 0.57 of the
first cut (E2), a smaller equalizer (E3, since widened again for the drawn
core), lighter level-shifter loads and cascodes (E4), and writes that hold
the pair instead of sensing (E1, in the form the review findings G1 and G2
left). The wider trim switches that the drawn core needs at ss_cold (Design
failures, Trim settling on the drawn core) took most of what was then left
under the limit. The worst access is now 1.397 pJ, 3 fJ inside the
project's 1.40 pJ row (access_energy_margin).

## 6 Sense core layout

The sense core is drawn by layout/sense_core.tcl (`make layout`, written to
build/layout/sense_core.gds) from the kit's Magic device generators. The
inverter pair, the set pair and the latch NMOS and PMOS pairs are
common-centroid (ABBA) rows with dummies, and the two coupling capacitors
lie side by side, mirrored about the core's axis, with their top plates on
the inverter inputs. Each inverter's devices, switches and set device lie in
adjacent rows with local wires, and no pair net has a Metal4 or Metal5
trunk. The table gives the sizes from `make layout` and the sign-off of the
CI run on commit 37874cd.

| Figure | Value |
|---|---|
| Column pitch | 18.4 um, two drawn bitcells of 9.2 um |
| Bitcell | 9.2 by 7.45 um, 74.06 um2 (signoff, bitcell.area_um2) |
| Sense core width | 18.4 um, the column pitch |
| Sense core height | 66.61 um |
| Sense core area | 1225.6 um2 (signoff, sense_core.area_um2) |

`signoff run signoff/sense_core.toml` checks it on its own: DRC with the
kit's KLayout deck, LVS with Magic and netgen, capacitance extraction, and a
read of a +15 mV and a -15 mV bitline step on lumped bitlines at tt, ss_cold
and ff_hot (2 bits at each, extracted). Its planted fault swaps the plates
of one coupling capacitor and is caught by LVS.

## 7 Column model

The column model (model/column_model.sv) is real-number SystemVerilog and
follows the sequencer's outputs. At the wordline's 50 % point a read's
bitline split is

    split = transfer_ratio * (Vcell - VBLP) + wl_coupling + residual

where Vcell is the cell's restore level less its droop since the last
restore, and the residual is the equalizer's leftover from the previous
access, signed by its data. The read is a 1 when the split exceeds the
residual offset, drawn for each access from a Gaussian. The pair resolves
(sense line at 50 % to its outputs split by 80 % of VDD) in

    t_resolve = resolve_base + resolve_slope * ln(1 V / |split - offset|)

and the I/O lines part by 80 % of VDD a time t_io after CSL, with its own
base and slope in the same form. The cell is restored to the decision, so a
misread is destructive, as in the circuit.

Every parameter comes from block runs at the corner. The model bench
(benches/model.py, run by signoff at every corner) simulates three decks
through the corner's header and the leaf netlists: a cell run (two reads of
cells preset to 90 % and 10 % of VDD: transfer ratio, wordline coupling,
equalizer residual, restore levels, wordline delay), a resolve run (reads of
cells preset to VDD and 0.2 VDD, whose splits lie either side of the sense
bench's: both time laws and the SENSE and CSL line delays) and a hold run
(10 us with the wordline low: droop of a stored 1 and a stored 0). Their
sense path is the schematic equalizer, sense amplifier and restore latch
with the drawn core's extracted capacitance added on each net. The bench
then runs the model in Icarus on the sense bench's stimulus and the sense
bench itself on the column with the extracted core, and prints the model's
error on sense time (model_agreement) and on the pair's resolve time
(model_resolve) for the stored 1 and the stored 0. The table gives the
read with the larger sense-time error at each corner, from the CI run on
commit 37874cd.

| Corner | Sense time, model / extracted | Error | Resolve, model / extracted | Error |
|---|---|---|---|---|
| tt | 3.387 / 3.368 ns | +0.6 % | 1.318 / 1.234 ns | +6.8 % |
| ss_cold | 4.213 / 4.445 ns | -5.2 % | 2.573 / 2.681 ns | -4.0 % |
| ff_hot | 4.009 / 3.729 ns | +7.5 % | 1.598 / 1.474 ns | +8.4 % |
| sf_cold | 3.579 / 3.484 ns | +2.7 % | 1.700 / 1.625 ns | +4.6 % |
| fs_hot | 3.427 / 3.177 ns | +7.9 % | 1.370 / 1.259 ns | +8.8 % |

The residual offset's mean and sigma are not measured by the model bench,
which runs nominal devices. `make model-params` runs the model bench and
the offset bench (30 mismatch samples, extracted core) at each corner with
`signoff sim` and writes model/params/CORNER.txt, which is committed with
its generator. The sequencer testbench reads the tt file.

The model's planted fault (tests/faults/half_pair_in_schematic.patch)
halves the pair's inverter widths in the schematic and leaves the drawn
core as it is. The model then resolves 52 to 81 % slower than the extracted
column at every corner, so model_resolve fails, while the column's own sense
time does not move, because the column simulates the drawn core. At
ff_hot and fs_hot the slow pair leaves the resolve run's weak read short of
an 80 % I/O split, so the model has no I/O law there and model_agreement is
left unmeasured. A one-off run on a copy of the extracted column with the
drawn pair halved gave a resolve time of 4.6 ns against 3.0 ns at ss_cold
and moved the sense time from 5.0 to 5.7 ns, still within its 6 ns limit.

The bit-error rate comes from `make ber`, which runs model/ber_tb.sv over
10^6 random accesses (reads and writes of random data to random rows, back
to back, with a 10 us hold after every 100th access, seed 1) at the corner
whose worst read has the least margin over the residual offset in sigmas,
and writes model/ber_results.md. The last run used the ss_cold parameters.

| Figure | Value |
|---|---|
| Reads, writes, holds | 499,569, 500,431, 9,999 |
| Bit errors | 0 |
| Counted rate, one-sided 95 % upper bound | 6e-6 per read |
| Least read split, least margin over the drawn offset | 98.3 mV, 88.2 mV |
| Margin estimate, worst read (held 10 us, read after the opposite data) | 37.8 sigma, a Gaussian tail of about 1e-312 |

The counted bound is set by the pattern's length. The margin estimate
assumes that the residual offset stays Gaussian that far out, which no
sample can show. The model's worst split at ss_cold (98.3 mV) is 1.7 mV
above the hold bench's least signal there on the extracted column
(96.6 mV). The cause of the difference was not looked into.

## 8 Sequencer

The sequencer has two tests in Icarus. The reset test counts the outputs
that are unknown after reset (logic_reset) and checks the phase levels of
six accesses, three of them back to back. The self-checking bench (tests/rtl/sequencer_bench_tb.sv)
runs the sequencer against the column model and checks every phase edge of
every output against rtl/phases.svh in reads and writes, back-to-back
accesses with the request held, a request while busy, SET against CSL and
TRIM against SENSE, and that every read returns the data last written to
its row (logic_bench, 10,608 checks). The planted logic fault
(set_into_csl.patch) holds SET one half tick into CSL and gives 48 failures.

`make flow` runs flow/run.sh, which takes the sequencer through the kit's
stock OpenROAD flow (ORFS, platform ihp-sg13g2) from synthesis to a routed
design, with CORNERS slow and fast, a 5 % derate on every delay, a 2.5 ns
clock whose half-period paths are timed as they are, and OR_SEED 7. It
takes about 140 s on 2 cores. Its settings follow the kit's notes in
`signoff help closing`. The routed sequencer has these figures, from the CI
run on commit 37874cd.

| Figure | Value |
|---|---|
| Die | 175.3 um square, 30,730 um2 |
| Core | 19,008 um2 |
| Standard cells | 518, of which 86 flip-flops (2,838 fill cells besides) |
| Cell area, utilisation | 8,981 um2, 47.3 % |
| Worst setup slack | 0.059 ns, slow corner |
| Worst hold slack | 0.124 ns, fast corner |
| Routing violations | 0 |

The outputs change on both clock edges, each the XOR of a rising-edge and a
falling-edge register. The levels of each odd half tick are decoded a full
period ahead, so every half-period path is one XOR gate (Design failures,
Sequencer setup at the slow corner).

## 9 Crossings

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges: ss and sf at -40 C and 1.08 V, ff and fs at
105 C and 1.08 V, each at VPP 3.0 and 3.6 V, and ss devices with bcs
passives and ff devices with wcs passives. `make crossings` runs
crossings/crossings.toml and writes crossings/results.md with every figure,
failures too. The last run (`make crossings CROSSINGS_JOBS=8`, 3.9 minutes
on 8 cores, on the sources of commit 37874cd before they were committed)
met every row.

| Row | Worst figure | At |
|---|---|---|
| wordline_delay | 0.940 ns | fs, 105 C, 1.08 V, VPP 3.0 V |
| trim_stability | 79.3 degrees | ss devices with bcs passives, -40 C |
| trim_startup | 0.73 mV | ss, -40 C, 1.08 V, VPP 3.0 V (extracted core) |
| sense_time | 4.67 ns | ss devices with bcs passives, -40 C, 1.08 V |
| bitline_signal | 76.2 mV | ff, 105 C, 1.08 V, VPP 3.6 V |
| row_cycle | 20.0 ns | every crossing |
| restore_level | 97.8 % | fs, 105 C, 1.08 V, VPP 3.6 V |
| lv_stress | 1.20 V | ff devices with wcs passives, 105 C, 1.08 V |
| set_csl_gap, trim_sense_gap | 0.124 ns, 1.24 ns | ff and fs, 105 C, 1.08 V, VPP 3.0 V |

The equalizer split found at slow and cold is kept as the project row
bitline_signal_cold, and the wordline delay now runs at both core supplies
and both VPP ends at every corner.

## 10 Error budget against simulation

The error budget (`make budget`, ruttrimsense/budget.py) takes each item at
the corner worst for it from short ngspice runs of the kit's devices. It now
takes the inverter gain A and the coupling ratio k at every corner, checks
the 6 mV offset budget at the corner with the lowest gain (ff_hot), and adds
the independent 3-sigma offset terms in quadrature. Run on the sources of commit 37874cd,
its offset at ff_hot is 9.25 mV for the scaled pair with 2.6 um trim
switches, over its own 6 mV (the 12 mV limit is the specification's),
because the wider switches inject more charge. The offset bench gives
6.11 mV there in the CI run on the same commit. Its trim time constant at
ss_cold is 0.81 ns. Its figures are for the schematic. They carry neither
the drawn core's wiring nor the equalizer's leftover split that the
untrimmed latch sees, which together set the offset at ss_cold (Design
failures, Trim settling on the drawn core).

## 11 Building and sign-off

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts under
$FLOW_HOME, GNU make, Python 3.11 with pytest and matplotlib, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off tool.
Only the last line SIGNOFF PASS of `signoff run` is signed off; SIGNOFF OPEN
means that every failing item is on the pending list (signoff/pending),
which CI prints.

Two commands set up a fresh machine. The first runs the main job (sequencer,
error budget, layout and the whole sign-off), the second passes the tests:

```
make deps signoff
make deps test
```

CI (.ci/run) runs `make deps test` and `make layout`, then `signoff run` on
signoff/sense_core.toml, signoff/bitcell.toml and signoff/ruttrimsense.toml,
and prints
signoff/pending, the time of every run and the total. The flow bench runs
`make flow` inside the column's sign-off.

These targets are run by hand, never in CI, and each writes a committed
result with its generator.

| Target | Result |
|---|---|
| `make crossings` | crossings/results.md, the range crossings |
| `make model-params` | model/params/CORNER.txt, the model's parameters at each corner |
| `make ber` | model/ber_results.md, the bit-error rate |
| `make plots` | doc/plots/*.png, the datasheet's plots, from a whole sign-off run |

A run of .ci/run on commit 37874cd in a fresh clone with an empty HOME took
855 s (14.3 minutes) on 8 cores, against the 30-minute aim. It ended
SIGNOFF PASS for the sense core and the bitcell, and SIGNOFF OPEN for the
column, whose one failing row is the listed nominal offset at ss_cold. The
build, tests, layout and the two drawn blocks' own sign-offs took 19 s. The
run used about 99 CPU minutes, most of it in the ten checkerboard runs (34
CPU minutes), the 155 offset runs (29 CPU minutes) and the 40 cycle runs
(20 CPU minutes). The model bench took 131 CPU seconds over its five
corners and the flow 104 s. The planted faults took 76 s of wall time, and
the model's fault ran its row at five corners in 124 CPU seconds.

Five planted faults are caught in that run, each by the row that it names.

| Fault | Slip | Caught by |
|---|---|---|
| narrow_trim_switch | trim switches drawn and entered at a stale 0.8 um (redraws the core) | trim_startup |
| half_width_cascodes | the level shifter's cascodes at half width | wordline_delay |
| half_pair_in_schematic | the pair's inverters halved in the schematic, the drawn core left as it is | model_resolve (+52 to +81 %) |
| set_into_csl | SET held one half tick into CSL by the sequencer | logic_bench (48 failures) |
| swapped_coupling_plates | one coupling capacitor with its plates swapped (signoff/sense_core.toml) | LVS |

## 12 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | Magic scripts of the bitcell and the sense core |
| benches/ | ngspice decks and Python command benches |
| rtl/ | sequencer and its generated phase table |
| model/ | column model, its sense-time and bit-error testbenches, parameters and bit-error result |
| flow/ | the sequencer's OpenROAD flow settings and script |
| ruttrimsense/ | phase table, error budget, offset and model measurements, flow report reader, bit-error rate |
| crossings/ | crossing configuration, its recorder and the last results |
| tests/ | unit tests, the sequencer's tests, test cases and planted faults |
| signoff/ | sign-off configurations, locked limits and pending list |
| doc/ | datasheet and its plots, design review table and design failures |

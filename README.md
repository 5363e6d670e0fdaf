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

This first landing is the whole column as schematic netlists on the kit's
devices. No block is drawn yet, and the real-number model and the sequencer's
own flow are not built. Every figure below comes from a schematic netlist
with junction areas and estimated wire loads.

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
benches/phases.inc.

| Phase | High from, to (half ticks) | Action |
|---|---|---|
| eq | 0, 3 | bitlines to VBLP |
| trim | 0, 5 | each inverter closed on itself; EQ falls a full tick before TRIM |
| wl | 6, 14 | charge sharing, then restore |
| sense | 8, 15 | pair cross-coupled through restore |
| set | 8, 9 | foot on, the set NMOS pull the losing bitline; off before CSL |
| lat_en | 9, 16 | restore latch on |
| csl | 9, 12 | I/O lines read or written; gated by the SET line in the buffers |
| iopre | 13, 8 | I/O precharge, off from half tick 8 until CSL has closed |
| wen | 8, 12 | write pull-downs, write accesses only |

An offset is positive when a stored 1 needs more signal than a stored 0, that
is, when the true inverter trips above the complement one.

## 4 Results

The tables give each row with the worst figure over its corners and
conditions. Every figure comes from one whole `signoff run
signoff/ruttrimsense.toml` of this tree on schematic netlists (report in
build/signoff/ruttrimsense/report.json), from the bench and corner named.
Rows still unmet are listed in signoff/pending with their reason.

Specification rows:

| Row | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| checkerboard_typical | 16 bits, both patterns | 16 and 16 | tt | checkerboard |
| checkerboard | 16 bits, both patterns, every corner | 16 in all 10 runs | every corner | checkerboard |
| offset_after_trim | within 12 mV, \|mean\| + 3 sigma of 30 samples | 2.82 mV | ss_cold | offset |
| offset_before_trim (stretch) | printed only | 24.0 mV | fs_hot | offset |
| offset_sigma_stretch (stretch) | at most 2.0 mV sigma | 0.87 mV | fs_hot | offset |
| bitline_signal | at least 60 mV | 82.9 mV (stored 0) | ff_hot | hold |
| sense_time | at most 6 ns | 3.46 ns | ss_cold | sense |
| row_cycle | at most 25 ns | 20.0 ns | all 20 conditions | cycle |
| restore_level | at least 90 % | 98.7 % | ss_cold, 105 C, 1.08 V | cycle |
| access_energy | at most 1.5 pJ | 1.81 pJ, unmet | tt | energy |
| trim_stability | at least 60 degrees | 68.5 degrees | ss_cold | trim_loop |
| trim_startup | at most 1 mV | 0.61 mV | ss_cold | trim_settle |
| retention_1ms (stretch) | 2 bits | 2 bits | ff_hot | retention |
| model_agreement | within 15 % | not built yet | | |
| logic_bench | 0 failures | not built yet | | |
| logic_reset | 0 outputs | 0 in make test, not taken by signoff | | logic |
| flow_setup, flow_hold, flow_routing | 0 ns slack, 0 violations | not built yet | | |

The project adds these rows of its own:

| Row | Limit | Worst figure | At | Bench |
|---|---|---|---|---|
| lv_stress | at most 1.5 V on any lv device | 1.44 V | ss_cold, -40 C, 1.32 V | cycle |
| directed_read | reads 1 | 1 (trip mismatch 20.5 mV against the 1) | tt | directed_read |
| set_csl_gap | at least 0 ns | 0.124 ns | fs_hot | sequencer_cosim |
| trim_sense_gap | at least 0 ns | 3.74 ns | fs_hot | sequencer_cosim |
| wordline_delay | at most 1 ns | 0.886 ns | fs_hot | wordline |
| model_resolve | within 15 % | not built yet | | |

The hold bench writes its cells through the column. Run once more with the
cells preset to 90 % of their rails (`signoff sim signoff/ruttrimsense.toml
hold --corner ff_hot --at preset=1`), it gave 62.2 mV for a stored 0 and
83.6 mV for a stored 1. At ss_cold the pair resolves (sense bench, resolve_ns)
in 1.14 ns, within the 1.25 ns before the latch is enabled.

The largest hv device voltage is 3.73 V at ff_hot (wordline bench, VPP
3.6 V), 13 % over the hv devices' 3.3 V rating. Every hv device is at L 0.5 um
or more and the NMOS pull-downs are cascoded with their gates at VDD. The
bench prints the largest voltage between two terminals of any hv device of
the driver and cell, without naming the device.

## 5 Error budget against simulation

The error budget (`make budget`, ruttrimsense/budget.py) takes each item at
the corner worst for it from short ngspice runs of the kit's devices. The
table sets its typical-corner figures beside schematic runs at tt. The offset,
trim and energy figures come from the whole sign-off run above, and the
signal figures from `signoff sim signoff/ruttrimsense.toml hold --corner tt`,
once as written and once with `--at preset=1`.

| Item | Budget, tt | Simulation, tt | Run |
|---|---|---|---|
| Signal of a stored 1, cell at 90 % | 91.2 mV | 96.9 mV | hold, preset=1 |
| Signal of a stored 0, cell at 90 % | 82.5 mV | 80.1 mV | hold, preset=1 |
| Signal of a written 1 and 0 | | 116.6 and 104.8 mV | hold |
| Inverter gain A | 27.8 | 27.7 | offset, mean of 30 samples |
| Coupling ratio k | 0.614 | 0.600 | offset, mean of 30 samples |
| Trip mismatch, \|mean\| + 3 sigma | 22.8 mV | 23.5 mV | offset, 30 samples |
| Offset after trim, \|mean\| + 3 sigma | 6.64 mV | 2.31 mV | offset, 30 samples |
| Trim settling | 2 half ticks needed, 5 given | 0.017 mV left | trim_settle |
| Energy per access | 1.38 pJ | 1.61 to 1.81 pJ | energy |

The budget's offset is an upper bound, since it adds its terms at 3 sigma
each. Its energy takes the control lines as 60 fF and leaves out the control
buffers' own switching, which the energy bench includes. The budget's signal at ff_hot
is 76.1 mV for a 1 and 65.5 mV for a 0, against 83.6 and 62.2 mV from the
preset hold run there.

## 6 Building and sign-off

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13,
Yosys, GNU make, Python 3.11 with pytest, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the project's sign-off tool. Only the last line
SIGNOFF PASS of `signoff run` is signed off; SIGNOFF OPEN means that every
failing item is on the pending list (signoff/pending), which CI prints.

Two commands set up a fresh machine. The first runs the main job (sequencer,
error budget and the whole sign-off), the second passes the tests:

```
make deps signoff
make deps test
```

CI (.ci/run) runs `make deps test`, then the whole sign-off, and prints
signoff/pending and the time of every run.

A run of .ci/run in a fresh clone took 13.3 minutes on 8 cores, of which
the build and tests took 4 s and the sign-off the rest (100 CPU minutes). The
ten checkerboard runs take 52 CPU minutes, about 5 minutes each, and set the
wall time together with the 150 offset samples (27 CPU minutes) and the 20
cycle runs (16 CPU minutes).

## 7 Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | ngspice decks and Python command benches |
| rtl/ | sequencer and its generated phase table |
| ruttrimsense/ | phase table, error budget, offset measurement |
| tests/ | unit tests, the sequencer's reset test and planted faults |
| signoff/ | sign-off configuration, locked limits and pending list |
| doc/ | design review table and design failures |

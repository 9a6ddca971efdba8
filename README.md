# scrim-pipe

scrim-pipe is an 8-bit, 10 MS/s pipelined ADC hard macro on SKY130 for the
motor-control and sensor inputs of a microcontroller. Six 1.5-bit stages with
flip-around MDACs and a 3-bit flash give 9 raw bits. Firmware sums a stored
weight for each stage code and rounds the sum to 8 bits. A production test mode
measures the DAC-step weights of stages one and two by accuracy bootstrapping
(Soenen and Geiger, "An Architecture and An Algorithm for Fully Digital
Correction of Monolithic Pipelined ADC's", IEEE Transactions on Circuits and
Systems II, 1995), and the tester loads them back. The main figure is SNDR
after that correction.

```
 VINP/VINN --> STAGE1 --> STAGE2 --> STAGE3 -> STAGE4 -> STAGE5 -> STAGE6 --> FLASH
  taps -CAL1-^  taps -CAL2-^   (half-current OTA, 100 fF caps)              | 7 comparators
      | C1H/C1L   | C2H/C2L     | C3..C6 (H/L)                               | F1..F7
      v           v             v                                            v
 +------------------ logic: align, calibration sequencer, weights ----------------+
 | aligned codes (DOUT, DVALID)   TEST    forced codes, tap sign, DITH, CALDONE     |
 +---------------------------------------------------------------------------------+
 LADDER: 16 x res_high_po between VREFP and VREFN, thresholds, dither set, +-Vref/4 taps
 CLKGEN: PH1, PH2 with early phases, flash strobe FS    BIAS: IB1..IB6 from IREF, VCMI from VREFN
```

## Results

The figures below come from the whole sign-off run of commit 34313e8 in a
clean clone (`.ci/run`, 2026-12-21). Stage one and stage two use the same
drawn cell, so every row that simulates them runs on stage one's
capacitance-only extraction. The other blocks are schematics with junction
areas and wire estimates, the top-level phase, reference and VCM nets
included. Stage one's layout is also signed off on its own in
`signoff/mdac1.toml`. The worst value over corners (and temperatures, where a
row has them) is given. Rows marked open are on `signoff/pending` with their
reasons.

| Row | Limit | Result | Worst at | Source | Status |
| --- | --- | --- | --- | --- | --- |
| sndr_typ, calibrated SNDR | >= 46 dB | 49.14 dB (margin 3.14 dB) | tt | extraction | met |
| sndr_corners | >= 43 dB | 48.10 dB (margin 5.10 dB; 49.14 at tt, 48.48 at ff_hot) | ss_cold | extraction | met |
| sndr_ripple, 50 mV at 2.5 MHz on VDDA | >= 44 dB | 49.37 dB (margin 5.37 dB) | tt | extraction | met |
| power, every supply and reference | <= 12 mW | 3.69 mW (4.25 at ff_hot) | tt | extraction | met |
| settle_s1, stage one residue to 0.1% | <= 45 ns | 36.2 ns (margin 8.8 ns) | ff_hot, 85 C | extraction | met |
| pm_s1, stage one loop | >= 60 deg | 85.3 deg | ff_hot, -40 C | extraction | met |
| cm_pm_s1, stage one CMFB loop | >= 45 deg | 75.0 deg | ss_cold, -40 C | extraction | met |
| pm_loops, stages two, three and six | >= 60 deg | 81.7 deg | ss_cold, -40 C | extraction (stage two) | met |
| cm_pm_loops | >= 45 deg | 72.1 deg | ss_cold, -40 C | extraction (stage two) | met |
| startup, common mode within 10 mV | <= 2000 ns | 1047 ns | ss_cold, -40 C | extraction | met |
| comp_offset, mean and 3 sigma of 20 samples | +-50 mV | 20.8 mV | ff_hot | schematic | met |
| gain_s1, stage one closed-loop gain shortfall | 0 to 0.5 % | 0.20 to 0.25 % | tt (nearest the limit) | extraction | met |
| rtl_bench, logic testbench failures | 0 | 0 (two listed misses) | Icarus | logic | met |
| rtl_reset, unknown bits after reset | 0 | 0 | Icarus | logic | met |
| model_agreement, inl, cal_recovery | | not built | | | open |
| flow_route, flow_antenna, flow_setup, flow_hold | | not built | | | open |

Every converter run checked all 2,128 decisions of its 19 comparators against
their preamplifier drive, with every strobe inside its window. Under supply
ripple the converter now gives 49.37 dB where it gave 43.69 dB before the
strobe windows, because the deck's long steps across the flash strobe had
inverted decisions backed by 0.5 V of drive (`doc/failures.rst`).

The drawn stage one has no DRC error, matches its schematic in LVS (174
devices, 24 ports) and covers 42,623 um^2 (`signoff run signoff/mdac1.toml`
in the same run).

The project's own rows, from the same run:

| Row | Limit | Result | Source | Status |
| --- | --- | --- | --- | --- |
| switch_ron, input and calibration gates | <= 2500 ohm | 1980 ohm (ss_cold, -40 C) | schematic | met |
| clk_nonoverlap / clk_early_lead / clk_early_lag | >= 1 / >= 0.3 / <= 0.8 ns | 1.44 / 0.43 / 0.54 ns | schematic | met |
| clk_high / clk_edge / clk_skew | >= 47 / <= 0.5 / <= 0.1 ns | 47.5 / 0.41 / 0.065 ns | schematic | met |
| clk_flash_lead, FS before PH1 falls | >= 1 ns | 1.38 ns (ff_hot) | schematic | met |
| bias_error / bias_vcmi / bias_power | <= 5 % / 0.40 to 0.50 V / <= 100 uA | 0.98 % / 0.449 to 0.450 V / 79.1 uA | schematic | met |
| bias_vcmi_ripple, VCMI with 50 mV at 2.5 MHz on VDDA | <= 1.2 mV | 0.70 mV | schematic | met |
| vcmi_pm, VCMI buffer loop | >= 60 deg | 70.6 deg (ff_hot, -40 C) | extraction | met |
| startup_cm / startup_bias | <= 50 mV / <= 5 % | 19.6 mV / 0.97 % (ss_cold, -40 C) | extraction | met |
| comp_delay / comp_ready / comp_power | <= 1 ns / <= 1 ns / <= 5.3 uW | 0.74 / 0.52 ns (ss_cold) / 4.25 uW | schematic | met |
| comp_cm_shift, on stage six | <= 5 mV | 0.52 mV | schematic | met |
| comp_overdrive / comp_preamp_over, on stage six | 0 / <= 20 mV | 0 / -153 mV | schematic | met |
| comp_device_v, largest terminal voltage of a preamplifier or latch device | <= 1.95 V | 1.935 V (ff_hot) | schematic | met |
| flash_thresholds / flash_bubbles, on stage six | <= 15 mV / 0 | 6.31 mV / 0 | schematic | met |

The four stage weights from the sequencer (W1(+1), W1(-1), W2(+1), W2(-1)),
in LSB9, were 127, -128.5, 64 and -64 at tt, 128.5, -129.5, 64 and -64.5 at
ss_cold, and 127, -128, 64 and -64 at ff_hot. The planted faults are caught:
the swapped early clock driver (`tests/faults/clkgen_early_swapped.patch`) by
clk_early_lead, and one of stage one's feedback capacitor units drawn as a
sampling unit (`tests/faults/mdac1_cf_unit_on_cs.patch`) by LVS.

![Output spectrum at tt](doc/spectrum_tt.png)
![Stage one loop gain](doc/loop_s1.png)
![Stage one settling](doc/settling_s1.png)
![Stage one layout](doc/mdac1_layout.png)

The spectrum, loop gain and settling plots come from the tt converter run
and the tt, 27 C `mdac1_loop` and `mdac1_settle` runs of the sign-off run of
commit 9536663, before the comparator change and the strobe windows, on the
extraction, drawn by `scripts/plots.tcl` (which `make plots` runs after its
own simulations). They have not been drawn again. The layout picture comes
from commit 7958920.

### CPU time

The whole sign-off run of commit 34313e8 in a clean clone (`.ci/run`, which
runs `make test`) took 2,979 s of wall time on 8 cores, exited 0 and ended
`SIGNOFF PASS mdac1` and `SIGNOFF OPEN scrim_pipe`. For most of it the
machine also ran the `reltol` 1e-5 reference run. Each run is one ngspice
thread. The converter's figures are its own `cpu_min`, the clock run
included. The block benches' figures are the spans of the files in each run
folder, which leave out the netlist parse before the first file is written.

| Bench | Runs | CPU (min) | Longest run (min) |
| --- | --- | --- | --- |
| converter, tt / ss_cold / ff_hot | 3 | 43.1 / 43.8 / 39.9 | 48.2 (ss_cold, wall) |
| supply_ripple | 1 | 43.4 | 47.7 (wall) |
| startup | 9 | about 47 | 6.7 |
| flash, on stage six | 3 | about 39 | 13.4 |
| comp_stage, on stage six | 3 | about 27 | 11.1 |
| loops | 9 | about 16 | 3.3 |
| mdac1_settle | 9 | about 10 | 1.5 |
| comp (20 mismatch samples at each corner) | 63 | about 2.5 | 0.1 |
| mdac1_loop | 9 | about 1.4 | 0.2 |
| clkgen, bias, switch_ron, rtl | 16 | about 1 | 0.3 |
| `signoff/mdac1.toml` (DRC, LVS, extraction, gain, fault) | | about 1 | 0.7 |
| whole run | | about 315 | |

The longest run is within the 75-minute limit for one run and CI within its
100-minute limit on 8 cores. The goal of 200 CPU-min for a whole run and the
specification's aim of 30 minutes for CI are not met, and are listed in
`signoff/pending` with these figures. A 2-core machine cannot land a whole
run of this content within CI's 120 minutes.

In this run the converter took about 23 CPU-s a period (112 periods). Before
the strobe windows and the merged devices, 10-period `make cpu-periods` runs
took 17.4 CPU-s a period at tt and 19.0 at ss_cold. Merging the parallel
identical devices of the extraction and the standard cells into `m=`
instances took 11 to 16% off, and pacing the windows with a sine instead of
PWL corners about a third (`doc/failures.rst`).

## Using it

You need the sky130A PDK under `$PDK_ROOT`, ngspice 45 with d_cosim and Icarus
Verilog 13, tclsh 8.6 with tcltest, and the sign-off command `signoff`, which
the project needs and does not contain. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on `signoff/pending`.

Run the converter at the typical corner and print its SNDR:

    make converter

Pass the tests (tcltest, then `signoff run signoff/scrim_pipe.toml` whole,
which is what CI runs through `.ci/run`):

    make test

`.ci/run` installs Tcl, make, rsync and patch from Debian's packages when they are
missing, but it only checks for ngspice, Icarus Verilog, Magic, Netgen,
KLayout and `signoff`. The
machine image carries ngspice 45 with its d_cosim glue for Icarus (`ivlng.so`,
`ivlng.vpi`, `libvvp.so`) and Icarus 13, while Debian's packages are ngspice 44
and Icarus 12 without that glue, so installing them would not give a working
co-simulation. Magic, Netgen and KLayout come with the machine image beside
the PDK set-up that they read. A missing tool stops CI with an error.

Other targets: `make ripple`, `make rtl`, `make layout`, `make blocks
CORNER=ss_cold` (every block bench at one corner), `make crossed` (every block
bench at the crossed corners), `make plots` (the plots below, from typical
runs, with gnuplot and KLayout), `make cpu-periods` (CPU time of a
10-period converter run at each corner), `make reference` (the converter
through calibration at its own tolerance and at `reltol` 1e-5, compared),
`make phase-load` (the comparator and flash benches' phase loads and timing)
and `make mutants` (the planted measurement bugs, which `make test` runs).

## Ports

| Port | Direction | Domain | Function |
| --- | --- | --- | --- |
| VINP, VINN | in | VDDA | differential input, 1.2 V peak-to-peak around VCM |
| VREFP, VREFN, VCM | in | VDDA | 1.2 V, 0.6 V and 0.9 V references |
| IREF | in | VDDA | 10 uA bias current into the pin |
| CLK | in | VDDA | 10 MHz sampling clock, 50% duty |
| CAL1, TNEG1, FORCE1, FH1, FL1 | in | VDDA, from VDDD logic | stage one calibration input, tap sign and forced code |
| CAL2, TNEG2, FORCE2, FH2, FL2 | in | VDDA, from VDDD logic | the same for stage two |
| DITH | in | VDDA, from VDDD logic | raises every flash threshold by Vref/8 |
| C1H, C1L to C6H, C6L | out | VDDA, to VDDD logic | sub-ADC decisions of each stage |
| F1 to F7 | out | VDDA, to VDDD logic | flash thermometer code |
| VDDA, VSSA | supply | | 1.7 to 1.9 V analog supply and ground |
| VDDD | supply | | 1.7 to 1.9 V logic supply of `scrim_pipe_logic` |

The logic (`rtl/scrim_pipe_logic.sv`) drives the calibration inputs and reads
the decisions. It aligns the codes of one sample, which is complete four clock
periods after stage one samples it, and runs the calibration when TEST is
asserted, no earlier than 20 periods after reset. Both supplies are held at
the same voltage, so the signals between the core and the logic need no level
shifters.

## Calibration and correction

When TEST is asserted the sequencer calibrates stage two and then stage one.
For each it switches the stage input to the +Vref/4 tap with D forced to 0 and
then +1, and to the -Vref/4 tap with D forced to -1 and then 0. It averages the
back-end value of two samples a code (64 in the model), with DITH toggled on
alternate samples and half an LSB9 added back on the dithered ones. The
weights are W(+1) = B(tap+, D=0) - B(tap+, D=+1) and W(-1) = B(tap-, D=0) -
B(tap-, D=-1), in LSB9 with six fraction bits. Stage one's back end includes
stage two's new weights.

Firmware, and `scripts/correct.tcl` in its place, forms

    value = 255.5 + W1(D1) + W2(D2) + sum(D_k * 2^(8-k), k = 3..6) + (F - 3.5)
    code  = floor((value + 0.5) / 2), clipped to 0..255

with W(0) = 0, so every output code is two raw steps wide and its edge lies
midway between raw codes.

## Verification

Every bench is a plain ngspice deck or a Tcl command in `benches/`, listed in
`signoff/scrim_pipe.toml`, which includes the locked limits
(`signoff/scrim_pipe.limits.toml`) and adds the project's own rows. The
converter bench runs the whole core on transistors with the logic in ngspice's
d_cosim (Icarus): the test mode with two samples a code and the weights taken
from the sequencer's registers, then a 64-sample coherent sine of 7 cycles at
-1 dBFS. It prints the corrected SNDR, the uncorrected SNDR, SFDR, ENOB, the
four weights, each stage's output common mode when TEST starts, supply power
and CPU time. `power_mw` is the power drawn from VDDA and the three references
over the converted record. It leaves out VDDD, because the logic runs in
Icarus through d_cosim and draws no current in the simulation, and the logic's
share of the power budget is 0.5 mW. The converter prints its period count
while it runs, and `make converter` shows it.

Stage one's MDAC is drawn by `layout/mdac1.tcl` (`make layout` builds it into
`build/layout/`) and signed off in `signoff/mdac1.toml`: DRC, LVS, its own
gain row on the extraction, and a planted layout fault. In
`signoff/scrim_pipe.toml` the `mdac1` cell has its layout, so every bench
that uses stage one or two (the converter, supply ripple, start-up, loops,
`mdac1_settle` and `mdac1_loop`) simulates the capacitance-only extraction.
That extraction adds about 70 fF to each summing node and 75 fF to each
output. The back-end stages keep their wire estimates in `mdac_be`. The
extraction carries none of the OTA's node sets, and KLU failed its operating
points, so the loop benches use ngspice's sparse solver with node hints at
each corner's values, and print no margin when an output common mode sits
more than 50 mV from VCM.

The converter runs without device bypass. Bypass reuses a device's last
evaluation while its voltages move less than the tolerances, and the charge
it drops lands on the floating summing nodes (`doc/failures.rst`).

The flash bench and the comparator's `comp_stage` bench drive their inputs
from stage six, with its load trim, real bias and ladder, at stage output
common modes of VCM - 50 mV, VCM and VCM + 50 mV. The flash decides 5 mV
either side of each threshold in both DITH states, and each bound is read
from the stage's actual output before the strobe. The comparator's offset
samples, delay, ready time, power and device voltages stay on a 50 ohm
source (`comp`), because no stage output reaches the 1.05 V of overdrive
that the device-voltage row needs and a 5 mV step through a stage carries
the stage's gain error.
Their phases come from sources with the clock generator's timing and 60 ps
edges at tt through 20 ohm (`benches/clock_phases.inc`), into the loads that
the converter puts on each phase (`benches/phase_load.inc`), because the
clock generator's own transistors cost about 5 CPU-s a period at those
benches' tolerance. `make phase-load` generates both files from a 4-period
converter run at tt with a zero-volt probe in each phase, by the charge that
each edge moves and its 50% crossings.
`make crossed` runs each block's shortest bench at the crossed corners in
`benches/crossed.toml`, outside CI, and `doc/crossed.rst` records that run.

Open items, unmet rows and parts not built yet are listed in
`signoff/pending`, which CI prints. Design failures and their fixes are in
`doc/failures.rst`, and the design review table is `doc/design_review.rst`.

### Strobes and decisions

A StrongARM latch regenerates within about 60 ps of its strobe, and a time
step that crosses a strobe can resolve it against its drive. The converter
deck therefore holds its time step at 25 ps or less through a window around
every strobe: the rise of PH1EB (stages one, three and five), of PH2EB
(stages two, four and six) and of FS (the flash). Each window runs from
0.3 ns before the strobe's 10% crossing to 1.2 ns after it, so a strobe that
moves 0.2 ns with supply ripple still has 1 ns of window after it. A sine on
a 1 pF capacitor, switched on through each window by a behavioural source,
paces the step by truncation error alone. PWL corners every 25 ps, tried
first, cost three times the CPU, because ngspice restarts at first order with
a tenth of the spacing after every corner. The step is held at 100 ps from
the clock edge before each window, because the clock generator's delay chain,
crossed in the deck's long steps, moved the strobes by up to 0.26 ns. Before
the deck is written, `converter.tcl` places the windows from a run of
`clkgen` alone at the corner's supply and temperature, with the converter's
phase loads (`phase_load_comp` and one comparator), and from four periods of
it under supply ripple. After the run the bench fails if any strobe crossed
more than 0.2 ns from its planned instant, or if a planned strobe is missing.

The bench then checks every decision of the 19 comparators. It reads the
preamplifier differential (pb - pa) 10 ps before the strobe's 10% crossing
and the comparator's OUTP 5 ns after it. OUTP high means that pa is the lower
side, so the signed margin is the drive for a 1 and its negative for a 0. The
bench fails if a decision goes against more than 50 mV of drive, or if any
comparator has fewer or more decisions than the strobes planned for its net.
It writes every decision to `decisions.txt` and prints:

| Figure | Meaning |
| --- | --- |
| `decisions_checked` | decisions checked, all comparators |
| `decision_margin_mv` | smallest margin of a decision that follows its drive |
| `decision_worst_mv` | smallest margin of all, negative for a decision against its drive |

Both margins print as 0 in every whole run, from the first strobes of the
run, where the comparators start from the operating point with no drive
(stages two, four and six, 1.6 to 2.0 ns into the run). `decisions.txt`
gives every margin. In the sign-off run of commit 34313e8, read from those
files, no decision after the first period went against its drive at all:
the smallest margin was 0.81 mV at ss_cold and 1.91 mV at tt, and 59 to 74
of the 2,109 decisions of each run had less than 50 mV of drive.

`make reference` runs the deck through calibration twice at tt, at its own
tolerance and at `reltol` 1e-5 (`SCRIM_REFERENCE=1`), and compares them with
`scripts/reference.tcl`. Every aligned word must give the same value with
nominal weights, and every decision with more than 50 mV of drive in both
runs must be the same. Residues move by 0.08 to 0.8 mV between the two
settings, so decisions with less drive may differ without a fault.
`REFERENCE_PERIODS` sets the length (52 periods reach the end of
calibration, which asserts CALDONE on sample 46 at tt). The whole pair at
tt gave the same value for all 46 aligned words and the same decision in all
958 that had more than 50 mV of drive in both runs, with every one of the 988
decisions of each run checked (the run at its own tolerance from commit 7b3f4d6 and
the tight run of commit 17a2fdc, which holds the windows' step near 25 ps at
`reltol` 1e-5 as well). The tight run took 87.0 CPU-min and the other 24.6.

## Files

| Folder | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a block, and the stage, flash and top levels |
| `benches/` | testbench decks and Tcl command benches, the co-simulation wrapper |
| `rtl/` | synthesisable SystemVerilog: `align`, `cal_seq`, `scrim_pipe_logic` |
| `model/` | real-number SystemVerilog model of the analog core |
| `scripts/` | Tcl correction, spectrum, waveform, power, strobe window, decision check, reference comparison, netlist merging, deck sources, flash grid and device-voltage code |
| `tests/` | tcltest files, the logic testbench, test inputs in `tests/cases/`, planted circuit and layout faults in `tests/faults/` and planted measurement bugs in `tests/mutants/` |
| `layout/` | Magic Tcl script that draws stage one's MDAC from the PDK's device generators |
| `signoff/` | sign-off configurations (the converter's and the drawn cell's), the locked limits and the pending list |
| `doc/` | design review table, design failure notes, the crossed-corner run and the plots, made by `scripts/plots.tcl` and `doc/layout_png.py` |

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

Every figure below comes from the schematic, with estimated wire loads, in
the whole sign-off run (`make test` in a clean clone) of commit a3a3bcc on
2026-12-20, which took 3,027 s of wall time on 8 cores. The worst value over
corners (and temperatures, where a row has them) is given. Rows marked open
are on `signoff/pending` with their reasons.

| Row | Limit | Result | Worst at | Status |
| --- | --- | --- | --- | --- |
| sndr_typ, calibrated SNDR | >= 46 dB | 45.35 dB | tt | open |
| sndr_corners | >= 43 dB | 43.46 dB (45.50 at ff_hot) | ss_cold | met |
| sndr_ripple, 50 mV at 2.5 MHz on VDDA | >= 44 dB | 44.97 dB | tt | met |
| power, every supply and reference | <= 12 mW | 3.29 mW | tt | met |
| settle_s1, stage one residue to 0.1% | <= 45 ns | 24.5 ns | ss_cold, 85 C | met on the schematic |
| pm_s1, stage one loop | >= 60 deg | 83.4 deg | ff_hot, -40 C | met on the schematic |
| cm_pm_s1, stage one CMFB loop | >= 45 deg | 75.4 deg | ff_hot, -40 C | met on the schematic |
| pm_loops, stages two, three and six | >= 60 deg | 75.6 deg | ss_cold, -40 C | met |
| cm_pm_loops | >= 45 deg | 71.3 deg | ss_cold, -40 C | met |
| startup, common mode within 10 mV | <= 2000 ns | 2847 ns | ff_hot, -40 C | open |
| comp_offset, mean and 3 sigma of 20 samples | +-50 mV | -30.8 mV | ss_cold | met |
| rtl_bench, logic testbench failures | 0 | 0 (one listed miss) | Icarus | met |
| rtl_reset, unknown bits after reset | 0 | 0 | Icarus | met |
| model_agreement, inl, cal_recovery | | not built | | open |
| flow_route, flow_antenna, flow_setup, flow_hold | | not built | | open |

The project's own rows, all from the same run:

| Row | Limit | Result | Status |
| --- | --- | --- | --- |
| switch_ron, input and calibration gates | <= 2500 ohm | 1980 ohm (ss_cold, -40 C) | met |
| clk_nonoverlap / clk_early_lead / clk_early_lag | >= 1 / >= 0.3 / <= 0.8 ns | 1.42 / 0.42 / 0.53 ns | met |
| clk_high / clk_edge / clk_skew | >= 47 / <= 0.5 / <= 0.1 ns | 47.7 / 0.41 / 0.065 ns | met |
| bias_error / bias_vcmi / bias_power | <= 5 % / 0.40 to 0.50 V / <= 100 uA | 0.98 % / 0.424 to 0.475 V / 47.6 uA | met |
| startup_cm / startup_bias | <= 50 mV / <= 5 % | 55.8 mV (tt, 85 C) / 0.95 % | open / met |
| comp_delay / comp_ready / comp_power | <= 1 ns / <= 1 ns / <= 5.3 uW | 0.73 / 0.51 ns / 1.61 uW | met |
| flash_thresholds / flash_bubbles | <= 15 mV / 0 | 10.0 mV / 0 | met |

The four stage weights from the sequencer (W1(+1), W1(-1), W2(+1), W2(-1)),
in LSB9, were 128, -128, 64 and -64 at tt, 128.5, -129, 64.5 and -64 at
ss_cold, and 127, -127.5, 63.5 and -64 at ff_hot. The planted fault `tests/faults/clkgen_early_swapped.patch` was caught
by clk_early_lead at every corner.

### CPU time

| Run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| converter, 122 periods (sign-off run of a3a3bcc) | 46.1 min | 46.0 min | 42.9 min |
| supply_ripple, 122 periods (same run) | 46.2 min | | |
| converter, 10 periods (`make cpu-periods`, commit 4b7280e) | 4.64 min | 5.45 min | 4.31 min |

About 70 s of each run is parsing and the operating point, so a period costs
about 21 s at tt, 26 s at ss_cold and 19 s at ff_hot on one core. The
converter deck sets `.option klu` and `xtrtol=7`, without which a period took
160 s (see `doc/failures.rst`).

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

`.ci/run` installs Tcl, make and rsync from Debian's packages when they are
missing, but it only checks for ngspice, Icarus Verilog, Magic, Netgen,
KLayout and `signoff`. The
machine image carries ngspice 45 with its d_cosim glue for Icarus (`ivlng.so`,
`ivlng.vpi`, `libvvp.so`) and Icarus 13, while Debian's packages are ngspice 44
and Icarus 12 without that glue, so installing them would not give a working
co-simulation. Magic, Netgen and KLayout come with the machine image beside
the PDK set-up that they read. A missing tool stops CI with an error.

Other targets: `make ripple`, `make rtl`, `make blocks CORNER=ss_cold` (every
block bench at one corner) and `make cpu-periods` (CPU time of a 10-period
converter run at each corner).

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
share of the power budget is 0.5 mW. Every figure in this README comes from the schematic, with
estimated wire loads. Nothing has been drawn or extracted yet.

Open items, unmet rows and parts not built yet are listed in
`signoff/pending`, which CI prints. Design failures and their fixes are in
`doc/failures.rst`, and the design review table is `doc/design_review.rst`.

## Files

| Folder | Contents |
| --- | --- |
| `spice/` | one hand-written subcircuit a block, and the stage, flash and top levels |
| `benches/` | testbench decks and Tcl command benches, the co-simulation wrapper |
| `rtl/` | synthesisable SystemVerilog: `align`, `cal_seq`, `scrim_pipe_logic` |
| `model/` | real-number SystemVerilog model of the analog core |
| `scripts/` | Tcl correction, spectrum, waveform and power code |
| `tests/` | tcltest files, the logic testbench, test inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `layout/` | Magic Tcl script that draws stage one's MDAC from the PDK's device generators |
| `signoff/` | sign-off configurations (the converter's and the drawn cell's), the locked limits and the pending list |
| `doc/` | design review table, design failure notes and the plots, made by `scripts/plots.tcl` and `doc/layout_png.py` |

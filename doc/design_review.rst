Design review
=============

The plan was reviewed before design work by reading and hand or behavioural
arithmetic (cases 1 to 9). The first transistor cut was then read netlist by
netlist and its plan changes read once more (cases 10 to 21), and the changed
comparator, flash strobe and simulation settings were given to a fresh reader
with the specification and the plan, who worked cases through them by hand
(cases R1 to R4). The comparator was read again after its preamplifier's
loads became resistors (cases R8 to R14). The landed converter and the plan
for resolving every strobe were read once more (cases 22 to 33), and the
comparator without its reset pump was read by a fresh reader (cases C1 to
C5). Cases P1 to P8 were found by the
project's own benches and runs. Each table keeps every case that held, what
was done about it and the test or run that covers it. A case marked *open*
is on ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - During calibration every residue reaches the flash on its zero
       threshold. Noiseless samples are identical, so averaging alone leaves a
       weight up to 1 LSB9 wrong (W2 = 63 for 63.85, W1 = 125 for 127.4 at 60 dB
       of OTA gain).
     - serious
     - Subtractive dither: DITH raises every flash threshold by Vref/8 on
       alternate samples, in the same order for both codes of a pair, and the
       sequencer adds the known half LSB9 back. Stage one's back end keeps stage
       two's weight fractions. With two samples a code the resolution is
       0.5 LSB9, and stage two's error enters stage one's weight twice (see
       case P1).
     - ``rtl`` bench cases ``ideal``, ``stage_two_gain`` and
       ``gain_and_mismatch``; ``correct.test`` case ``calibration-1``; the
       converter prints the four weights (``sndr_typ``).
   * - 2
     - Transmission gates near mid-rail at 1.7 V, -40 C, ss: both devices of a
       standard-threshold gate are below threshold, so the input, top-plate,
       D = 0, CMFB and calibration switches do not settle.
     - serious
     - Top plates and the OTA input sit at VCMI (about 0.45 V) with NMOS
       switches and a PMOS LVT input pair. Cs is split in two, so D = 0 puts
       one unit on each reference. Input, calibration and tap gates are LVT.
     - ``switch_ron`` at ss_cold (project row ``switch_ron``); ``mdac1_settle``
       at -40 C; ``sndr_corners`` at ss_cold.
   * - 3
     - The half-current OTA on lighter loads loses phase margin (stage six on
       the flash about 45 degrees, stage two below 60 at ff_hot).
     - serious
     - The half OTA scales every width by 0.5. Each MDAC has a MIM load
       (``wload``). Switch junctions, OTA drains and CMFB capacitors put the
       real C_L/beta at 2.6 to 2.9 pF, so only stage six, on the flash, gets
       extra load (a 6 um square, 72 fF a side). The loops bench shows at
       least 75.6 degrees without matching C_L/beta stage by stage.
     - ``loops`` at every corner and at -40, 27 and 85 C (``pm_loops``,
       ``cm_pm_loops``).
   * - 4
     - A converter run of about 1,400 devices over 125 periods takes 18 to 71
       CPU minutes, past the default time-out.
     - serious
     - ``converter`` and ``supply_ripple`` have ``minutes = 120`` and stand
       first. Start-up is 20 periods and calibration takes 32. CPU per period
       is measured by ``make cpu-periods`` and recorded in the README.
     - ``make cpu-periods``; the converter prints ``cpu_min`` at each corner.
   * - 5
     - The INL budget missed the 9-bit grid under the 8-bit transitions and the
       calibration error.
     - moderate
     - Budget 0.25 + 0.15 + 0.1 LSB.
     - ``inl`` row of the model (open, model not built).
   * - 6
     - Standard cascoded bias mirrors need about 1.35 V at ss_cold.
     - moderate
     - Wide-swing cascodes in ``bias``.
     - ``bias`` bench at every corner (project rows ``bias_error``,
       ``vcmi``); ``startup`` (``bias_error_pct``).
   * - 7
     - Five periods before TEST are too few for the SC CMFB to start.
     - moderate
     - The sequencer acts on TEST only 20 periods after reset.
     - The converter prints each stage's output common mode when TEST starts;
       ``startup``.
   * - 8
     - ``round(code9/2)`` of a clipped 511 gives 256, so there are 257 codes.
     - moderate
     - 8-bit code = floor((value + 0.5)/2), clipped to 0..255 (see case P2).
     - ``correct.test`` cases ``code8-1`` to ``code8-3``.
   * - 9
     - The SNDR budget was written in uV squared, a factor of 10^6 off.
     - moderate
     - Budget restated in mV squared.
     - The thermal share against ``.noise`` is a model item (open).

Found by the project's benches
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - P1
     - Two dither levels cannot recover the weights to 0.25 LSB, even with 64
       samples. With a 0.1% stage-two gain error W2 reads 63.5 for 63.94 and
       W1 reads 127.0 for 127.87.
     - serious
     - Shown by the ``rtl`` bench. Four dither positions one ladder tap apart
       for 64-sample calibration are planned with the model. The transistor
       run keeps two positions, because it takes two samples a code.
     - ``rtl`` case ``stage_two_gain``, a listed miss; ``cal_recovery``
       (open).
   * - P2
     - With floor(value/2) a weight error of 0.02 LSB9 moves every transition
       of one segment by half an LSB.
     - moderate
     - floor((value + 0.5)/2), clipped to 0..255, in the correction script.
       Nominal codes are unchanged.
     - ``correct.test`` case ``code8-3``.
   * - P3
     - The start-up figure passes when the bias never starts or a CMFB locks at
       a rail, because the final value is then the rail.
     - moderate
     - ``startup`` also prints the worst final output common mode error from
       VCM and the worst OTA bias current error, each held by a project row.
     - ``startup`` rows ``startup_cm`` and ``startup_bias`` at every corner
       and temperature.
   * - P4
     - A stage's forced code and calibration input changing on the clock edge
       that ends its sampling race the top-plate switch.
     - serious
     - Each stage's settings change at the start of its own sampling phase
       (stage two from falling-edge registers), and the stage latches the
       forced code at the end of sampling.
     - ``rtl`` bench; converter calibration at every corner.
   * - P5
     - At every reset the StrongARM's tail rises to near VDDA and pumps the
       latch pair's gates, which are the preamplifier outputs. Diode loads
       only pull up, so an output whose side carried no current floated up
       to 2.4 V at ff_hot, followed the tail down at the strobe and inverted
       decisions with 0.5 V of overdrive (14.94 dB at ff_hot).
     - serious
     - Resistor loads (600 kohm of xhigh_po) pull the outputs back either
       way, and a latch pair of half the width halves the pump, which still
       reaches about 0.8 V over VDDA during reset (R8). The outputs are at or
       below VDDA before every strobe. The comparator bench takes three
       decisions 450 mV from the trip point and reports the highest
       preamplifier output above VDDA before each strobe.
     - ``comp`` row ``comp_preamp_over`` at every corner (465 mV over VDDA
       at ff_hot before the fix, see R9); ``sndr_corners``.
   * - P6
     - The converter deck's device bypass reuses a device's last charges
       while its voltages move less than the tolerances, and what it drops
       lands on the floating summing nodes. Stage one's residue scattered by
       0.79 mV rms under supply ripple against 0.08 mV without bypass, and
       the extracted converter gave 42.48 dB under ripple.
     - serious
     - Bypass is off in the converter. It also resolved the withdrawn
       comparator cut's decisions (R8) the right way. Whole runs on the
       extraction took 42.2 to 48.0 CPU-min without bypass against 39.8 to
       44.2 with it. Under ripple the converter gave 43.69 dB without
       bypass, so ``sndr_ripple`` stays open for another cause.
     - ``sndr_ripple`` (open); ``doc/failures.rst``.
   * - P7
     - The comparator and flash benches took their phases from ideal pulses
       with 0.4 and 1 ns edges, while the clock generator's edges are 40 to
       65 ps under the converter's phase loads (16 to 216 fF a net). The
       converter deck itself resolves those edges as 0.14 to 0.16 ns,
       because its time step is set for the residues.
     - moderate
     - Both benches take the clock generator's tt timing and 60 ps edges
       through 20 ohm into the converter's phase loads. The converter's
       coarse edges stay, because resolving them would multiply its cost;
       the comparator's behaviour at the real edge is judged by its bench.
       ``clk_edge`` keeps its 2 pF load, which is ten times the largest
       phase load and bounds the edge from above.
     - ``comp`` and ``flash`` benches (``strobe_edge_ns``).
   * - P8
     - Under supply ripple the converter deck's 2 ns step between clock
       edges let the flash invert 1 or 2 codes in 9 of 20 periods, with one
       preamplifier output at VDDA (43.69 dB on ``sndr_ripple``). A 0.2 ns
       cap, or the clock generator on a clean supply, gave every decision
       right.
     - serious
     - Fixed by the strobe windows of case 22. With them every decision
       under ripple follows its drive, and ``sndr_ripple`` gave 49.37 dB
       (sign-off run of commit 34313e8), so the loss was the solver's.
     - ``sndr_ripple``; ``decisions_checked`` in ``supply_ripple``.

Changes to the plan
-------------------

The blocks keep the plan's structure. These interfaces differ from its block
table, each for the reason given.

* ``comp`` has seven more ports than the plan's list: RDY, high once the
  latch has resolved; VCM, the fixed bias of the gate sides of its input
  capacitors; and the track and hold phases TRK, TRKB, HLD and HLDB with
  HLDE, an early copy of HLD that releases the gates first. The stage closes
  its reference switches on PHA and both comparators' RDY, which is the plan's
  rule that the DAC switches close only after both comparators have resolved.
  A stage comparator tracks on its stage's PHS and holds on PHA, and the flash
  tracks on PH1 and holds on PH2 with PH2E. An earlier cut made this timing
  inside the cell and cost the converter run about 40% more time (cases R1
  to R7 were worked on these changes).
* ``flash`` takes VCM, PH1, PH1B, PH2, PH2B and PH2E, and a single DITH,
  which it retimes on FS.
* ``ota`` makes CMREF itself, from a replica of one OTA half circuit, so
  CMREF tracks the OTA over corners. ``mdac1`` and ``mdac_be`` therefore have
  no CMREF port.
* ``mdac1`` and ``mdac_be`` take the decision as DH, DL and DEN (thermometer
  bits and enable) in place of DP and DN, and ``mdac1`` takes CALB beside CAL.
  The switch drives are decoded inside the MDAC.
* The calibration tap sign is chosen in ``stage_cal`` by four LVT gates on
  T6 and T10 under TNEG, so ``mdac1`` sees one tap pair.
* Stage two's calibration settings change on the falling clock edge, and
  each calibrated stage latches its forced code while it samples (case P4).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 10
     - A StrongARM side that sums a signal device and a threshold device has
       an exact threshold only when the input common mode equals the
       ladder's. With stage outputs 25 to 56 mV low at ss_cold the flash
       stretched by 20 to 35%, and its kickback reached stage six unbalanced.
     - serious
     - The comparator forms Vin - Vth on two 50 fF MIM capacitors. The gate
       sides are reset to VCM while the input sides sit on the thresholds,
       then the input sides track the signal. A preamplifier (one LVT pair at
       a fixed bias) sits behind the capacitors, so the latch's kick never
       reaches the gates or the driving stage.
     - ``comp`` bench at VCM - 50 mV, VCM and VCM + 50 mV at every corner
       (project row ``comp_cm_shift``); ``flash`` bench; ``sndr_typ``,
       ``sndr_corners``.
   * - 11
     - With the switched-capacitor CMFB any error of CMREF passes one for one
       to the output common mode, and unequal charge from the PMOS and NMOS
       reference switches moved it in 5 to 16 mV steps.
     - serious
     - CMREF comes from a replica of a whole OTA half circuit. The NMOS
       reference switches have the PMOS switches' gate area.
     - ``startup`` and ``startup_cm`` at every corner and at -40, 27 and
       85 C, from a record whose settling instant is not in its last ten
       periods; ``loops`` prints each stage's common-mode offset.
   * - 12
     - The flash strobed on PH1E and decided while stage six's feedback and
       DAC switches were already being released on PH1.
     - serious
     - ``clkgen`` makes the flash strobe FS from its non-overlap latch, three
       delay cells ahead of PH1E, so FS rises 1.3 to 1.4 ns before PH1 falls.
     - ``clkgen`` row ``clk_flash_lead`` (at least 1 ns) at every corner;
       converter.
   * - 13
     - VCMI was VDDA/4, so 50 mV of supply ripple left about 9 mV on the
       summing nodes, and the MDAC benches used an ideal VCMI.
     - serious
     - VCMI is 0.75 VREFN from a res_high_po divider on the reference,
       buffered by a 60 uA output stage. Every block bench takes VCMI, the
       bias currents and the taps from the real ``bias`` and ``ladder``.
     - ``bias`` row ``bias_vcmi_ripple``; ``sndr_ripple``.
   * - 14
     - The flash has no redundancy but was judged only nominally.
     - serious
     - The flash comparators are the same cell as the sub-ADC comparators,
       whose threshold sits on capacitors, so each one's error under
       mismatch is that cell's input-referred offset.
     - ``comp`` row ``comp_offset`` (20 samples at every corner) and the
       flash bench (nominal). A run of all seven comparators with mismatch
       inside the flash is open (see ``signoff/pending``).
   * - 15
     - A whole sign-off run cost about 338 CPU-min, about 170 min on a
       2-core machine.
     - serious
     - *Open.* See case 17. Stage one's extraction, the sparse solver that
       it needs in the loop benches, the real clock edges in the comparator
       benches and the converter without device bypass keep the whole run
       well over 200 CPU-min.
     - Each bench's CPU and the whole run's CPU in the README;
       ``cpu_whole_run`` in ``signoff/pending``.
   * - 16
     - The logic testbench checked only the weights, ``make rtl`` could run a
       stale image, and no spectrum test had a DC offset.
     - moderate
     - The ``rtl`` bench adds a conversion case (48 random inputs, every
       stage code, the flash code and the raw value checked at the
       four-period latency) and a bubble case. ``benches/rtl.tcl`` deletes
       its image before compiling and fails on any non-zero exit. Listed
       misses name the weight that fails. ``spectrum.test`` has case
       ``dc-1``.
     - ``rtl_bench``; ``tclsh tests/all.tcl``.
   * - 17
     - At 21 s a period over at least 112 periods the converter costs 39
       CPU-min against 20.
     - serious
     - *Open.* ``.option acct`` showed 282 time points a period, 200 of
       them forced by the 0.5 ns cap that the print step sets. The step cap
       is now 2 ns, the calibration drains the pipeline once for both
       stages, and the run is 112 periods. A later profile found 1,345
       Newton iterations a period, three quarters of the points in the 6 ns
       after each clock edge and 73% of the time in device loads. Device
       bypass, the one setting that saved time, moved the residues and is
       off (P6).
     - ``make cpu-periods``; the converter prints ``cpu_min``;
       ``cpu_converter`` in ``signoff/pending``.
   * - 18
     - A preamplifier that subtracts the threshold with a second pair repeats
       case 10.
     - serious
     - The threshold is subtracted on the capacitors. The preamplifier has
       one pair, whose gates always sit near VCM at the trip point.
     - As case 10.
   * - 19
     - Four dither positions need a two-bit DITH and VREFP in the flash mux.
     - moderate
     - Not built. The transistor run keeps two positions at two samples a
       code.
     - Open, with the model (``signoff/pending``).
   * - 20
     - ``bias`` had no reference input and ``clkgen`` no flash strobe.
     - moderate
     - VREFN into ``bias``; FS and FSB out of ``clkgen``.
     - ``bias`` and ``clkgen`` benches.
   * - 21
     - No bench showed the VCMI buffer's loop.
     - moderate
     - The output stage is sized for the loop's bandwidth.
     - ``loops`` row ``vcmi_pm`` at every corner and temperature.

Review of the changed comparator and flash strobe
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R1
     - A standard-threshold input pair at ss, 1.7 V, -40 C keeps about 70 mV
       of overdrive on floating gates at VCM, which would stretch the
       decision past the flash strobe's lead.
     - serious
     - LVT devices in the preamplifier and the latch pair.
     - ``comp`` rows ``comp_delay`` (0.79 ns worst, ss_cold) and
       ``comp_ready``.
   * - R2
     - Without isolation behind the capacitors, far comparators' kicks pass
       to stage six's output (about 0.29 pF) and stretch the outer flash
       thresholds by 14 to 49 mV.
     - moderate
     - The preamplifier isolates the gates and the driving stage from the
       latch.
     - ``flash`` bench with a source like stage six's output.
   * - R3
     - FS's fall, where the thresholds are frozen, comes about 2 ns after the
       clock edge that moves DITH, and the 0.8 pF mux capacitors would not
       settle in that time.
     - moderate
     - The mux capacitors are gone, and the flash retimes DITH on FS's rise.
       The sequencer corrects each sample by the dither set one edge
       earlier, and the model follows.
     - ``rtl`` bench; converter weights.
   * - R4
     - The CPU gain of a larger time step was not shown.
     - moderate
     - Measured with ``.option acct`` on three-period runs before the
       change: 4,435 Newton iterations at the 0.5 ns cap, 3,312 at 2 ns and
       3,221 at 5 ns.
     - ``make cpu-periods``.
   * - R5
     - When the comparator took its timing from the stage phases, the flash
       testbench still had the old ports and stopped on its first line, so
       nothing measured the flash's new timing.
     - serious
     - The flash bench was rewritten with the clock generator's phase timing
       and a source like stage six's output.
     - ``flash`` rows ``flash_thresholds`` and ``flash_bubbles`` at every
       corner.
   * - R6
     - The gate switches and the threshold switches opened on the same PH2
       edge, so the threshold switches' charge could reach the held threshold
       before the gates froze (an estimated 3 to 15 mV at the outer flash
       comparators).
     - moderate
     - The gates are released on HLDE, which is PH2E in the flash. The stage
       comparators release them on PHA, because a few millivolts are far
       inside their +-Vref/4 redundancy.
     - ``flash`` bench (every threshold within 5 mV).
   * - R7
     - The comparator bench's strobe had 1 ns edges and its TRK fell 0.15 ns
       after the strobe's mid-point, which matches neither use.
     - minor
     - The bench uses the clock generator's 0.4 ns edges and lets TRK fall
       0.42 ns after the strobe, as PHS does in a stage.
     - ``comp`` bench rows.

The last reading also noted that the preamplifier's time constant (an
estimated 8 to 14 ns) leaves the outer flash comparators recovering from
saturation at the start of each PH1. No bench measures this on its own. The
converter runs cover it through their SNDR.

Review of the resistor-loaded comparator
----------------------------------------

The comparator with resistor loads (P5), the specification and the plan were
read by a fresh reader, who worked the cases below by hand from the netlists,
the kit's models and the runs on record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - R8
     - The reset pump lifts the preamplifier outputs to about 2.7 V at
       ff_hot for a few nanoseconds, so the preamplifier pair sees 2.15 V
       from drain to source and up to 2.36 V from drain to gate in the outer
       flash comparators, beyond the devices' 1.95 V range.
     - moderate
     - Fixed at its cause (cases 23 and 33). Neutralisers on CLK take up the
       latch pair's channel charge, and the preamplifier and latch pairs now
       stay under 1.67 V. A MIM on each output had held the pump to 0.15 V,
       but the converter deck then inverted decisions, which the strobe
       windows of case 22 now prevent.
     - ``comp_device_v`` at every corner.
   * - R9
     - ``comp_overdrive`` passes the diode-loaded cut at every corner, so it
       does not show the fault that P5 found.
     - moderate
     - ``comp_preamp_over`` is the row that fails the diode loads (251 mV at
       tt and 465 mV at ff_hot before the fix). ``comp_overdrive`` stays as a
       check of large-signal decisions.
     - ``comp_preamp_over``; ``sndr_corners``.
   * - R10
     - The offset's mean and 3 sigma at ff_hot is close to the flash's 30 mV
       threshold budget, because the preamplifier's gain is lowest there.
     - moderate
     - Not fixed. 26.2 mV at ff_hot, 23.3 mV at tt and 21.2 mV at ss_cold
       over 20 samples. More gain from larger loads would slow the recovery
       in R12. The flash's own mismatch row is not built.
     - ``comp_offset``; ``flash_mismatch_in_flash`` (open).
   * - R11
     - The preamplifier outputs have no wire estimate.
     - minor
     - Fixed. Each output carries 3 fF. The estimate first went with the
       withdrawn cut of R8 and came back with the reset equaliser.
     - ``comp`` bench; converter runs (not repeated with the estimate).
   * - R12
     - No bench measures the outer flash comparators' recovery from
       saturation while stage six's residue arrives. The estimated error is
       0.4 to 3 mV at ss_cold, always outward.
     - minor
     - Not built. The converter runs cover it through their SNDR.
     - ``sndr_corners``.
   * - R13
     - The README credited the supply-ripple figure to a later commit than
       the run that made it.
     - minor
     - Each figure names its run.
     - README.
   * - R14
     - The sub-ADC decides about one preamplifier time constant after the
       MDAC samples, so an input near 5 MHz moves by 120 to 185 mV in that
       time, beyond the +-Vref/4 redundancy. At the 1.09 MHz test tone it is
       about 40 mV.
     - minor
     - The specification states no input bandwidth. The datasheet is to
       state the limit.
     - Datasheet (not written).

The reader found these cases hold: output levels, gain and headroom at
ss_cold, the decay of the pump before the strobe, the sign of the decision
at the strobe with resistor loads, kickback into stage six, resistor
mismatch, supply ripple on the outputs, power, delay and the common-mode
shift.

Review after the corners and the drawn stage one
------------------------------------------------

The landed converter, its benches and its records were read once more
(cases 22 to 28), and the changed plan for strobe resolution, the decision
check, the CPU limits and the comparator's device row was read by a fresh
reader by hand arithmetic (cases 29 to 33).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 22
     - With ``trtol`` held at 7 the converter deck can cross a strobe in one
       0.3 ns step. In a flash bench on the clock generator under supply
       ripple, 22 of 140 decisions went against 0.52 V of preamplifier
       drive, and none did at ``reltol`` 1e-4, at ``trtol`` 1 or with time
       points every 25 ps around each strobe. Nothing in the converter bench
       noticed, so the 43.69 dB under ripple was the solver's figure.
     - serious
     - The deck holds its step at 25 ps or less from 0.3 ns before every
       strobe (PH1EB, PH2EB and FS) to 1.2 ns after it, paced by a sine on a
       capacitor, and checks every decision of the 19 comparators against
       its preamplifier differential.
     - ``converter`` at every corner and ``supply_ripple``, each printing
       ``decisions_checked``; ``make reference``.
   * - 23
     - The preamplifier outputs are pumped 0.66 to 0.69 V over VDDA at every
       reset (2.48 V at tt) by the latch input pair's channel charge, so the
       preamplifier and latch pairs see more than the 1.95 V that the
       1.8 V devices allow, and no row bounded it.
     - serious
     - Neutralisers (LVT NMOS of half the pair's width, source and drain on
       CLK) take up the opposite charge on CLK's falling edge. Bleeders of
       0.35 uA keep the idle output below VDDA. An equaliser between the
       latch nodes removes their own overshoot at reset, and a cross-coupled
       pair of four times the area brings the offset back to its old level.
     - ``comp_device_v`` at every corner.
   * - 24
     - The flash and comparator benches drive their inputs from ideal sources
       (2 kohm and 0.3 pF, or 50 ohm) at one common mode, where the converter
       hangs them on an OTA output.
     - serious
     - The flash bench drives the flash from stage six (``wload=6``, biased
       from the real ``bias`` and ``ladder``) with its VCM pin stepped to VCM,
       VCM - 50 mV and VCM + 50 mV, and bounds each threshold from the
       stage's own output read 0.3 ns before each strobe. A new
       ``comp_stage`` bench drives a comparator wired as in stage one from
       stage six at the three common modes for ``comp_cm_shift``,
       ``comp_overdrive`` and ``comp_preamp_over``. The offset samples,
       delay, ready time, power and device voltages stay on the 50 ohm
       source, because no stage output reaches 1.05 V of overdrive and a
       5 mV step through a stage carries the stage's gain error. The flash
       grid keeps only the decisions 5 mV either side of each threshold,
       which is stricter than its row, to hold its CPU to about 50 CPU-min.
     - ``flash_thresholds``, ``flash_bubbles``, ``comp_cm_shift``,
       ``comp_overdrive`` and ``comp_preamp_over`` at every corner;
       ``flash_grid.test``.
   * - 25
     - A ``settle_time`` without its ``abs`` and an ``average`` that takes
       points from before its window both pass every waveform test, because
       no test settles from below and every averaged test waveform is
       constant or linear.
     - serious
     - Tests that settle from below (an exponential and a common mode rising
       from 0 V) and a partial window over a parabola. Both helper bugs are
       kept as patches that ``make mutants`` applies to a copy, and each
       makes the tests fail.
     - ``waveform.test``; ``make mutants`` in ``make test``.
   * - 26
     - The record was not true everywhere. Open cases R8 and R11 were not on
       ``signoff/pending``, ``doc/failures.rst`` still called ``startup``,
       ``startup_cm`` and ``sndr_typ`` open, the three recorded attempts on
       ``sndr_ripple`` were solver settings rather than design changes, and
       the top-level phase, reference and VCM nets carried no wire
       estimates while ``phase_load.inc`` was integrated from that netlist.
     - moderate
     - R8 and R11 are fixed. The failure notes say when each row was met.
       The top-level nets carry 170 fF each (30 fF on FS and FSB), the
       loops bench loads VCMI with the same wire, and ``make phase-load``
       now takes the benches' phase loads and timing from the converter
       with a committed generator. Open review cases are on
       ``signoff/pending``.
     - ``signoff/pending`` printed by CI; ``make phase-load``.
   * - 27
     - Calibration costs 0.4 dB at tt (49.13 dB with nominal weights, 48.75
       dB with W1 = 127.0 and -128.5), because two dither positions resolve
       a weight to 0.5 LSB9.
     - moderate
     - *Open.* Four dither positions belong to the model's work (case 19).
     - ``dither_four_positions`` and ``cal_recovery`` (open); the converter
       prints raw and calibrated SNDR.
   * - 28
     - No solver setting and no exact change brings the whole run to 200
       CPU-min. The exact levers are parallel devices merged into ``m=``,
       KLU in the loop benches with temperature-aware hints, and fewer logic
       cells in the comparators.
     - serious
     - Parallel identical MOS of the extraction and the standard cells are
       merged into ``m=`` instances as the converter writes its deck
       (2,366 to 2,024 instances, 11 to 16% less CPU, every stage within
       0.064 mV and every decision the same at ``reltol`` 1e-4). The loop
       benches' hints have a temperature term, but KLU still found a false
       operating point at ss_cold and 27 C from hints within 15 mV, so both
       keep the sparse solver. The comparators keep their set-reset latch,
       because the stages of even number strobe 1.9 ns after the clock edge
       at which the logic reads them, so only the odd stages and the flash
       could drop it (about 5% of the devices) at the cost of a second
       comparator cell. The 200 CPU-min goal and the 30-minute CI aim are
       on ``signoff/pending`` with their best figures.
     - README CPU table; ``make cpu-periods``.
   * - 29
     - The CPU estimate left out the strobe windows, which force at least
       137 points a period, so a whole run comes to about 380 to 415 CPU-min
       and CI to 60 to 75 min.
     - serious
     - PWL corners every 25 ps tripled the converter's CPU, because ngspice
       restarts at first order after every corner. A sine on a capacitor,
       switched on through each window, paces the step by truncation error
       instead. In the sign-off run of commit 34313e8 the converter took
       39.9 to 43.8 CPU-min a corner, the longest run 48.2 min of wall time,
       CI 2,979 s and the whole run about 315 CPU-min, within the limits of
       75 and 100 min on 8 cores. A 2-core machine cannot land a whole run.
     - README CPU table; ``make cpu-periods`` at ss_cold.
   * - 30
     - Windows placed at the tt instants miss the strobe at other corners
       (the clock chain runs about 14% fast at ff_hot and 0.23 ns late at
       ss_cold) and under ripple (0.1 to 0.2 ns).
     - serious
     - Each run places its windows from a run of ``clkgen`` alone at its own
       supply and temperature with the converter's phase loads, four periods
       of it under ripple. The step is held at 100 ps from the clock edge to
       each window, because long steps through the clock chain moved PH2EB
       by up to 0.26 ns. The run fails when a strobe lands more than 0.2 ns
       from its planned instant.
     - ``converter`` at every corner and ``supply_ripple``.
   * - 31
     - Comparing single decisions against a ``reltol`` 1e-5 run fails
       correct runs, because residues move 0.08 to 0.8 mV between settings
       and a sub-ADC input that close to a threshold can flip.
     - serious
     - ``make reference`` compares the corrected value of every aligned
       word, and single decisions only where both runs see more than 50 mV
       of drive, from the start through calibration.
     - ``make reference`` (the whole pair at tt is recorded in the README).
   * - 32
     - A decision check with no fixed read instant and no count can pass
       blind, because the comparator's gates return to VCM 2.6 to 3.7 ns
       after the strobe.
     - serious
     - The preamplifier differential is read 10 ps before the strobe's 10%
       crossing and OUTP 5 ns after it. OUTP high means pa is the lower. The
       check fails unless every comparator has exactly one decision for
       every planned strobe of its net.
     - ``decisions.test`` (a known inversion, a swapped sign, a missing
       record, the worst margin in both orders); ``decisions_checked``.
   * - 33
     - Holding the preamplifier during reset would release it at the strobe
       with no time to amplify, and a row of VDDA + 100 mV is above the
       device limit at ff_hot.
     - serious
     - Nothing holds the preamplifier. The row bounds the largest
       terminal voltage of every preamplifier and latch device, reset
       switches, bleeders, neutralisers and equaliser included, over 25
       whole periods with decisions up to 1.05 V from the trip point.
     - ``comp_device_v`` at every corner.

Review of the comparator without its reset pump
-----------------------------------------------

The changed comparator was read by a fresh reader with the specification
and the plan, by hand arithmetic from the netlist and the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - C1
     - ``comp_device_v`` is shown only at each corner's own temperature. By
       a hand model the reset switch on the latch drain (XM11) would see
       about 1.96 V with slow devices at 1.9 V and -40 C.
     - moderate
     - *Open at the crossed corners.* At the locked corners over -40, 27
       and 85 C the worst is 1.948 V (ff_hot, -40 C). The crossed corners
       miss: 1.971 V (ss at 1.9 V, -40 C, XM11 drain to source), 1.952 V
       (the same at 85 C) and 1.963 V (ff at 1.9 V with high resistors and
       capacitors, -40 C). Reset switches of twice the width on the drains
       moved the worst to the latch nodes' reset switches at 2.0 V, so they
       were not taken.
     - ``comp`` runs at every corner and temperature and at the crossed
       corners (``doc/crossed.rst``); ``comp_device_v_crossed`` (open).
   * - C2
     - The neutralisers' channel is on through tracking and, with the wire
       estimate, raises each preamplifier output from about 10.6 to 16.7 fF,
       so its time constant grows from about 5 to 8 ns at tt. The sub-ADC's
       lag at a full-scale 5 MHz input then nearly uses up the 150 mV of
       redundancy, and the outer flash comparators' recovery error of R12
       grows to about 3 to 10 mV at ss_cold.
     - moderate
     - Not fixed. At the 1.09 MHz test tone the lag is about 30 mV. The
       datasheet must state the input bandwidth, and the flash recovery bench
       of R12 is not built.
     - ``datasheet`` and ``flash_recovery`` (open).
   * - C3
     - The changed comparator had not been run in the converter, where a
       heavier preamplifier output once led the deck's solver to wrong
       decisions.
     - moderate
     - The converter now checks every decision at every corner.
     - ``converter`` and ``supply_ripple`` with ``decisions_checked``.
   * - C4
     - The netlist comment gave 600 kohm loads at 2.5 kohm a square, where
       the kit's model gives about 2 kohm a square (470 kohm). The xhigh_po
       model also loses its temperature coefficient in ngspice, so the loads
       are about 12% low at -40 C and 7% high at 85 C in silicon.
     - minor
     - The comment is corrected. The temperature coefficient is not applied
       in any bench.
     - ``comp_load_tempco`` (open).
   * - C5
     - The clock generator bench loaded FS with 102 fF where the converter
       puts 127 fF.
     - minor
     - FS and FSB carry 127 fF in the clock generator bench, and the phase
       loads are generated after the last comparator change.
     - ``clk_flash_lead``; ``make phase-load``.

The reader found these cases hold: the neutralisers return their charge
while CLK rises through its first volt, well before the latch regenerates,
and their own mismatch hardly moves the offset; the equaliser turns off with
the reset switches; the decision check reads its differential while the
tail switch is still off; the bleeders over corners and at start-up; the
added clock load (about 14 fF a comparator) and power (4.26 uW at tt); and
the headroom at ss_cold.

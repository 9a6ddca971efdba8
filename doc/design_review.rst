Design review
=============

The plan was reviewed before design work by reading and hand or behavioural
arithmetic (cases 1 to 9). The first transistor cut was then read netlist by
netlist and its plan changes read once more (cases 10 to 21), and the changed
comparator, flash strobe and simulation settings were given to a fresh reader
with the specification and the plan, who worked cases through them by hand
(cases R1 to R4). Cases P1 to P4 were found by the project's own benches
during the first cut. Each table keeps every case that held, what was done
about it and the test or run that covers it. A case marked *open* is on
``signoff/pending``.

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
     - ``startup`` rows ``startup_cm`` and ``startup_bias``. The bias row
       holds everywhere. ``startup_cm`` and the locked ``startup`` row are
       open at four of nine points (see ``doc/failures.rst``).
   * - P4
     - A stage's forced code and calibration input changing on the clock edge
       that ends its sampling race the top-plate switch.
     - serious
     - Each stage's settings change at the start of its own sampling phase
       (stage two from falling-edge registers), and the stage latches the
       forced code at the end of sampling.
     - ``rtl`` bench; converter calibration at every corner.

Changes to the plan
-------------------

The blocks keep the plan's structure. These interfaces differ from its block
table, each for the reason given.

* ``comp`` has a seventh signal port, RDY, high once the StrongARM has
  resolved in the current evaluate phase. The stage closes its reference
  switches on PHA and both comparators' RDY, which is the plan's rule that the
  DAC switches close only after both comparators have resolved.
* ``ota`` makes CMREF itself, from a quarter-size replica of its common-mode
  control devices, so CMREF tracks the OTA over corners. ``mdac1`` and
  ``mdac_be`` therefore have no CMREF port.
* ``mdac1`` and ``mdac_be`` take the decision as DH, DL and DEN (thermometer
  bits and enable) in place of DP and DN, and ``mdac1`` takes CALB beside CAL.
  The switch drives are decoded inside the MDAC.
* The calibration tap sign is chosen in ``stage_cal`` by four LVT gates on
  T6 and T10 under TNEG, so ``mdac1`` sees one tap pair.
* Stage two's calibration settings change on the falling clock edge, and
  each calibrated stage latches its forced code while it samples (case P4).
* VCMI is VDDA/4 from a res_high_po divider, buffered by a two-stage
  amplifier and decoupled by 7.2 pF of MIM.

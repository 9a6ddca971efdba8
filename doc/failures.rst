Design failures
===============

Each entry gives what failed, its cause and the fix. A figure names the run
that showed it.

Logic counted every clock edge twice in co-simulation
-----------------------------------------------------

The first co-simulation of the sequencer counted two rising edges for each
clock period. The ``adc_bridge`` had a band between ``in_low`` and ``in_high``,
so each slow edge passed through the unknown state, and Verilog takes both 0
to X and X to 1 as a rising edge. The converter bench now sets both
thresholds to VDDA/2, so the logic sees clean 0 and 1 levels.

Stage one's weight misses by 0.87 LSB9 with a 0.1% stage-two gain error
-----------------------------------------------------------------------

The ``rtl`` bench case ``stage_two_gain`` (every run since commit 680d221)
sets stage two's residue gain to 0.999. The sequencer returns W2 = 63.5 for a true 63.94 and W1 = 127.0 for a
true 127.87. Two dither positions resolve each back-end value to 0.5 LSB9, and
stage one's calibration uses W2(+1) for one code and W2(-1) for the other, so
stage two's error enters W1 twice. The case stays in the bench as a listed
miss. Four dither positions one ladder tap apart (0.25 LSB9) are the fix for
the 64-sample calibration of the model. The transistor run takes two samples a
code and keeps two positions.

Converter run far over its CPU budget
-------------------------------------

The first three-period converter run at tt (a design run before commit
71fd194) took 476 s of CPU, about 160 s a
period, which puts a whole run at over five hours. XSPICE had cut ``trtol`` to
1 because the logic bridges are ``A`` devices, and the default sparse solver
spent a third of the time factoring 10,391 equations. The converter deck now
sets ``xtrtol=7`` and ``.option klu``. The same three periods then took
133 s, of which about 70 s is parsing and the operating point.

Comparator decisions scattered near the trip point
--------------------------------------------------

At ngspice's default ``reltol`` of 1e-3 the comparator's decisions scattered
over about 20 mV around its trip point and were not monotonic along a ramp
(design runs of the comparator bench before commit 6419645).
The comparator and flash benches now set ``reltol`` to 1e-5 and 1e-4, which
gave identical thresholds in a check at 20 mV steps. The converter keeps the
default, where the scatter acts as a small noise on the sub-ADC decisions,
which the redundancy absorbs, and on the flash.

Comparator offset too large
---------------------------

With 2/0.3 um input devices the comparator's offset sigma was about 18.7 mV
(design runs before commit 6419645), which puts 3 sigma past 50 mV. The input
devices became 4/0.3 um, and the sign-off run of commit a3a3bcc gave a worst
mean plus 3 sigma of -30.8 mV over 20 samples.

Outer flash thresholds 30% small
--------------------------------

Without local decoupling the outer flash thresholds came out about 30% small
(-314 mV for -450 mV, design runs before commit 6419645). The comparators' kickback reached the threshold pair
through the DITH mux, while the signal pair was held by its 50 ohm source.
Each mux output got a 0.8 pF MIM, and the worst threshold error was 10 mV
at every corner in the sign-off run of commit a3a3bcc. The remaining error is kickback on the shared signal
inputs.

Clock phase skew and slow edges
-------------------------------

The first clock driver used library inverters as pre-drivers and a 75 um
output PMOS. The skew between a phase and its complement reached 81 ps at
ff_hot and the ss_cold edge was 0.49 ns (design runs before commit
c90b9bc). Library inverters rise slower than
they fall, and the complement path passed the gating NAND's edge straight
through its transmission gate. Hand-sized pre-drivers with twice the PMOS, a
cross-coupled inverter pair between the two paths, size-4 gating NANDs and a
90 um output PMOS brought the skew to 23 to 65 ps and the ss_cold edge to
0.41 ns in the sign-off run of commit a3a3bcc. The stronger NANDs lengthened the early lead to 0.70 ns at ss_cold,
so the late-tap buffer was made smaller and a second delay cell was added to
the non-overlap gap.

Bias mirror tuned to the testbench
----------------------------------

The first bias block made its input devices 8.5% wider than a unit, to cancel
the 0.85 uA that the 1 Mohm across the testbench's reference source adds to
IREF (design runs before commit c90b9bc). That tunes the block to one testbench. The mirror now has exact ratios,
and the bias and start-up benches judge each output against its ratio times
the current that actually enters the IREF pin.

Output common mode below VCM and late start-up
----------------------------------------------

Every OTA's output common mode settles 25 to 56 mV below VCM, because the
quarter-size replica that makes CMREF does not match the common-mode control
devices at their operating point. The common mode also moves by 5 to 16 mV
when a stage's decision changes, because the PMOS switch to REFP and the NMOS
switch to REFN inject unequal charge. In the start-up bench a decision that
changes late in a back-end stage moves the common mode out of its 10 mV band
after it had settled, so the measured settling time runs past 2000 ns at
ff_hot (-40 and 85 C).

Three attempts are recorded, each at tt and 27 C with the input held at VCM
(the first also in the whole sign-off run of every corner):

#. Replica diode 3 um (the design as it stands): 45.6 mV below VCM, settled
   in 747 ns. Over every corner and temperature the error reaches 55.8 mV
   (tt, 85 C) and the settling time 2847 ns (ff_hot, -40 C).
#. Replica diode 5 um: 13.3 mV from VCM, but a 16 mV step at 2 us put the
   settling time at 2547 ns.
#. Replica diode 6 um: 29.0 mV above VCM and 2747 ns.

The replica sets the error but not the late steps. The fix to try next is a
reference switch pair with matched charge injection (a transmission gate to
each reference) together with a replica biased at the control devices' drain
voltage. Both rows were met once CMREF came from a replica of a whole half
circuit and the reference switches were matched (1047 ns and 14.4 mV, CI run
of commit 6e0075d), and they have stayed met since.

Flash input compressed by comparator kickback
---------------------------------------------

The first converter run at tt gave 49.05 dB after correction. After the
flash gained 0.8 pF of MIM on each threshold input (see "Outer flash
thresholds 30% small"), the sign-off run of commit a3a3bcc gave 45.35 dB at
tt, 43.46 dB at ss_cold and 45.50 dB at ff_hot. Fitted against the ideal sine,
the error follows the flash code, +1.0 LSB9 at F = 2 and -1.0 LSB9 at F = 5,
and the flash codes span 2 to 5 where the first run spanned 1 to 6. The seven
StrongARM comparators kick both of their input pairs at the strobe. The
threshold pair now sits on 0.8 pF, while the signal pair sits on stage six's
output, whose impedance at the strobe is set by about 0.1 to 0.2 pF. So the
kicks no longer cancel, and a residue error that grows with the
input remains, which compresses the flash's effective gain. The flash bench
drives the signal pair from 50 ohm, which is why it showed the opposite error
before the MIMs were added.

The calibration cannot remove this, because stage two's calibration residues
reach the flash near its zero threshold and the error is at the outer codes.
Three attempts were run as whole converter runs (``signoff sim``, 2026-12-20):

#. Threshold MIMs taken out of the flash, stage six at 6 um: 50.35 dB at tt. The
   flash bench then misses its threshold row by 135 mV, because its 50 ohm
   source is far stiffer than stage six.
#. Stage six's output load raised to a 20 um MIM a side (about 0.8 pF, equal
   to the threshold side): 45.88 dB at tt, 45.70 dB at ss_cold, 46.50 dB at ff_hot and
   39.65 dB with supply ripple. The loops bench then gives at least 80.1 degrees.
#. Both: 49.28 dB at tt.

The first reaches 46 dB at tt, but it has not yet been run at the other
corners or with supply ripple, and the flash bench needs a source impedance
like stage six's before its threshold row can judge it. The design therefore
kept the netlists that the whole sign-off run tested. ``sndr_typ`` was met
once the comparator formed Vin - Vth on capacitors with one preamplifier pair
(48.21 dB, CI run of commit 6e0075d).

Converter time step held at the print step
------------------------------------------

Three-period converter runs at tt with ``.option acct`` (commit 951bce5 with
the flash strobe added) showed 282 accepted time points a period and 4,435
Newton iterations in three periods. ngspice caps the step at the print step
when no largest step is given, so ``.tran 0.5n`` put a point every 0.5 ns
between clock edges, where nothing moves. A 2 ns cap gave 3,312 iterations,
a 5 ns cap 3,221, and device bypass 3,243 at the 2 ns cap with less time in
each load. The gear method took 5,339 and looser ``abstol`` and ``vntol``
3,225. The deck now caps the step at 2 ns. Bypass was later taken off
(see below). The rest is
switching at the clock edges, which a smaller number of devices switching
separately would cut further.

Comparator threshold followed the input common mode
---------------------------------------------------

The first capacitor-input comparator tripped at 185.5, 169.7 and below
154 mV for a 150 mV threshold at input common modes of VCM - 50 mV, VCM and
VCM + 50 mV at ss_cold (comparator bench design runs before commit 1c9a563).
The latch's kick at a decision landed on the floating gates and decayed
through the input switches, whose resistance differs between T10 and T6 and
moves with the common mode. A preamplifier behind the capacitors isolates the
gates, and the spread fell to 0.5 to 1.5 mV at every corner (commit 1c9a563
and the comparator bench since). Opening the input switches at the strobe
instead cut the spread to 8.5 mV but moved the trip point to 96 mV, because
their charge injection differs between 0.825 and 0.975 V and lands on a
floating node.

Comparator offset spread at ff_hot
----------------------------------

With a 2/0.5 um preamplifier pair and 1/0.5 um diode loads the offset sigma
over 20 samples was 25 mV at ff_hot, so mean and 3 sigma reached -79.7 mV
(mismatch run of commit 1c9a563). The preamplifier's gain was about 1 and
its outputs sat 0.2 V below VDDA at ff_hot, which left the latch pair with
little gain. A 4/1 um pair with 1/2 um loads lowers the outputs and brings
the worst mean plus 3 sigma to 23.2 mV (ss_cold), 19.4 mV (tt) and 20.3 mV
(ff_hot) over 20 samples each (comparator bench after commit 53e078a).

Comparator delay cells slowed the converter
-------------------------------------------

The comparator first made its switch timing from CLK with four delay cells
and five more standard cells, 46 of its 90 transistors, which cost 216 CPU-s for
a 43-decision flash search at tt (design run before commit 4d9d953). Two
long-channel inverters cut the comparator to 62 transistors, but a three-period
converter run at tt still took 4,485 Newton iterations against 3,243 with the
first-cut comparator, on 13,890 equations against 10,391 (profiling run
after commit 2433d9b), and a whole converter run was heading for about
42 CPU-min. The comparator now takes its timing from the stage's own
sampling and amplify phases, which never overlap, and has 44 transistors.

Common-mode steps in the start-up bench were numerical
------------------------------------------------------

The start-up bench settled at 2,347 ns at tt, 27 C, with 5 to 16 mV steps of
the output common mode at random periods while every decision stayed the
same. The steps moved to other periods when the time step changed (11, 18
and 20 to 22 at 0.5 ns, 8, 15 and 23 at 2 ns), so they came from the
simulation. ngspice's default charge tolerance of 10 fC lets the step
integrate the channel charge of the CMFB switches onto their 25 to 50 fF
plates wrongly. Minimum CMFB switches cut the steps to 8 mV, and
``chgtol=1e-15`` in the start-up bench removed them: every corner and
temperature then settles in 847 to 1,047 ns (start-up runs of commit
209a23a). The converter keeps the default tolerance for its run time, so its
output common modes may carry the same few-millivolt steps, which the
differential signal does not see. A tolerance of 3e-15 gave the same
settling instants, common-mode errors within 0.2 mV and bias errors within
0.01% at ss_cold, -40 C and at tt, 27 C, for 13 to 26% less CPU (start-up
runs on stage one's extraction, commit e4f6302), and the bench now uses it.

Loop-bench operating points in gmin stepping
--------------------------------------------

With the real ``bias`` in the loop benches every operating point fell into
gmin stepping, which took 48 s for one point at tt. Node sets in ``ota`` and
``bias`` cured tt (13 s), but ss_cold still steps, and the loops bench costs
about 340 CPU-s a run there (loops runs of commit 209a23a).

On stage one's extraction, which carries none of the OTA's node sets, every
stepping method failed under KLU, and ngspice fell back on a transient
operating point with the output common modes 245 to 293 mV from VCM. The
bench printed margins from that false state (loops at tt, 27 C, before
commit 75c01be). The loop benches now use the sparse solver with node hints
at each corner's values, and print no margin when an output common mode is
more than 50 mV from VCM. At ss_cold, -40 C the typical hints are 0.2 to
0.3 V off, and with the corner's own hints the operating point converged in
27 Newton iterations against 1,178 (scratch operating-point runs). At tt,
-40 C two of the four operating points still go through gmin stepping,
because the hints have no temperature term.

Loop phase read a whole turn off
--------------------------------

The first loop bench on the real bias read common-mode margins of -281
degrees. The DC chokes resonate near 100 Hz and the unwrapped phase gained a
turn on the way up. Every margin is now taken modulo 360 degrees (loop runs
since commit 0d38666).

Stage one's drawn MDAC gained 5.6 percent too much
--------------------------------------------------

The first extraction of stage one gave a closed-loop gain of 2.112 (gain
bench at tt on the first layout, before commit 67184e2). Adjacent routing
tracks coupled OUTP to SUMN by 25 fF, which is positive feedback, and SUMP
to SUMN by 28 fF. VSSA shields between the tracks gave 0.96%. Capacitor
tracks next to the array, fingers joined under each device, dummies on
VSSA and the top-plate switches in the OTA row gave 0.314%, and separate P
and N bottom-plate tracks 0.251% (gain bench runs before commit 67184e2).

Drawn stage one settles slower
------------------------------

The extraction adds about 106 fF to each summing node and 130 fF to each
output, and loads stage two's sampling nodes with 110 to 140 fF a bottom
plate net against the schematic's 4 to 8 fF. The loop's unity-gain
frequency fell from 52.8 to 28.8 MHz and the worst settling time measured
was 42.7 ns (ff_hot, 85 C) against the 45 ns limit (settling runs on the
extraction of commit 9178da4, with the ideal VCMI of that time).

Layout rule errors on the first drawing
---------------------------------------

Magic and KLayout found 392 and 29 metal1 spacing errors, because the NMOS
via patches were placed from KLayout's bounding box, which includes
0.125 um of implant, while Magic places a device by its own box. Tall PMOS
devices sat more than 15 um from an n-tap (rule LU.3, 26 errors), and the
1 um load-trim capacitors had their vias on the edge of their pads (met5.1,
m5.3, m4.3). The offsets are now measured from the placement point, a second
n-tap strip runs above the PMOS gates, and the vias sit inside their pads
(DRC runs before commit 67184e2).

Flash DITH input shorted to its retiming flop
---------------------------------------------

The first flash with a retimed DITH named the flop's output ``dith`` inside
a subcircuit whose port is ``DITH``. SPICE node names are not case
sensitive, so the flop drove its own input and fought the logic's driver.
The flop's outputs are now ``dith_q`` and ``dith_qb`` (found while the flash
grid bench was written, fixed in commit 04f8919).

Flash bench read every decision wrong
-------------------------------------

The first grid bench reported every comparator wrong at every decision,
while the waveforms showed correct decisions. In ngspice's control language
``let a = b > c`` redirects the output of ``let`` to a file named ``c``, so
no comparison was made. The bench uses ``gt`` and ``lt`` (flash runs of commit 04f8919 at
tt, ss_cold and ff_hot after the fix: every threshold within 5 mV, no
bubbles).

Converter fails at ff_hot
-------------------------

The converter runs of commit f74a189 gave 48.21 dB at tt, 48.86 dB at
ss_cold and 45.61 dB with supply ripple, but 14.94 dB at ff_hot, with
uncorrected codes just as bad and stage-one decisions wrong by more than the
redundancy. A 10-period run at ff_hot with stage one's comparator nodes saved
showed the preamplifier outputs at 2.4 to 2.5 V, above the 1.9 V supply,
through most of the track phase. While CLK is low the StrongARM's tail rises
to about 1.87 V and pumps the input-pair gates, which are the preamplifier
outputs, up through their gate capacitance. Each output then has only the
85 nA of its half of the preamplifier to pull it back, so it stays high for
well over 100 ns and the preamplifier no longer passes the input to the
latch. The comparator bench did not show this, so its run ends in a state
that the converter does not reach. The fix to try next is about ten times
the preamplifier current, with loads scaled to keep the output level, within
the comparator's 5.3 uW. ``sndr_corners`` was met after the third attempt
below (47.51 dB at ff_hot, converter run of commit 8e5b42c).

A second attempt at ff_hot, with five times the preamplifier's tail current
(w = 2.1 um) and 2.5/1 um loads, met the comparator bench's nominal rows at
tt and ss_cold but gave 1.58 dB at ff_hot (converter run on that change,
not committed). The preamplifier current alone is not the cause. The input
pair of the latch acts as a source follower into the floating tail during
reset, so it bootstraps its own gates, and the next step is to break that
loop (a clamp on the preamplifier outputs, or a tail held during reset).

The third attempt found the cause in a 16-period run at ff_hot with stage
one's comparator nodes saved. At the strobe of a sample with 0.53 V of
overdrive, the output of the preamplifier side that carried no current sat
at 2.38 V and the latch tail at 1.95 V. When the tail fell, that output,
held only by its gate capacitance, followed it down by 1 V, while the other
output, held by its conducting diode load, moved half as far. The side that
should have won lost, so the decision was inverted. A scratch bench showed
outputs pumped to 2.1 V at tt as well, on a 1.8 V supply. The fix is a pair of 600 kohm xhigh_po loads, which pull an
output back from either side within about 15 ns, with the preamplifier
current raised to about 0.9 uA and a latch pair of half the width (commit
8e5b42c). The outputs still rise up to 0.8 V over VDDA for a few
nanoseconds at each reset, but sit at VDDA or below before every strobe. The
converter gave 47.51 dB at ff_hot, 48.59 dB at tt and 48.20 dB at ss_cold,
and 44.55 dB under supply ripple against 45.61 dB before the change
(converter and supply-ripple runs of commit 8e5b42c). A 2/0.15 latch pair pumped less but
raised the comparator offset's mean and 3 sigma to 31.0 mV at ff_hot,
against 26.2 mV for 2/0.3 (comparator mismatch runs, 20 samples). The
comparator bench now takes three decisions 450 mV from the trip point and
reports the highest preamplifier output over VDDA before each strobe:
465 mV at ff_hot and 251 mV at tt for the diode loads, and under 0.3 mV for
the resistors.

A reading of the resistor-loaded cut found that the reset pump still lifts
the preamplifier outputs to about 2.7 V at ff_hot for a few nanoseconds,
which puts 2.15 V across the preamplifier pair, beyond its 1.95 V range. A
small clamp device (an LVT PMOS from each output to VDDA) only cut the peak
from 2.98 to 2.71 V in a scratch run with a 4/0.3 latch pair, because it
could not conduct fast enough. A 2 x 2 um MIM and a 3 fF wire estimate on
each output, with half again the current and loads of two thirds the value,
cut the pump to about 0.15 V over VDDA in the scratch bench and met every
comparator and flash row (commit b498574). The converter then failed: 1.05 dB
at tt and -11.14 dB at ff_hot, with 9.36 dB under supply ripple (converter
runs of commit b498574). A 10-period run at tt showed stage one's comparator
resolving the wrong way with the preamplifier outputs 0.57 V apart, within
one 0.13 ns time step of the 0.15 ns strobe edge, and the scratch bench
failed one decision too once its strobe edge was cut from 0.4 to 0.15 ns.
The same 4-period converter deck with ``reltol`` at 1e-4 and no device
bypass resolved every decision the right way, so the converter's solver
settings (default ``reltol`` of 1e-3 with bypass) cannot follow this latch,
and the tighter settings ran many times slower on the loaded machine. The
cut of commit 8e5b42c was restored (commit b3dd16a), and the over-range pump
stays open in ``doc/design_review.rst`` (case R8) until the converter deck
resolves the latch at a CPU cost the budget allows.

Converter still twice its CPU budget a period
---------------------------------------------

The converter costs about 19 s of CPU a period against the 9 s that its
budget of 20 CPU-min a run allows. Earlier attempts kept the analog
truncation tolerance against XSPICE and moved to KLU, capped the step at
2 ns, and cut the comparator from 90 to 44 transistors
(entries above). A five-period run at tt with ``rusage all`` (profiling run
of commit 74017e3) then showed where the rest goes:

* 173 accepted and 41 rejected time points a period, 1,345 Newton iterations
  a period (6.3 a point), and 73% of the transient time in device loading at
  10.8 ms an iteration. The deck holds 2,184 MOS devices, and the kit's
  models set ``rbodymod=1``, which gives each of them its own body network.
* Three quarters of the points lie in the 6 ns after each clock edge, where
  the clock generator, six or thirteen comparators and every stage's switches
  change state. Between edges the 2 ns step cap sets the points.
* ``itl4=40`` left every count unchanged, so the rejected points fail the
  truncation test, not convergence. With the logic and its bridges replaced
  by fixed sources the run took 6,423 transient iterations against 6,728,
  so co-simulation costs about 5%.
* Parsing and the operating point cost about 33 s each a run. The operating
  point goes through true gmin stepping (1,800 iterations), and skipping the
  first Newton attempt saved 7 s.
* Stage one's extraction in place of its schematic cost the same per period
  (five-period run with ``mdac1``'s layout).

So the budget needs about half the Newton iterations at the clock edges, or
half the switching devices, and no solver setting found here gives that
without loosening the tolerances that the latch decisions already need.
This profile ran with device bypass, which was later taken off because it
moved the residues (next entry). ``cpu_converter`` stays open in
``signoff/pending``.

Device bypass moved the converter's residues
--------------------------------------------

On stage one's extraction the supply-ripple run gave 42.48 dB against 44.55 dB
on the schematic, while the other corners gained (converter runs of commit
74017e3 with ``mdac1``'s layout). Its errors did not follow the ripple's phase,
and stage one alone gave the same residue to within 0.05 mV at 1.75 and
1.85 V. An 11-period copy of ``mdac1_settle`` at tt with the ripple on VDDA
(scratch runs) showed the cause. With ``reltol`` at 1e-4 the ripple moved
the residue by at most 0.08 mV. With the converter's settings (``reltol`` at
1e-3, device bypass, a 2 ns step cap) the residue scattered by 0.79 mV rms
and up to 1.26 mV. Without bypass the scatter fell to 0.08 mV rms, where
``reltol`` at 3e-4 with bypass gave 0.10 mV and a charge tolerance of
1e-16 C with bypass 0.25 mV. Bypass holds a device's last charges while its
voltages move less than the tolerances, and what it drops lands on the
floating summing nodes. The converter now runs without bypass. Whole runs on
the extraction took 42.2 to 48.0 CPU-min without it against 39.8 to 44.2
with it, on a machine shared with other runs. Without bypass the converter
gave 48.75 dB at tt, 48.01 dB at ss_cold and 47.61 dB at ff_hot, but
43.69 dB under supply ripple, so the ripple has another way in as well
(converter and supply-ripple runs of commit 74017e3 with ``mdac1``'s layout
and bypass off).

Bypass also explains most of the withdrawn comparator cut's failure above.
Its 4-period converter deck at ``reltol`` 1e-3 without bypass resolved the
decisions at 152, 252 and 352 ns the right way, as ``reltol`` at 1e-4 did,
where the deck with bypass got every one of them wrong (scratch runs of the
cut of commit b498574). The cut stays withdrawn, because the comparator
bench, which runs at ``reltol`` 1e-5 without bypass, also failed one
decision once its strobe edge was 0.15 ns.

Flash decisions inverted under supply ripple
--------------------------------------------

With stage one's extraction and no device bypass, ``sndr_ripple`` gave
43.69 dB against 48.75 dB for the same sine without ripple (supply-ripple and
converter runs of commit 74017e3 with ``mdac1``'s layout). Weights were not
the cause: the ripple run's codes gave 44.16 dB with nominal weights and the
clean run's 49.13 dB. Scratch runs of 24 periods from the same decks, with
every stage's residue and decision saved, showed where it goes:

* Each stage's own residue error under ripple was 0.4 to 0.7 mV rms.
  Stage one's residue followed the input's slope times a 100 to 200 ps
  shift of the clock generator's PH1 edge, which the pipeline converts as a
  real change of the sampled input.
* The flash decided 1 or 2 codes wrong in 9 of 20 periods under ripple, and
  in none without it. With the clock generator alone on a clean 1.8 V
  supply and VDDA still rippling, it decided every one right.
* The two wrong decisions whose nodes were saved (two comparators in one
  period) were inversions. One preamplifier output sat at VDDA, 0.37 to
  0.52 V above the other, and the latch still resolved the other way, the
  failure of case P5.
* The comparator bench did not show it, with the ripple on its supply or
  with 0.3 ns strobe edges, at 450 mV of overdrive.

A rerun of periods 15 to 17 at ``reltol`` 1e-4 took other stage decisions
from period 15 on, and its four flash decisions read there were right, two
of them with a preamplifier output at VDDA. Four decisions do not settle
whether the comparator or the converter deck's solver inverts, so
``sndr_ripple`` stayed open after this first attempt.

The second attempt reran the 24-period ripple deck with the step capped at
0.2 ns instead of 2 ns, at the same ``reltol`` and without bypass. The flash
then decided all 20 periods right (scratch run of commit 9536663). With the
2 ns cap and ``reltol`` at 1e-4 it did too, in about half again the time of
the 0.2 ns cap. A whole supply-ripple run with the cap at 1 ns then gave
42.44 dB (57.8 CPU-min, scratch run of commit c312d78), no better than at
2 ns. So the solver's step and tolerance move the flash decisions under
ripple, but a 1 ns cap does not remove the loss, and whether the comparator
or the solver is at fault is still open. Runs at 0.5 and 0.2 ns did not
finish here.

The third attempt kept the 2 ns cap and forced time points every 25 ps
through a window around every strobe. A 24-period supply-ripple run then
checked 456 decisions of the 19 comparators and found none against its
drive (437 of them with more than 50 mV of drive, 143 flash decisions with
more than 300 mV). The worst was a flash decision 0.54 mV against its drive
(``SCRIM_PERIODS=24`` run of commit 0ff4a0c). So the inversions were the
solver's step across the strobe. The whole supply-ripple run with the
windows is still to be made.

Comparator benches on the clock generator cost 76 CPU-min
----------------------------------------------------------

The comparator and flash benches took their phases from ideal pulses with
0.4 ns and 1 ns edges. Driven instead from ``clkgen`` with the converter's
phase loads, both met every row, but the clock generator's delay chain took
about 500 time points a period at the benches' ``reltol`` of 1e-4. A
nominal comparator run went from 5 s to 195 s of CPU, and the two benches
from about 10 to 76 CPU-min a sign-off run (comp and flash runs at tt,
ss_cold and ff_hot on the clock generator). ``trtol`` at 70 to save time
hid the strobe edge (0.22 ns) and spread the trip point by 7.5 mV over the
common modes. The benches now take the phases from sources with the clock
generator's own timing and 60 ps edges at tt through 20 ohm, about its
output stage's on-resistance (``benches/clock_phases.inc``), into the
phase loads that the converter puts on each net (``benches/phase_load.inc``,
integrated from the charge of each edge in a converter run). The comparator
bench then took 243 CPU-s for its 63 runs and the flash 214 CPU-s at tt.

Moving to the real edge showed three more things. The last overdrive
decision was read after the end of the run and the failed ``meas`` kept an
old value, so both benches now fail when a read falls after the end. The
strobe's own edge lifts the preamplifier outputs by 20 to 26 mV over VDDA
by its midpoint, so ``comp_preamp_over`` ends its nanosecond where the
strobe starts, at 10% of the supply. And the converter deck resolves the
clock generator's 40 to 65 ps edges as 0.14 to 0.16 ns, because its time
step is set for the residues, so its comparators see a slower strobe than
the benches and the silicon (case P7 in ``doc/design_review.rst``).

Extracted stage one's operating point was singular under KLU
-------------------------------------------------------------

With the extraction of stage one in the loop bench, the operating point
failed: gmin and source stepping failed and the transient operating point
stopped on a singular matrix (``mdac1_loop`` at tt through a copy of the
configuration with ``mdac1``'s layout, before commit 8e5b42c). Without the
extracted capacitors it converged, and no single quarter of them broke it,
so no element was at fault. With ngspice's default sparse solver it
converged and gave 86.8 deg of phase margin, so ``mdac1_loop`` uses the
sparse solver (commit 8e5b42c). The loops bench moved to the sparse solver
too once it simulated the extraction of stage two.

Merged fingers moved residues at the converter's tolerance
----------------------------------------------------------

Merging the parallel identical MOS of the converter's netlists into ``m=``
instances (2,366 to 2,024 instances, the same 2,656 devices) cut a
10-period run at tt from 226 to 202 CPU-s side by side, but stage one's
settled residue moved by up to 0.62 mV and stage two's by 0.89 mV, and
decisions of stages three to six flipped (scratch copies of the converter
deck before and after commit 6426a8b, outputs read at the same instants).
The merge changes the order of the equations, and at ``reltol`` 1e-3 that
moves the accepted time points. At ``reltol`` 1e-4 the same two decks agreed
within 0.016 mV on stage one and 0.064 mV on every stage over five periods,
with every decision the same, so the merge is exact and the scatter is the
solver's. Compare a change of the netlist at ``reltol`` 1e-4, never at the
converter's own setting.

KLU failed the loop benches from good hints
-------------------------------------------

The loop hints now carry a temperature term (``benches/loop_harness.inc``),
and at ss_cold, 27 C every hint lay within 15 mV of the sparse solver's
operating point. Under KLU the ``loops`` bench still failed dynamic and
true gmin stepping and source stepping, and its transient operating point
left stage two's output common mode 281 mV from VCM, which the bench
rejected. The same happened without the reload that sets the hints'
temperature (scratch operating-point runs of commit 6426a8b). So KLU's
failure comes from the extracted stage's matrix, not from the hints, and
both loop benches stay on the sparse solver.

Comparator reset pump over the device range
-------------------------------------------

When CLK falls, the latch's drains and tail rise under the input pair's
channel, whose charge pumped the preamplifier outputs to 2.49 V at tt and
2.75 V at ff_hot (``comp_device_v`` on the cut of commit 7f7ec72). A device
of half the input pair's width on each output, with its source and drain on
CLK, now takes up the opposite charge on the same edge, and bleeders of about
0.35 uA keep the output that carries no tail current 0.2 V below VDDA
(commit 908b563). The preamplifier and latch pair then stay under 1.67 V at
ff_hot, and the row gives 1.926 V at tt and 1.814 V at ss_cold.

Two faults remain. At ff_hot the latch node that was high overshoots VDDA by
about 0.13 V at each reset, so the reset switches see 2.03 V from gate to
drain. The cut of commit 7f7ec72 has the same overshoot, and wider reset
switches or neutralisers on the latch nodes moved it by 20 to 30 mV only
(scratch runs). The neutralisers' own mismatch also acts on the latch pair
at the strobe, undivided by the preamplifier's gain. The offset's mean and
3 sigma over 20 samples went from -22.4 to -31.1 mV at tt and from -25.0 to
-40.9 mV at ff_hot, and to -47.8 mV at ff_hot without the bleeders
(comparator mismatch runs).

Comparator latch node over VDDA at reset
----------------------------------------

The 2.03 V that ``comp_device_v`` read at ff_hot was the reset switch of the
latch node that had been high, from gate to drain. When CLK falls, the node
that was low (with ``da`` and ``db`` under it) rises by 1.9 V in about
0.1 ns through its own reset switch, and it gates the other side's
cross-coupled pair (M6 and M8, or M5 and M7). Their gate-drain capacitance
lifted the high node from 1.88 V to 2.03 V while its 0.5 um reset switch
held it to VDDA only slowly. Wider reset switches only shortened the
excursion, because the lift comes at the same rate as the switch's own
pull.

A 0.42/0.15 PMOS between ``xa`` and ``xb``, gated by CLK, now shorts the two
nodes as the reset starts, so the high node first falls to about 1.65 V and
both rise to VDDA together (commit 3fc7146). The latch nodes then stay
within 17 mV of VDDA during reset at ff_hot, against 130 mV before. Wider
equalisers did worse: at 1 and 1.5 um the device's own CLK edge kicked both
nodes 186 and 229 mV over VDDA at the strobe and 38 and 43 mV below ground
at reset (scratch runs at ff_hot). With the 1/0.15 latch the largest
terminal voltage became the drain reset switch's (XM11, 1.932 V at ff_hot),
as CLK kicks ``da`` about 30 mV below ground. With the 2/0.3 latch of the
next section the high node again rises about 34 mV over VDDA at reset, and
the row reads 1.858 V at tt and 1.779 V at ss_cold (XM11, drain to source)
and 1.934 V at ff_hot (XM10, gate to drain). The 20 mismatch samples at
ff_hot reach 1.939 V, so the margin there is about 11 mV.

Comparator offset after the reset pump fix
------------------------------------------

``comp_offset`` at ff_hot went from -25.0 to -40.9 mV when the neutralisers
and bleeders went in. Over four seeds of 20 samples at ff_hot, the cut of
commit 7f7ec72 gave -24.8, -37.4, -21.4 and -32.8 mV (sigma 7.1, 11.3, 6.2
and 9.9 mV) and the cut of commit 908b563 gave -35.6, +30.7, -26.6 and
-35.2 mV (sigma 11.8, 10.2, 8.6 and 11.1 mV). So most of the rise was the
draw, and the rest is a sigma about 18% higher over the four seeds, close
to what 80 samples can resolve.

Runs with one group's mismatch switched off (the kit's mismatch term
divides by the square root of the instance's ``mult``, so ``mult=1e12``
on a scratch copy removes that group's draw and keeps every other draw) at
ff_hot, seed 1, with the reset equaliser in place gave these sigmas:

.. list-table::
   :header-rows: 1

   * - Mismatch switched off
     - Sigma (mV)
     - Mean and 3 sigma (mV)
   * - none
     - 11.4
     - -34.9
   * - neutralisers XN1, XN2
     - 11.2
     - -34.2
   * - bleeders XB1, XB2
     - 11.5
     - -35.2
   * - preamplifier pair XP1, XP2
     - 10.5
     - 32.1
   * - latch input pair XM1, XM2
     - 9.5
     - -29.4
   * - cross-coupled latch XM5 to XM8
     - 6.5
     - -21.8

The neutralisers and bleeders add nothing that can be seen. The four
cross-coupled devices at 1/0.15 carry most of the variance, because their
mismatch acts on the latch directly and the preamplifier's gain is lowest
at ff_hot. At 2/0.3 the mean and 3 sigma is -25.2 and -24.6 mV at ff_hot
(seeds 1 and 2). The delay at ss_cold grows from 0.55 to 0.72 ns and the
power at tt from 3.94 to 4.26 uW.

Strobes moved 0.26 ns when the deck crossed the clock chain in long steps
-------------------------------------------------------------------------

The first strobe windows were placed from the clock generator alone at tt
(PH2EB rising 1.872 ns into the period). In the converter deck PH2EB rose at
1.616 ns in the first period and 1.700 ns in the others, outside the 0.2 ns
allowance, while FS and PH1EB moved by about 20 ps (3-period run of the
windowed deck before commit 0ff4a0c). The deck crosses the delay chain
between the clock edge and the strobe in steps of up to 2 ns, and the chain's
delay follows those steps, not the circuit. Corners every 100 ps from the
clock edge to each window now lead the solver through the chain, and the
strobes land within 12 ps of the clock generator's own instants (10-period
runs at tt).

Strobe windows cost three times the converter's CPU
---------------------------------------------------

Forcing time points through the strobe windows took the converter from
17.4 to 55.3 CPU-s a period at tt (10-period runs, commit 0ff4a0c against
7f7ec72), against the 28% that case 29 expected from one time point a
corner. ngspice cuts the step to a tenth of the corner spacing after every
permanent breakpoint and restarts at first order, so each PWL corner took
about 4.8 accepted points (723 points a period in the three windows, 115 in
the lead-ins, against 67 in the same stretches without windows). Corners
every 50 ps took 42.4 CPU-s a period at tt and 41.7 at ss_cold. An XSPICE
``triangle`` oscillator, whose peaks are temporary breakpoints with no step
cut, took 52.7 CPU-s a period at 25 ps, because every temporary breakpoint
still restarts the integration at first order and the truncation error then
holds the steps at 5 to 10 ps through the windows. At these rates a whole
converter run takes roughly 110 to 120 min, over the 75-minute limit for one
run.

The fix paces the step without any breakpoint. A behavioural source drives a
1 pF capacitor with a sine that is switched on through each window by a
flat-topped bump of the time within the period, and the capacitor's
truncation error alone holds the step near a fixed fraction of the sine's
period, with no restart. At 7 GHz the largest step was 26 ps and the mean
19 ps in a standalone deck, whatever the sine's amplitude, and a 6-period
converter run at tt took 386 points a period (208 in the windows) against 966
with the PWL corners, and 28.5 against 41.5 CPU-s a period, with every strobe
inside its window and every decision checked (6-period runs of commit
190574b with the corners and of commit 97348d9 with the sine, side by side
on a loaded machine). The step follows ``reltol`` too,
so the reference run at 1e-5 uses 2.2 GHz, which gave the same 26 ps largest
step there.

Comparator and flash benches on stage six over their CPU budget
---------------------------------------------------------------

The flash and comparator benches now drive their inputs from stage six
(``stage_be`` with ``wload=6``, its bias current from ``bias`` and its
thresholds and references from ``ladder``), at stage output common modes of
VCM - 50 mV, VCM and VCM + 50 mV, set by moving the VCM pin that the
stage's common-mode feedback regulates to. The comparators keep the true
VCM. Every row held at tt, ss_cold and ff_hot: thresholds within 6.16 to
6.31 mV with no bubble, a common-mode shift of 0.49 to 0.52 mV and no wrong
decision at 450 mV of overdrive (flash and ``comp_stage`` runs of this
change). The stage's output common mode sat 0.7 to 14 mV above each level.
The benches cost far more than their budgets of about 15 CPU-min for the
flash and 8 CPU-min for the comparator over the three corners.

A period with the stage in the deck costs 10 to 20 CPU-s at the benches'
``reltol`` of 1e-4, several times the cost of the flash or the comparator on
an ideal source, and the stage's common-mode feedback needs several periods
to settle from the operating point. The flash bench therefore takes one run
a corner that steps the common mode, with three settling decisions after
each step, and reads the stage's actual output 0.3 ns before each strobe,
which sat 1.2 to 1.3 mV above the requested value. Even so, the grid of 5
and 15 mV either side of each threshold in both DITH states at three common
modes would be 184 periods a corner, so the decisions 15 mV from each
threshold were left out (100 periods). A threshold error between 5 and 15
mV, which the row allows, now fails the bench. If that happens, you must add
the outer decisions back before you judge the row.

These are the spans of the run folders, one ngspice thread each, on a
machine shared with other simulations (for ``comp``, its CPU time):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU (min)
   * - flash, tt / ss_cold / ff_hot
     - 3
     - 19.7 / 19.3 / 15.0
   * - comp_stage, tt / ss_cold / ff_hot
     - 3
     - 9.4 / 13.8 / 12.8
   * - comp (20 mismatch samples a corner, 50 ohm source)
     - 63
     - 1.9

The comparator's mismatch samples, its delay, ready time, power and device
voltages stay on the 50 ohm source. No stage output reaches the 1.05 V of
overdrive that the device voltages need, a 5 mV step through a stage
carries the stage's own gain error, and each of the 60 samples would pay
for the stage's start-up periods as well as the search.

Phase loads of the comparator benches too low on PH1 and PH2
------------------------------------------------------------

``benches/phase_load.inc`` had been integrated from a converter run by a
script that was not kept. Taken again by ``make phase-load`` (commit
3dbb592), with the top-level wire estimates of 170 fF a net, the converter
less one comparator puts 366 fF on PH1 and 350 fF on PH2, where the old file
had 124.5 and 110.1 fF, while PH1B and PH2B came out within about 10% of the
old values once the wire is taken off. The new wire accounts for 170 fF of
each, so the old file left out about 70 fF of device charge on each of the two
NMOS phases. The cause cannot be traced without the old script. The
generator is now committed, and it also writes ``clock_phases.inc`` from the
same run, whose crossings moved by up to 0.2 ns. Every comparator and flash
row held on the new files (comp and flash runs of commit 3dbb592 at tt,
ss_cold and ff_hot).

Comparator device voltages at the crossed corners
-------------------------------------------------

With slow devices at 1.9 V and -40 C the drain of the latch input pair
(``da``) swings about 70 mV below ground at each reset, as CLK's fall
reaches it through the tail switch's gate overlap before the 0.5 um reset
switch pulls it up, so that switch (XM11) sees 1.971 V from drain to source
(``comp`` at ss_hv, commit 3dbb592). Reset switches of twice the width on
the drains made ``da`` rise faster, which lifted the high latch node through
the cross-coupled pair and put 1.998 to 2.010 V on the latch nodes' reset
switches at the same corners (scratch runs of that commit), so the change
was not kept. At the locked corners the row holds at -40, 27 and 85 C, and
the crossed corners stay open as ``comp_device_v_crossed``.

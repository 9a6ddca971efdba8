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

The ``rtl`` bench case ``stage_two_gain`` sets stage two's residue gain to
0.999. The sequencer returns W2 = 63.5 for a true 63.94 and W1 = 127.0 for a
true 127.87. Two dither positions resolve each back-end value to 0.5 LSB9, and
stage one's calibration uses W2(+1) for one code and W2(-1) for the other, so
stage two's error enters W1 twice. The case stays in the bench as a listed
miss. Four dither positions one ladder tap apart (0.25 LSB9) are the fix for
the 64-sample calibration of the model. The transistor run takes two samples a
code and keeps two positions.

Converter run far over its CPU budget
-------------------------------------

The first three-period converter run at tt took 476 s of CPU, about 160 s a
period, which puts a whole run at over five hours. XSPICE had cut ``trtol`` to
1 because the logic bridges are ``A`` devices, and the default sparse solver
spent a third of the time factoring 10,391 equations. The converter deck now
sets ``xtrtol=7`` and ``.option klu``. The same three periods then took
133 s, of which about 70 s is parsing and the operating point.

Comparator decisions scattered near the trip point
--------------------------------------------------

At ngspice's default ``reltol`` of 1e-3 the comparator's decisions scattered
over about 20 mV around its trip point and were not monotonic along a ramp.
The comparator and flash benches now set ``reltol`` to 1e-5 and 1e-4, which
gave identical thresholds in a check at 20 mV steps. The converter keeps the
default, where the scatter acts as a small noise on the sub-ADC decisions,
which the redundancy absorbs, and on the flash.

Comparator offset too large
---------------------------

With 2/0.3 um input devices the comparator's offset sigma was about 18.7 mV,
which puts 3 sigma past 50 mV. The input devices are now 4/0.3 um, and sigma
is about 9 mV over 20 samples at each corner.

Outer flash thresholds 30% small
--------------------------------

Without local decoupling the outer flash thresholds came out about 30% small
(-314 mV for -450 mV). The comparators' kickback reached the threshold pair
through the DITH mux, while the signal pair was held by its 50 ohm source.
Each mux output now has a 0.8 pF MIM, and the worst threshold error is
10 mV at every corner. The remaining error is kickback on the shared signal
inputs.

Clock phase skew and slow edges
-------------------------------

The first clock driver used library inverters as pre-drivers and a 75 um
output PMOS. The skew between a phase and its complement reached 81 ps at
ff_hot and the ss_cold edge was 0.49 ns. Library inverters rise slower than
they fall, and the complement path passed the gating NAND's edge straight
through its transmission gate. Hand-sized pre-drivers with twice the PMOS, a
cross-coupled inverter pair between the two paths, size-4 gating NANDs and a
90 um output PMOS bring the skew to 23 to 65 ps and the ss_cold edge to
0.41 ns. The stronger NANDs lengthened the early lead to 0.70 ns at ss_cold,
so the late-tap buffer was made smaller and a second delay cell was added to
the non-overlap gap.

Bias mirror tuned to the testbench
----------------------------------

The first bias block made its input devices 8.5% wider than a unit, to cancel
the 0.85 uA that the 1 Mohm across the testbench's reference source adds to
IREF. That tunes the block to one testbench. The mirror now has exact ratios,
and the bias and start-up benches judge each output against its ratio times
the current that actually enters the IREF pin.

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

Model reading over the residual
===============================

A conversion from a reset reads Cb + CFB (2 ones - N + 1) / N (hake-sense design review, R5). The model converts an electrode r fF above the baseline of code 15, for r from -125 to 225 fF in 1 fF steps, at 96 and 128 cycles. The error is the reading less the electrode, both in units of the on-chip cell, and must stay within CFB/N. The readout alone is checked with every error term off, and the channel with all of them on.

======  ==========  ==================  ================
cycles  CFB/N (fF)  readout alone (fF)  whole model (fF)
======  ==========  ==================  ================
96      2.60        2.60 (met)          5.85 (missed)
128     1.95        1.95 (met)          5.20 (missed)
======  ==========  ==================  ================

With every term on, a straight line through the 128-cycle errors falls 1.38 fF per 100 fF of r. CFB in the model is 253.52 fF, the five cells and their wiring to G in the simulated netlist, so a residual read in units of 250 fF comes out 1.39 % low.

.. image:: model_reading.png

Written by make model_reading (model/records.py) with the parameters that the model bench found at tt in the same make run (run folder build/model/spec/model/tt, commit be4086d): amplifier gain 67.1 dB, comparator offset 0.004 mV, switch charge -0.189 fF a cycle. Every figure here is the model's.

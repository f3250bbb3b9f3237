Model search threshold
======================

The start-up search keeps a bit when 8 or more of its 16 decisions are ones, so the last bit flips where the electrode equals the trial baseline (hake-sense design review, R3). The model runs the whole search for electrodes r fF above 1500 fF, r from -10 to 10 fF in 1 fF steps. The code must step from 14 to 15 within 2 fF of r = 0.

======  ====
r (fF)  code
======  ====
-10     14
-9      14
-8      14
-7      14
-6      14
-5      14
-4      14
-3      14
-2      14
-1      14
0       14
1       15
2       15
3       15
4       15
5       15
6       15
7       15
8       15
9       15
10      15
======  ====

The threshold is between 0 and 1 fF, taken as 0.5 fF, which meets the limit.

.. image:: model_threshold.png

Written by make model_threshold (model/records.py) with the parameters that the model bench found at tt in the same make run (run folder build/model/spec/model/tt, commit be4086d): amplifier gain 67.1 dB, comparator offset 0.004 mV, switch charge -0.189 fF a cycle. Every figure here is the model's.

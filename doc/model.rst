Behavioural model
=================

The model in ``model/`` converts input levels the way the transistors do, one block at a time,
with every parameter taken from a block simulation at the corner being judged. It gives the
linearity and SNDR rows over 40 mismatch seeds, records that would take days in ngspice, and
it is compared with the transistors on the 32 levels of every whole-converter run.

Parameters
----------

The ``model`` bench of signoff/adc.toml runs four block simulations at each corner through
signoff's header and netlist, writes what they measured to ``model_parameters.json`` in its run
folder and reads it back through ``model.params``, which refuses a missing, short or non-numeric
entry.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Block simulation
     - What it measures
     - Used for
   * - ladder operating points (``model.sim_ladder``)
     - every coarse segment and fine unit, both switches of every segment at their own tap
       level, and with the kit's mismatch on (fixed seeds) the spread of a segment and of a unit
     - tap voltages, string loading and switch drop, ladder mismatch
   * - front end (``model.sim_ladder``)
     - T/H, ladder and all 30 comparators over one conversion at three levels: the pedestal, the
       charge taken from vhold when the string connects, and how far the fine taps are from their
       settled values at the fine decision
     - hold error, connection charge, settling
   * - T/H on a sine (``model.track``)
     - the deck of the ``th_sine`` bench: T/H, ladder and all 30 comparators on a 0.39 V,
       97.6 kHz sine through 1 kOhm, 41 samples; the held error is split into a level part and
       a delay that moves with level
     - the switch's lag behind a moving input
   * - comparator (``model.sim_comparator``)
     - trip points by bisection at the trim words of each bit and sign, with and without the half
       unit, at 0.75, 1.15 and 1.55 V common mode; preamplifier gain and pole; input-referred
       noise from .noise (an estimate); the trip-point spread of a row of comparators with the
       kit's mismatch on (one fixed seed)
     - trim weights, half unit, common-mode drift, coarse sampling skew, noise, offset spread

The kit's mismatch models differ from the nominal ones only in ``MC_MM_SWITCH``, which the bench
sets in a copy of the header together with its own seed, because signoff gives a command bench
without samples the nominal models.

Equations
---------

A mismatch draw gives each coarse segment ``R_S,k (1 + e_k)`` and each fine unit
``R_F,j (1 + g_j)``. The coarse taps are the node voltages of the ladder between the references,
each fed through 1 Ohm. With segment ``s`` selected the string and its two switches join the
nodal equations, so the fine taps ``f_s,j`` carry the string's loading of the segment and the
switch drop.

A comparator's trip point in ``(vin - ref)`` is::

    theta = theta_raw + scale * (W_sign(m) + H_sign * conversion) + D(cm) - D(1.15 V)

where ``W_sign(m)`` adds the measured weight of each magnitude bit of ``m`` for that sign,
``H_sign`` is the half unit, which runs only in conversion, and ``D`` is the common-mode drift.
``theta_raw`` and ``scale`` are drawn per comparator from the measured spreads. The search is
cal_seq's: in calibration both inputs sit on the reference, the sign is read at word 0, then
magnitude bits 3 to 0, each decision the majority of three reads with the comparator's noise
added. Coarse comparator ``k`` is trimmed on its own tap, fine comparator ``j`` on ``f_8,j``, so
the drift acts on the fine thresholds only.

An input at level ``v`` moving at ``v'`` (V/s) when the hold begins becomes::

    vhold = v - d(v) v' + P(v)

with the pedestal ``P`` interpolated over the front-end levels and the delay ``d`` over a grid of
17 levels. The delay is the hold's lag behind the input through the source, the switch and the
hold capacitor. Its mean only shifts the sample in time; how far it moves with level is the
switch's on-resistance at that level times the hold capacitor, and that part distorts a sine.
The sine deck gives ``d``: on a sine the slope at a level is fixed up to its sign, so the rising
and falling samples at one level separate a part that depends on level alone from one that is
proportional to the slope. Both are fitted as polynomials of degree 6 in level, and the model
keeps the slope part, since the front-end simulation gives the pedestal with the coarse
comparators firing.

The coarse comparators read ``vhold`` against the unloaded taps, and the
thermometer passes the same one-bubble gates as coarse_enc. The fine comparators read
``vhold + C(v)``, where ``C`` is the connection charge, against taps that started from the
precharge level::

    tap_j = f_s,j + a * (v - f_s,j)

with ``a`` the settle fraction. The fine thermometer goes through fine_enc's binary search, and
the code is ``16 s + fine``. Connection charge, settling, string loading and drift therefore
move the fine thresholds alone, which is what sets the DNL at each segment boundary.

On a sine the coarse comparators see the input through the preamplifier's pole. The model takes
the whole time constant as the coarse sampling skew, which bounds the 4 to 8 ns that the early
coarse fire leaves.

Figures
-------

DNL and INL come from the transition levels of the noise-free converter: a grid of 1/32 LSB finds
the first input at or above each code and 14 bisections narrow it. INL is terminal based, so it
is measured against the line through the first and last transitions. A pytest test converts a
dense sine through a converter with a 4% long segment and a 30% long fine unit and shows that
the code-density (histogram) method of IEEE Std 1241 gives the same DNL and INL within
0.05 LSB. SNDR is taken from 1000 coherent samples of a 97 kHz sine at 1 MS/s, 0.39 V in
amplitude around 1.15 V, with comparator noise on every decision, as the signal bin against
every other bin but DC. Each figure is the worst over the 40 seeds.

The adc bench runs the same block simulations (without the mismatch runs and the sine, since its
levels do not move) beside the converter, on the header of its own corner and sample, and prints
``model_diff_lsb``, the largest difference between the model's codes and the transistors' over
the 32 levels. The model there has no mismatch or noise, since the transistors' draw of each
comparator cannot be reproduced in another deck.

What the model leaves out
-------------------------

The pedestal is known at three levels only, and linear between them, so its shape between them
is not in the SNDR. The trip points are static: the preamplifier has settled when the comparator
fires in the block simulation, while in the converter the coarse comparators fire 4 to 5 ns into
the hold. The noise estimate is the preamplifier's, at the latch input, and leaves out the
latch's own noise. The difference between a comparator's offset in calibration and in
conversion, apart from the half unit, is not a term: the block simulation cannot bisect a
comparator whose inputs are both on its reference. The common-mode drift and the trim weights
are nominal for every comparator, with only the trim strength drawn per comparator. Kickback
from the coarse latches lands on vhold before the string connects, so it is part of the pedestal
term.

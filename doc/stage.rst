Stage error budget
==================

This chapter tells you where a stage's error comes from. onpole's stage delay is the CSM of
the driver, integrated into the reduced model of the net, with each receiver as its
charge-over-swing pin capacitance. Each of those parts can be wrong. The error budget study
swaps one part at a time in ngspice, with every other part held at the transistor-level
truth, and gives each part its share of the error. It does the same for the method used
today, the kit's table at the lumped net capacitance plus the Elmore delay of the wire.

The design
----------

Each stage of the study runs four times in ngspice and twice in onpole. The runs differ in
one part each, so neighbouring runs give one share.

.. list-table::
   :header-rows: 1

   * - run
     - driver
     - net
     - receivers
   * - truth
     - transistors
     - the full RC net
     - transistors
   * - pin capacitors
     - transistors
     - the full RC net
     - pin capacitors
   * - reduced
     - transistors
     - the reduced model that onpole chose, realised as a circuit
     - pin capacitors, folded into the reduction
   * - lumped
     - transistors
     - one capacitor of the net's whole capacitance and the pins
     - none
   * - onpole at half step
     - CSM
     - the same reduced model
     - pin capacitors
   * - onpole
     - CSM
     - the same reduced model
     - pin capacitors

The reduced model is realised as the model's near capacitor and series-RC branches at the
driving pin. Each load's transfer becomes one small circuit a pole and a behavioural source
that adds them up, so each load's voltage follows the same [2/2] or PRIMA transfer that onpole
convolves. onpole's branch merge is left out of this circuit, so the merge's effect falls in
the integration share.

Each share is the later run less the earlier one, so onpole's shares add up to its whole
error and today's shares add up to today's.

.. list-table::
   :header-rows: 1

   * - share
     - figure
     - budget line
   * - receiver
     - pin capacitors less truth
     - 1 %
   * - load
     - reduced less pin capacitors
     - 1.5 %
   * - driver
     - onpole at half step less reduced
     - 1.5 %
   * - integration
     - onpole less onpole at half step
     - 1 %
   * - kit table
     - the kit's table less the lumped run, at the driving pin
     -
   * - onpole's Liberty
     - onpole's own table less the lumped run
     -
   * - kit table less onpole's Liberty
     - the netlist gap between the kit's extracted cells and the plain netlists
     -
   * - wire
     - lumped run plus the load's Elmore delay less truth
     -

The budget lines are those of the architecture (Accuracy gates). They add up to 5 %, the
stage gate's bound. Since the bound is the larger of 5 % and 2 ps, a share is divided by the
larger of the truth's delay and 40 ps, the delay at which 5 % is 2 ps. A line then holds the
same part of the bound at every delay. Shares are signed, so a positive share makes the
stage late.

Both Liberty tables are looked up at the lumped capacitance and at the input waveform's slew
by the header's thresholds, bilinearly inside the grid and linearly outside it, as OpenSTA
does (``onpole/nldm.py``).

Running the study
-----------------

Build the models and onpole's Liberty first with ``make lib``. Then run

.. code-block:: sh

   onpole study budget

which takes the 60 development stages of ``tests/cases/stages/development.json`` at
tt_025C_1v80. ``make budget`` runs the CI sample of six stages, and ``make test`` runs it
in CI. A light-load stage drives a lone capacitor and has no receiver, so its one record is
its driving pin, with the receiver and load shares at zero and no Elmore delay. The figures
below come from the 42 stages that existed before the light-load stages.

.. list-table::
   :header-rows: 1

   * - option
     - meaning
   * - ``--cases FILE``
     - a stage set (by default the development stages)
   * - ``--sample``
     - only the stages marked as the CI sample
   * - ``--name NAME ...``
     - only these stages
   * - ``--pending FILE``
     - the pending list, whose ``project:budget:NAME_share`` rows name the budget lines not met
       (by default ``signoff/pending``)
   * - ``--workers N``
     - ngspice workers, by default one a core
   * - ``--build DIR``
     - the build folder with the models, the Liberty and the truth cache

The command prints one table a net class with the worst and the median of each share, for
the 50 % delay and for the slew. It then names the worst load of each delay share by stage,
net, load, cell, pin, edge and waveform, and says which budget lines are exceeded. It
writes one histogram a net class to ``build/study/budget/CLASS.png`` and every figure to
``build/study/budget/records.json``. The ngspice results are cached under
``build/truth/stage/`` like those of ``onpole stage --truth``.

The last line is the verdict, ``verdict: within budget`` or ``verdict: over budget`` with
the shares over their lines. The command exits with status 1 when a share is over its line
and the pending list has no row for it. A listed share that holds on the chosen stages is
noted and does not fail, because a sample of the stages cannot show that it holds on all of
them.

A truth run that fails ends the study with the stage named. A load whose truth or onpole
measurement fails is printed as ``FAILED`` with the reason, and the command then exits
with status 1. When no load has every figure, the study gives no verdict and fails.

Results on the development set
------------------------------

These figures come from ``onpole study budget`` on all 42 development stages (110 loads),
run on this machine with the models of the commit that added mux2i_1 and xnor2_1. Each
cell gives the worst and the
median share of the 50 % delay in %, over the larger of the truth's delay and 40 ps. Every
net of these stages kept S2P.

.. list-table:: onpole's split, worst / median in %
   :header-rows: 1

   * - class
     - loads
     - receiver
     - load
     - driver
     - integration
     - onpole against ngspice
   * - coupled
     - 7
     - +0.49 / -0.017
     - -0.002 / 0.000
     - -0.022 / -0.002
     - +0.001 / +0.001
     - +0.46 / -0.011
   * - star
     - 28
     - +1.2 / +0.53
     - +0.013 / 0.000
     - -0.020 / -0.004
     - +0.002 / +0.001
     - +1.2 / +0.53
   * - tree
     - 40
     - +1.9 / -0.12
     - 0.000 / 0.000
     - -0.015 / -0.008
     - +0.002 / +0.001
     - +1.9 / -0.12
   * - resistive
     - 14
     - +1.6 / +0.16
     - +0.001 / 0.000
     - -0.045 / -0.008
     - +0.003 / +0.002
     - +1.6 / +0.19
   * - long
     - 9
     - +0.93 / +0.53
     - -0.001 / 0.000
     - -0.039 / -0.005
     - +0.001 / 0.000
     - +0.89 / +0.51
   * - short
     - 12
     - +7.0 / +5.2
     - 0.000 / 0.000
     - -0.33 / -0.020
     - -0.001 / 0.000
     - +6.6 / +5.2

.. list-table:: today's split, worst / median in %
   :header-rows: 1

   * - class
     - kit table
     - onpole's Liberty
     - kit table less onpole's Liberty
     - wire
     - kit table plus Elmore against ngspice
   * - coupled
     - +26 / -5.6
     - -5.4 / -0.59
     - +26 / -4.9
     - +8.9 / +5.2
     - +29 / +1.2
   * - star
     - +26 / +3.4
     - -5.9 / -0.46
     - +27 / +6.3
     - +5.0 / +4.2
     - +29 / +7.2
   * - tree
     - +28 / -5.1
     - -2.7 / -0.009
     - +28 / -4.4
     - +4.8 / +3.6
     - +29 / -0.82
   * - resistive
     - +30 / +2.9
     - -7.5 / -0.24
     - +30 / +3.8
     - +63 / +36
     - +67 / +38
   * - long
     - +9.1 / +2.6
     - -8.3 / -0.30
     - +9.1 / +3.8
     - +7.3 / +4.9
     - +15 / +7.3
   * - short
     - +26 / +15
     - -6.5 / -0.29
     - +26 / +15
     - +7.1 / +5.5
     - +30 / +21

The largest share of each kind, with its stage:

.. list-table::
   :header-rows: 1

   * - share
     - worst
     - stage
   * - receiver
     - +6.97 %, +4.83 ps of 69.26 ps
     - stage_3040, short_1002 load1:A, a21oi_1 A2 rise, tail
   * - load
     - +0.013 %, +0.10 ps of 761 ps
     - stage_3010, star_1005 load4:A, nand3_2 C rise, tail
   * - driver
     - -0.33 %, -0.23 ps of 69.3 ps
     - stage_3040, short_1002 load2:A2, a21oi_1 A2 rise, tail
   * - integration
     - +0.003 %, +0.006 ps of 207 ps
     - stage_3023, resistive_1000 load1:A2, nand3_2 B rise, glitch
   * - kit table
     - +29.5 %, +164 ps of 554 ps
     - stage_3027, resistive_1011 load1:A, a21oi_1 B1 fall, ramp
   * - onpole's Liberty
     - -8.26 %, -40.5 ps of 491 ps
     - stage_3028, long_1000 load2:A1, inv_1 A rise, tail
   * - wire
     - +63.2 %, +188 ps of 298 ps
     - stage_3021, resistive_1007 load1:A2, inv_1 A rise, ramp

Shares over their lines
-----------------------

The receiver share exceeds its line of 1 % in four classes: short (+7.0 %), tree (+1.9 %),
resistive (+1.6 %) and star (+1.2 %). The driver, load and integration shares stay far
inside theirs. onpole's whole error on the short class, up to +6.6 %, is almost all
receiver share. The two development misses of the stage calculation (short_1002 and
short_1005) are therefore receiver-model misses, not driver misses.

The receiver share is largest where the receivers' pins are most of the load. On short nets
it lies between +5.2 % and +7.0 % at the 7 loads whose edge falls, and between +1.3 % and
+3.2 % at the 5 loads whose edge rises. It is positive at every short load, so the
transistor receivers take less charge before the 50 % point than the charge-over-swing
average gives them.

For the validation gate this means that short stages with falling outputs will miss the
bound of the larger of 5 % and 2 ps until the receiver model changes. A receiver model that
splits its capacitance at the delay threshold, as Liberty's receiver_capacitance1 and
receiver_capacitance2 do, is the usual step. The architecture charges every stage miss that
the wire study does not reproduce to the driver arc, so such a miss would remove a driver
arc whose own share is under 0.4 %. The budget line is not changed, and the share stands in
``signoff/pending`` as ``project:budget:receiver_share``.

Reading today's split
---------------------

The kit's table is up to 30 % off the transistor driver into the same lumped load, and the
difference between the kit's table and onpole's is nearly all of it. That is the gap between
the kit's extracted netlists and the plain netlists that the truth uses (the architecture,
Reference runs and comparisons). onpole's own Liberty lies within 0.3 % of the lumped run on
ramps. On tails and glitches it reaches -8.3 %, because a table sees a waveform through its
slew alone. The wire share of the lumped load plus Elmore reaches +63 % on the resistive
class, where a near load sits behind large resistance.

What the study does not cover
-----------------------------

The integration share compares onpole with itself at half the step, because the CSM has no
XSPICE playback in ngspice yet (``project:xspice_playback``). It therefore sees step error
but not an error that every step size shares. The truth's own measurement error is not
varied. Every development net kept S2P, so the PRIMA realisation is exercised only by the
test on an exact two-node net. The study runs at tt_025C_1v80 alone.

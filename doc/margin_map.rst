Margin map
==========

The BIST mode of the logic sweeps the data threshold pair against the strobe
code. Each row of its grid adds one offset to both data detectors' trained
codes (rising and falling together), from -16 to +14 in steps of 2, with the
codes clipped to 0 to 63. Each column is a strobe code, from 0 to 120 in
steps of 8. The clock pair stays at its trained codes. The ``margin_map``
bench evaluates the model on the same 256 points around the nominal die's
trained codes, so you can read the margin that the BIST map should show
before the lane is run. No row reads the map, so CI leaves the bench out and
``make margin-map`` runs it at tt, ss and ff.

At every point the model gives the voltage margin, the timing margin and a
verdict:

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Meaning
   * - Voltage margin (mV)
     - The least margin of the four detectors at their codes, each the lesser
       of its threshold less the largest unwanted excursion and the weakest
       wanted excursion less its threshold, with the wander bound, as the
       trained margin is read.
   * - Timing margin (ps)
     - The lesser of setup and hold of both samplers at the strobe code, less
       half the sampler aperture.
   * - Pass
     - 1 when the voltage margin is above 0 mV and the timing margin is at
       least 2.4 ps, the timing guard.

The timing guard covers the difference between the model's eye and the
transistor lane's. The ``lane`` bench prints the eye width and the sampling
margin of both at the trained codes, but not where each eye edge lies, so
one edge of the model's eye can be off the lane's by the sum of the two
differences. That sum is largest at tt, in the ``lane`` bench of the
``.ci/run`` on a clean clone of d93daa6 (schematic lane against the model):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (``lane`` bench)
     - tt
     - ss
     - ff
   * - Eye width, lane and model
     - 0.921, 0.904 UI
     - 0.861, 0.847 UI
     - 0.940, 0.938 UI
   * - Eye width difference
     - 2.1 ps
     - 1.8 ps
     - 0.3 ps
   * - Sampling margin, lane and model
     - 53.2, 53.5 ps
     - 47.8, 48.1 ps
     - 55.4, 56.4 ps
   * - Sum of both differences
     - 2.4 ps
     - 2.1 ps
     - 1.3 ps

The guard is the tt sum, 2.4 ps, and it applies at every corner. Note that
the lane's sampling margin is taken from the raw strobe edge and the model's
from the sampler's decision point, so the sampling margin difference is the
figure as the lane bench prints it, not a measured edge offset. The lane
bench gives no voltage margin of the lane, and the transistor cross-check
below found the model's voltage verdict pessimistic rather than optimistic,
so the map has no voltage guard. A map file written under another rule no
longer reads, because the reader recomputes every verdict, so the bench must
be rerun after the rule changes.

A row whose data detectors miss their weakest wanted edges has no crossing to
time, and a row whose detector delay runs fail cannot be timed either. Both
keep their voltage margin and fail at every strobe code. At ss the delay runs
failed on the rows at offsets -16 to -12 (rising data codes 0 to 3, run
``mapguard_map_ss``), where the delay deck found no detector output edge,
and every one of those rows fails on voltage. At ff the delay fixtures found
no operating point at offsets -10, -8 and -2 in the model bench run of the
map, but every row was timed in runs ``margin_map_ff`` and
``mapguard_map_ff``.

How the map is computed
-----------------------

The strobe code moves only the sampling instant, so one evaluation of the
model serves a whole row, and every strobe code of it comes out at once. The
blocks are measured once for the bench. Each row needs its own three detector
delay runs at its data codes, which are the only simulations the map adds,
and the offset 0 row takes them from the trained evaluation. On 2 workers the
map added 337 s to a tt bench of 1241 s, 297 s to an ss bench of 1134 s and
599 s to an ff bench of 1463 s. The guarded map at ss took 483 s on 2
workers from the start of the bench (run ``mapguard_map_ss``), because most
of its block runs were taken from the store.

The bench writes two files into its run folder. ``margin_map.csv`` holds the
256 grid points. ``margin_axes.csv`` holds the trained point first, then the
offset 0 row at each of the 128 strobe codes, then each grid offset at the
trained strobe code. Both have the columns ``offset``, the five codes,
``voltage_margin_mv``, ``timing_margin_ps`` and ``pass``. The bench prints:

.. list-table::
   :header-rows: 1
   :widths: 28 60

   * - Figure
     - Meaning
   * - ``map_timing_guard_ps``
     - The timing guard of the pass rule
   * - ``map_points``, ``map_pass_points``
     - Grid points, and those that pass
   * - ``map_trained_pass``, ``map_trained_voltage_mv``, ``map_trained_timing_ps``
     - The trained point
   * - ``map_strobe_low``, ``map_strobe_high``, ``map_strobe_width_codes``
     - The run of passing strobe codes that holds the trained strobe code, at
       offset 0, over every strobe code
   * - ``map_offset_low``, ``map_offset_high``
     - The run of passing grid offsets that holds offset 0, at the trained
       strobe code
   * - ``map_untimed_points``
     - Grid points with a positive voltage margin that could not be timed

Results
-------

Every figure in this table is from the model (``margin_map`` bench,
schematic blocks) with the timing guard, in runs ``mapguard_map_tt``,
``mapguard_map_ss`` and ``mapguard_map_ff``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Trained codes: data rise, data fall, strobe
     - 21, 26, 54
     - 15, 21, 37
     - 25, 32, 69
   * - Passing grid points
     - 183 of 256
     - 109 of 256
     - 222 of 256
   * - Trained point: voltage and timing margin
     - 37.0 mV, 49.0 ps
     - 23.9 mV, 44.1 ps
     - 51.1 mV, 52.4 ps
   * - Passing strobe codes through the trained point
     - 36 to 72 (37 codes)
     - 24 to 50 (27 codes)
     - 47 to 91 (45 codes)
   * - Passing offsets through the trained point
     - -14 to +14
     - -8 to +8
     - -16 to +14
   * - Points with voltage margin left untimed
     - 0
     - 0
     - 0

The guard took 13 grid points from the tt map, 7 from the ss map and 2 from
the ff map, all with 0 to 2.4 ps of timing margin, and one strobe code from
each end of the trained run at every corner. Without it the same runs pass
196, 116 and 224 points and strobe codes 35 to 73, 23 to 51 and 46 to 92,
as the map did before. The tt and ff runs took 779 and 777 s on 1 worker. At ss the offset 0 row passes strobe codes 0
to 8, 24 to 50, 63 to 88 and 101 to 127, the same eye one UI apart, and
training places the strobe in the band at 24 to 50. The grid row with the
most voltage margin is offset -2 (26.8 mV), below the trained codes, because
the training centres each window in codes.

.. figure:: img/margin_map_ss.png

   Model margin map at ss (run ``mapguard_map_ss``, drawn by ``make
   margin-map``), with the trained point marked. A point that fails is
   coloured by the margin that fails, voltage first, and a timing failure is
   a timing margin under the 2.4 ps guard.

Transistor cross-check
----------------------

``make margin-check`` runs the whole lane on transistors at five points of the
ss map: the trained point, and the points just inside and just outside the
model's pass region along each axis, at the nearer end of the passing run
(the upper end where both are equally far). Each lane sends 176 PRBS7 bits
with both aggressors switching, and bits are compared from 6 ns on, as in
the ``lane`` bench. The codes come from the map file of the ``make
margin-map`` run, so the model and the lane belong to the same training.

Before the guard, the map passed strobe codes 23 to 51 at ss, and the check
ran at strobe codes 51 and 52. The lane made 4 errors in 144 bits at code
51, which the model passed with 1.4 ps of timing margin, and 18 at code 52,
which it failed with -1.9 ps (schematic, ``make margin-check`` on the map
run ``margin_map_ss``). The other three points were those of the table
below, with the same errors.

With the guard, the map passes strobe codes 24 to 50, and the check runs at
codes 50 and 51 (model from run ``mapguard_map_ss``, bits and errors from
the schematic lane in run ``mapguard_check_ss``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 20 16 10 10

   * - Point
     - Offset
     - Strobe
     - Model margins
     - Model
     - Bits
     - Errors
   * - trained
     - 0
     - 37
     - 23.9 mV, 44.1 ps
     - pass
     - 144
     - 0
   * - offset inside
     - +8
     - 37
     - 3.3 mV, 38.3 ps
     - pass
     - 144
     - 0
   * - offset outside
     - +10
     - 37
     - -1.8 mV, not timed
     - fail
     - 144
     - 0
   * - strobe inside
     - 0
     - 50
     - 23.9 mV, 4.6 ps
     - pass
     - 144
     - 0
   * - strobe outside
     - 0
     - 51
     - 23.9 mV, 1.4 ps
     - fail
     - 144
     - 4

The five lanes took 28 minutes on 2 cores. The lane agrees with the map at
four points, both strobe points among them: code 50 ran clean and code 51,
which the guard now fails, made 4 errors. The model is nowhere optimistic
(``model_optimistic = 0``). At offset +10 it stays pessimistic
(``model_conservative = 1``), because its weakest wanted excursion takes the
worst pattern of both aggressors and the wander bound together, while 144
bits of the lane made no error there. The check covers one end of each axis
at ss only, so the lower strobe edge (codes 23 and 24) and the lower offset
edge have not run on transistors.

Logic bench table
-----------------

``make logic-map`` writes the ss map's verdict at each of the 256 BIST grid
points into ``tests/cases/margin_map/ss.txt``, which is committed with the
line that names its generator and run. It reads ``margin_map.csv`` and
``margin_axes.csv`` of the run in ``MAP_RUN`` (``build/sweeps`` by default)
and refuses a run at another corner and, as every reader of the map does, a
map written under another pass rule. The file holds the trained data rise,
data fall and strobe codes, then a row of 16 verdicts (1 passes) for each
offset from -16 to +14. The committed table is from run ``mapguard_map_ss``
and passes 109 points. The CI runs only the logic bench, which reads the
committed table, so you must run ``make logic-map`` again after the map
changes.

The strobe columns of the map and of the BIST grid are the same codes, 0 to
120 in steps of 8. The rows are offsets from two trainings, the model's
nominal die for the map and the logic's for BIST, so the
``bist_margin_map_ss`` case of the logic bench first checks that the logic
trains on the ss window files to the table's codes (15, 21 and 37). The map
clips the data codes to 0 to 63, while BIST does not measure a point off
that range and reads it as 15. At ss this affects only the offset -16 row
(data rise code -1), which the map fails on voltage, so both agree there.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Change
     - Runs
     - Result
   * - Timing guard of 2.4 ps, no voltage guard
     - ``mapguard_map_tt``, ``mapguard_map_ss``, ``mapguard_map_ff``
       (model), ``mapguard_check_ss`` (schematic)
     - the map passes 183, 109 and 222 of 256 points at tt, ss and ff, the
       lane agrees at both strobe points at ss, and the model is optimistic
       at no point

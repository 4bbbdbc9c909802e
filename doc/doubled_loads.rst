Doubled wire loads on the detector pair
=======================================

Every local net of the RX front end carries one estimated wire load to
ground, ``Cw_<net>``, of 0.15 fF × ``c_scale`` × ``wire_scale_det``. The
front end is the bias line (``rx_bias``), both detectors (``det_rise``,
``det_fall``) and the NRZ latch (``nrz_latch``), 90 wire loads in all. The
other cells scale theirs with ``wire_scale``. No analog layout exists, so
the pair's wire loads are doubled in its place, and every figure below
compares the schematic at ``wire_scale_det=1`` (1x) with the same schematic
at ``wire_scale_det=2`` (2x).

Running with doubled loads
--------------------------

Every bench writes its decks through ``clune.spice.preamble``, which reads
the scale from the run, so you can run any bench with doubled loads as a
crossing::

   signoff sim signoff/clune.toml detector --corner ss --at wire_scale_det=2

The ``lane_wire2x`` bench is the lane bench run as
``benches/lane.py --wire-scale-det 2``. The model's block runs, the training
on the model's windows and the transistor lane all see the doubled loads,
and its ``eye_ui`` is held by the stretch row ``eye_width_wire2x`` at ss
(at least 0.45 UI). It needs about as long as the lane bench.

``tests/test_wire_scale.py`` builds a deck with one instance of every cell
and reads every capacitor back from ngspice at both scales. Scale 2 must
double each of the 90 wire loads of the front end and leave the other 67
capacitors as they are.

Results
-------

Every figure is from the schematic unless it is marked as the model's. The
figures not marked CI come from
``signoff sim signoff/clune.toml BENCH --corner C`` on this tree, with
``--at wire_scale_det=2`` for 2x. The ``trim`` and ``model`` runs at tt
and ff name their run folders. Figures marked CI are from
the last sign-off run on a clean clone of the tree before the scale reached
``rx_bias`` and ``nrz_latch``. At 1x that tree netlists to the same circuit.

Detector pair
~~~~~~~~~~~~~

The ``detector`` bench, schematic.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt 1x
     - tt 2x
     - ss 1x
     - ss 2x
     - ff 1x
     - ff 2x
   * - Lowest threshold at or above 0 mV (at most 30 mV)
     - 9.6 mV
     - 11.8 mV
     - 13.1 mV
     - 22.1 mV
     - 8.7 mV
     - 9.9 mV
   * - Highest threshold, the lower of the pair (at least 90 mV)
     - 249.2 mV
     - 257.3 mV
     - 216.0 mV
     - 224.6 mV
     - 270.0 mV
     - 278.9 mV
   * - Largest step, 30 to 90 mV (at most 8 mV)
     - 5.2 mV
     - 5.8 mV
     - 5.2 mV
     - **10.0 mV**
     - 6.3 mV
     - 6.6 mV
   * - Rising detector's code 0
     - -69.9 mV
     - -109.5 mV
     - -61.6 mV
     - below -304 mV
     - -92.6 mV
     - -118.2 mV
   * - Rise and fall delay at an 85 mV pulse
     - 18.0, 13.7 ps
     - 22.5, 17.0 ps
     - 23.8, 18.8 ps
     - 28.6, 22.6 ps
     - 13.9, 10.6 ps
     - 16.8, 12.3 ps
   * - Delay difference, rise less fall
     - 4.3 ps
     - 5.5 ps
     - 4.9 ps
     - 5.9 ps
     - 3.4 ps
     - 4.5 ps
   * - NRZ latch set and reset
     - 6.7, 5.9 ps
     - 8.0, 7.0 ps
     - 9.2, 8.1 ps
     - 11.2, 9.7 ps
     - 5.0, 4.5 ps
     - 5.8, 5.2 ps
   * - Node time constant
     - 32.1 ps
     - 32.1 ps
     - 39.3 ps
     - 39.3 ps
     - 26.4 ps
     - 26.4 ps
   * - Toggles missed, 16 weak pulses each way
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Narrowest detector pulse in the toggle train
     - 79.8 ps
     - 100.0 ps
     - 116.8 ps
     - 135.9 ps
     - 60.0 ps
     - 68.3 ps

Doubling the loads slows the detector, so a pulse of the channel's own shape
must reach further before an output fires. Each threshold therefore moves
away from zero: positive thresholds rise by 9 to 14 mV at ss and codes that
fire at rest need a larger opposite pulse to stop. The gap between the last
code that fires at rest and the first that does not widens with it. At ss
the rising detector's codes 3 to 6 read -20.9, 22.1, 32.1 and 39.1 mV
against -12.0, 13.1, 21.0 and 26.7 mV at 1x. Code 4 to 5 is then a step of
10.0 mV that ends inside 30 to 90 mV, and the step row fails at ss with
doubled loads. From about 50 mV up the steps stay at 2 to 3.6 mV. At tt and ff the thresholds move the same way, but the
largest step stays under 8 mV (5.8 and 6.6 mV). The delays grow by 2 to
5 ps at every corner and their difference by at most 1.1 ps, which keeps it
inside the 8 ps budget. The node time constant is set by the bias line's
hold and does not move.

Threshold trim under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``trim`` bench, schematic, with the needs from the model in the same
run. At tt and ff it ran with every seed and the bench's default of 3 swept
seeds, one worker each (``env TRIM_WORKERS=1 signoff sim signoff/clune.toml
trim --corner C --at wire_scale_det=2``, runs ``wire2x_trim_tt`` and
``wire2x_trim_ff``). Each took about 42 minutes beside the other. At ss it
ran once with ``TRIM_SWEEP_SEEDS=1``, trimmed every die and then stopped
without printing its figures, because its step margin needs at least two
swept seeds (the bench now refuses a single one at the start). The ss
column is read from the per-die lines of that run's log. The die named
with a figure is the one that sets it.

.. list-table::
   :header-rows: 1
   :widths: 34 18 14 18 16

   * - Figure
     - tt 2x
     - ss 2x
     - ff 2x
     - Limit
   * - Detectors trimmed, of 40 (``seeds`` counts seeds with both)
     - 40 (20 seeds)
     - 39
     - 40 (20 seeds)
     - at least 20 seeds
   * - Worst residual after trim to 60 mV
     - 2.92 mV (seed 18 rise)
     - 1.6 mV
     - 2.06 mV (seed 18 fall)
     - at most 15 mV
   * - Worst step, 30 to 90 mV, swept seeds
     - 6.72 mV (seed 1 fall, codes 18 to 19, 25.3 to 32.1 mV)
     - not printed
     - 7.78 mV (seed 2 rise, codes 8 to 9, 24.9 to 32.6 mV)
     - at most 8 mV
   * - Step margin, mean less 4 sigma over the swept seeds
     - 0.13 mV (3 seeds)
     - not printed
     - -1.72 mV (3 seeds)
     -
   * - Monotonic on the swept seeds
     - yes
     - not printed
     - yes
     - yes
   * - Highest code 0 and lowest code 63, every die
     - -16.7 mV (seed 13 rise), 207.0 mV (seed 9 rise)
     - not read
     - -26.0 mV (seed 2 fall), 201.9 mV (seed 11 fall)
     -
   * - Need, largest unwanted and weakest wanted excursion (model)
     - 20.9, 108.7 mV
     - 19.8, 79.5 mV
     - 21.5, 140.3 mV
     -
   * - Span margin against the need, worst die
     - 37.6 mV (seed 13 rise)
     - not printed
     - 47.5 mV (seed 2 fall)
     - at least 0 mV
   * - Span margin, mean less 4 sigma over 20 seeds
     - -109.2 mV
     - not printed
     - -85.3 mV
     -
   * - Chain at its three-sigma point: code 63 weak, rise and fall
     - left out at tt
     - not printed
     - 161.7, 155.1 mV
     -
   * - Chain at its three-sigma point: code 0 strong, rise and fall
     - left out at tt
     - not printed
     - -34.4, -174.9 mV
     -
   * - Least chain margin to the need (``feed_margin_mv``)
     - left out at tt
     - not printed
     - 14.8 mV
     - at least 0 mV at ss and ff
   * - Every chain group at three sigma at once, for information
     - left out at tt
     - not printed
     - -55.4 mV
     -
   * - Offset sigma at the RX node, rise and fall
     - 14.1, 14.4 mV
     - not printed
     - 16.9, 15.3 mV
     -
   * - Worst offset at the RX node
     - 49.1 mV
     - not printed
     - 63.8 mV
     -

At tt and ff every trim row holds with doubled loads. The residual stays at
about half a step, since the steps near 60 mV hardly change. The worst step
on the swept seeds is the one that crosses 30 mV, a few codes above the
last code that fires at rest, where the steps are still large (23.8, 11.1,
7.2 and 7.8 mV from code 5 to code 9 on seed 2's rising detector at ff).
The same widening gives the detector bench's 10.0 mV at ss. At ff the worst
step reaches 7.78 mV, 0.22 mV under the limit, and the step margin's mean
less 4 sigma is negative. Three swept
seeds give a poor sigma, so that figure says only that the step row has
little room at ff with doubled loads. The worst and the 4-sigma span
margins are set at the low end of the range, by the dies whose code 0 lies
closest to the need.

The offset sigma at ff (16.9 mV rising, 15.3 mV falling) is larger than the
14.4 and 13.3 mV from which the ``model`` bench draws its offset dies, so the
model's dies understate the spread with doubled loads at ff by about 15 %.

No die at tt or ff lacked a rest operating point. Seed 10's rising
detector, which found none at ss, trimmed to code 16 at 58.8 mV at tt and
to code 15 at 58.8 mV at ff. The ss case has not been run again, so whether
the fixture or the circuit fails there is not known.

Model and training
~~~~~~~~~~~~~~~~~~

The ``model`` bench, model. The model's rows are the worst detector at its
codes, and the training rows cover the nominal die and the 8 dies with drawn
offsets. The ff columns are the runs ``wire2x_model_ff_1x`` and
``wire2x_model_ff``, made with ``env MODEL_WORKERS=2 MODEL_TRIAL_WORKERS=1``
so that no more than two ngspice runs went at once. The block runs of the
2x run at ff were taken from the store, where the ``trim`` run at ff had
left the same decks.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt 1x (CI)
     - tt 2x
     - ss 1x (CI)
     - ss 2x
     - ff 1x
     - ff 2x
   * - Voltage margin at the best codes, nominal die
     - 42.6 mV
     - 42.5 mV
     - 29.3 mV
     - 28.6 mV
     - 58.8 mV
     - 58.4 mV
   * - Voltage margin at the trained codes, nominal die
     - 37.1 mV
     - 34.3 mV
     - 24.0 mV
     - 19.9 mV
     - 51.1 mV
     - 48.1 mV
   * - Eye at the sampler input, trained codes
     - 0.904 UI
     - 0.883 UI
     - 0.847 UI (``lane``)
     - 0.811 UI
     - 0.938 UI
     - 0.927 UI
   * - Sampling margin at the trained strobe code
     - 53.5 ps
     - 51.2 ps
     - 48.1 ps
     - 44.9 ps
     - 56.4 ps
     - 53.6 ps
   * - Timing margin
     - 50.7 ps
     - 49.3 ps
     - not read
     - 45.0 ps
     - 53.45 ps
     - 52.75 ps
   * - Every die trained (``trained``, 1 required)
     - 1
     - 1
     - 0 (die 2)
     - 0 (dies 2 and 4)
     - 1
     - 1
   * - Longest training, every die (``train_words``, at most 2048)
     - 1550 word clocks
     - 1518 word clocks
     - 1518 word clocks
     - 1518 word clocks
     - 1616 word clocks
     - 1616 word clocks
   * - Least margin at the trained codes, every die (``train_margin_mv``, at least 25 mV)
     - 32.0 mV
     - 27.1 mV
     - -1.3 mV (die 2)
     - -2.3 mV (die 2)
     - 46.1 mV (die 2)
     - 43.6 mV (die 2)
   * - Least margin of the trained dies
     - 32.0 mV
     - 27.1 mV (die 2)
     - 19.8 mV (die 4)
     - 15.5 mV (die 3)
     - 46.1 mV (die 2)
     - 43.6 mV (die 2)
   * - Weak step of 28 mV ends in ``TIMEOUT``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

At tt every margin moves by a few millivolts or picoseconds and every row
still holds: the least margin of the 9 dies falls from 32.0 to 27.1 mV
against the 25 mV floor, and the eye narrows from 0.904 to 0.883 UI.

At ss the windows keep their width in millivolts (28.6 mV of margin at the
best codes against 29.3 mV) but move up with the thresholds, and the
training's centre in codes lands further from the centre in millivolts
(19.9 mV at the trained codes against 24.0 mV). Die 4, which trained at 1x,
now ends in ``TIMEOUT`` with its window under the 12-code floor, as die 2
already did at 1x. Its falling clock detector, 16.2 mV high, passes 11
codes, because the window now sits in the large steps at the bottom of the
range though its best code leaves 39.7 mV.

The shape fit at ss with doubled loads is poor. The ratio of the ramp
threshold to the driver threshold runs from 0.54 at code 4 to 1.01 at
code 23 on the rising detector, and the fitted time constant sits at its
lower bound of 0 ps (rms error 0.25). The model's
detector response then follows the channel's pulse without delay, so the
model's equivalent peaks at ss with doubled loads should be read as
optimistic by an amount that has not been measured.

At ff every training row holds with room at both scales. All 9 dies train
in 1616 word clocks, and doubling the loads takes the least margin at the
trained codes from 46.1 to 43.6 mV (die 2 both times) against the 25 mV
floor and the nominal die's eye from 0.938 to 0.927 UI. The margin at the
best codes hardly moves (58.8 and 58.4 mV). The shape fit stays good at ff
(rms error 0.013 and 0.012 at 2x), with the time constants growing from
2.64 to 4.24 ps (rising) and from 3.68 to 4.09 ps (falling).

The model bench's own block runs at ff, schematic, give these figures.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - ff 1x
     - ff 2x
   * - Rising thresholds, codes 0 to 63
     - -92.7 to 287.6 mV
     - -117.9 to 294.9 mV
   * - Falling thresholds, codes 0 to 63
     - -184.4 to 270.4 mV
     - -307.1 to 279.1 mV
   * - Mean step across 30 to 90 mV, rise and fall
     - 3.42, 3.11 mV
     - 3.52, 3.30 mV
   * - Rising delay, weakest and strongest pulse, trained data code
     - 11.8, 10.2 ps
     - 14.0, 12.4 ps
   * - Falling delay, weakest and strongest pulse, trained data code
     - 8.2, 6.4 ps
     - 9.8, 7.8 ps

Lane at ss
~~~~~~~~~~

The 1x column is the ``lane`` bench of the CI run and the 2x column the
``lane_wire2x`` bench run once with
``signoff sim signoff/clune.toml lane_wire2x --corner ss``. Both are the
whole transistor lane at the codes that the training logic found on the
model's windows at the corner.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - ss 1x (``lane``, CI)
     - ss 2x (``lane_wire2x``)
   * - PRBS7 errors, both aggressors switching
     - 0 in 296 bits
     - 0 in 304 bits
   * - Eye width at the sampler input (at least 0.45 UI with doubled loads)
     - 0.861 UI
     - 0.760 UI
   * - Sampling margin, strobe edge to the nearest data crossing
     - 47.8 ps
     - 45.5 ps
   * - Model eye and sampling margin at the same codes (model)
     - 0.847 UI, 48.1 ps
     - 0.811 UI, 44.9 ps
   * - Eye agreement, model against transistors
     - 1.7 %
     - 6.7 %
   * - Lane energy, IP supplies
     - 0.107 pJ/bit
     - 0.108 pJ/bit
   * - Capture margin at 2 GHz and 1 GHz
     - 104, 233 ps
     - 98.5, 233.2 ps
   * - Trained codes: data rise, data fall, clock rise, clock fall, strobe
     - 15, 21, 15, 20, 37
     - 12, 18, 12, 18, 37
   * - Training time
     - 1518 word clocks
     - 1518 word clocks

The table above predates the pulse stretchers, the overlap flag's new
stack and the falling detector's local supply. In the ``.ci/run`` on a clean
clone of commit f913e6d, with all three, the lane at ss counted 0 errors in
296 bits with an eye of 0.892 UI at 1x, and ``lane_wire2x`` 0 errors in 304
bits with an eye of 0.790 UI, 48.4 ps of sampling margin, 0.110 pJ/bit and
the same trained codes (12, 18, 12, 18, 37), against a model eye of
0.810 UI (2.5 %). In the ``.ci/run`` on a clean clone of commit 0fc9fc1
(run U), on the graded tap trees, the lane at ss counted 0 errors in 304
bits with an eye of 0.861 UI at 1x, and ``lane_wire2x`` trained to codes
11, 18, 11, 17 and 37 and counted 0 errors in 296 bits with an eye of
0.765 UI (0.828 UI for the even samples), 44.7 ps of sampling margin and
0.110 pJ/bit, against a model eye of 0.828 UI (8.2 %) and a model margin
of 23.8 mV at those codes.

The lane keeps its eye above the stretch row's 0.45 UI with 0.31 UI to
spare in the table above, 0.34 UI in the run of f913e6d and 0.32 UI in
run U. The odd samples lose most (0.760 against 0.822 UI for the even
ones). The model's eye is now 6.7 % wider than the lane's, where at 1x it
was 1.7 % narrower, which agrees with the poor shape fit above.

Trim at ss with the local supply
--------------------------------

The ``trim`` bench at ss with ``--at wire_scale_det=2`` ran once more after
the falling detector moved to its local supply (run s20 ``wire2x_trim_ss``,
schematic, 20 seeds, 3 swept). Every seed trimmed, including the rising
detector of seed 10, which found no rest operating point before, and the
worst residual is 1.34 mV. Two trim rows miss. The largest step on the swept
seeds is 38.3 mV against 8 mV, and the span margin is -11.0 mV, because code
0 of seed 13's rising detector sits at 30.8 mV against the need of 19.8 mV.
The rising detector's offset sigma at the RX node is 29.3 mV (worst
126.9 mV), against 10.5 mV at 1x, and this has not been explained. The chain
stress held (feed margin 71.8 mV). No fix has been tried.

Not run
-------

The following were not run, so the tables above leave them out:

- the ``model`` bench at ss at 1x (the ss 1x column is the CI run's, which
  gives no timing margin);
- ``lane_wire2x`` at tt and ff, where the stretch row holds nothing.

Alone on 2 cores ``lane_wire2x`` took 28 minutes (10 for the model's blocks
and training, 17 for the transistor lane).

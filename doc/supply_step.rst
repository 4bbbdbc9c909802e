RX supply steps
===============

The falling detector (``det_fall``) senses the RX node through a 16 fF
coupling capacitor into the gate of its PMOS input, and the gate takes its
bias from the diode-connected bias copy through R1. The input's source and
the gate's bias must move together on a fast step of the RX supply, because
the RX node is held to ground at high frequency. Any difference between them
is a change of the input's gate-source voltage, and it moves the threshold
almost one for one. A capacitor from the gate to the supply does not help,
because it attenuates the wanted pulse by the same ratio by which it makes
the gate follow the supply.

The input (M1), the bias copy (M4) and the string feed (M5) therefore sit on
a local supply (``vloc``) inside the cell. It is fed from ``vdd`` through
Rf = 1 kohm and held by a MOS capacitor (Mcf, 144000 fins, about 8 pF), so it
settles in about 9 ns. The gate follows the bias copy through R1 = 50 kohm,
about 1 ns with the coupling capacitor. By estimate from the node time
constants that the bench prints, that is still at least 20 of them at every
corner. A step therefore reaches the input's source and
its gate bias alike, and the gate lags the source by at most a few millivolts
while the local supply settles. The feed must follow the bias copy because
its gate is on the copy's gate. The inverters after the input stay on
``vdd``, and so do the code switches. The cell's ports are unchanged.

The three devices on ``vloc`` draw about 28 uA, so ``vloc`` sits 31 mV
below ``vdd`` at ss (operating point of the supply-step fixture, schematic).
The input's current is set by the mirror from the bias copy, which shares
that drop, so the drop moves only the headroom.

The rising detector (``det_rise``) has its NMOS input DC-coupled to the RX
node with its source on ground, so a step reaches it only through its load
and moves it little.

Supply-step case
----------------

The ``detector`` bench runs this case after its threshold, delay and toggle
parts, at ss only, where the voltage margin is least. The case takes more
time than the rest of the bench, so tt and ff leave it out, and so does a
crossing that starts from ff. It first trains the logic on the model's
windows of ss (``tests/cases/windows/ss``, as the ``logic`` bench reads
them) and sets each data detector to its trained code.

The fixture is the detector bench's own (plate driver, channel, bias,
detector pair and NRZ latch), with the bias, both detectors, the latch and
every code line set to 1 on a separate RX supply (``vrx``). The plate driver
stays on ``vdd``. The RX supply steps by 35 mV, down or up, with a 100 ps
edge starting 100 ps into the run. A wanted plate edge follows 1, 5 or 20 ns
after the start of the step, and the threshold is bisected on the coupling
scale to 0.004 (about 0.4 mV at the RX node). Each trial reads the
detector's own output, not the latch, because a step that fires the
detector sets the latch for the rest of the run. The shift is the
threshold at the read time less the threshold with a flat supply.

A detector whose output is already high at the plate edge, or which fires
with no pulse at all, has no positive threshold at that time. Its threshold
reads 0 mV, so its shift is only a bound (at least the flat-supply
threshold). The bench also flags every case in which the step alone fired
the detector before the plate edge, because in the lane such a pulse sets
or resets the NRZ latch as a false data edge.

The bench prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``supply_step_mv``
     - largest shift of either detector in mV, either sign, both steps, every read time
   * - ``supply_step_rise_mv``, ``supply_step_fall_mv``
     - the same for each detector
   * - ``supply_step_fires_alone``
     - cases (of 12) in which the detector fires with no pulse at the read time
   * - ``supply_step_fired_by_step``
     - cases in which the step fired the detector before the plate edge
   * - ``supply_step_rise_code``, ``supply_step_fall_code``
     - the trained data codes used

Results
-------

The figures below are from ``signoff sim signoff/clune.toml detector`` on
the schematic at ss (run ``supply_a2``), with codes 15 (rising) and 21
(falling) from the ss windows. Each cell gives the threshold shift in mV.

.. list-table:: ss, 0.665 V, 100 degC, local supply
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case (flat-supply threshold)
     - 1 ns after
     - 5 ns after
     - 20 ns after
   * - Rising, step down (50.2 mV)
     - -2.5
     - -2.5
     - -2.5
   * - Rising, step up
     - +2.1
     - +2.1
     - +2.1
   * - Falling, step down (55.0 mV)
     - +1.2
     - +1.0
     - -2.8
   * - Falling, step up
     - -1.4
     - -1.1
     - +2.6

``supply_step_mv`` reads 2.77 mV, no step fires either detector, and no
detector fires with no pulse. The falling detector's remaining shift at
20 ns has the sign and size of the rising detector's, which points to the
bias cell on the RX supply rather than to the falling detector's gate.

At ss and -20 degC (run ``supply_a2_cold``, ``--at temp=-20``, same codes)
``supply_step_mv`` reads 2.27 mV, from the rising detector. The falling
detector moves by at most 2.17 mV there, and no step fires either detector.

The same run holds the detector's locked rows at ss, and runs
``supply_a2_tt`` and ``supply_a2_ff`` hold them at tt and ff (without the
supply-step case, which runs at ss only).

.. list-table:: Detector rows with the local supply (schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - ``thr_low_mv`` (at most 30)
     - 9.61
     - 13.05
     - 9.10
   * - ``thr_high_mv`` (at least 90)
     - 248.7
     - 216.3
     - 270.5
   * - ``thr_step_mv`` (at most 8)
     - 5.10
     - 5.65
     - 6.10
   * - ``thr_monotonic``
     - 1
     - 1
     - 1
   * - ``delay_rise_ps``, ``delay_fall_ps``
     - 18.02, 13.83
     - 23.77, 19.00
     - 13.93, 10.36
   * - ``tau_ps``
     - 31.89
     - 39.07
     - 26.22

Before the fix the falling detector's gate took its bias through 600 kohm
with both devices on ``vdd``. At ss (run ``cross_detector_ss3``, codes 15 and
20) its threshold moved by +39.6, +27.0 and +4.2 mV at 1, 5 and 20 ns after
a step down, and a step up fired it with no pulse 1 ns after, so
``supply_step_mv`` read 51.9 mV as a bound. At ss and -20 degC (run
``cross_detector_slow_cold3``) it read 47.9 mV, also a bound, and at ff,
100 degC and 0.665 V (run ``cross_detector_fast_hot_low``) the falling
detector moved by up to 37.6 mV.

Two fixes were run through the bench, both from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - Attempt
     - Change
     - Run
     - ``supply_step_mv`` at ss
   * - 1
     - R1 from 600 kohm to 12 kohm, everything on ``vdd``
     - ``supply_a1``
     - 3.26 mV, none fired
   * - 2
     - local supply (1 kohm, 8 pF MOS capacitor) for M1, M4 and M5, and R1 of
       50 kohm
     - ``supply_a2``
     - 2.77 mV, none fired

Attempt 1 met the shift and every locked row at tt, ss and ff (runs
``supply_a1``, ``supply_a1_tt``, ``supply_a1_ff``), but its gate time
constant of about 0.25 ns at ss is only about 6 node time constants. By
that ratio the falling detector undershoots by about 15 % of a step, where
the architecture allows 5 %, so it was not kept (``doc/failures.rst``). The
undershoot itself was not simulated. A local
supply alone, with R1 left at 600 kohm, was only simulated in a scratch
transient: with 1 kohm and 22 pF the gate-source error was still 8.6 mV at
20 ns, because the gate then lags a local supply that settles only about
twice as slowly as the gate does.

Open
----

The step case runs at ss only, so the shift has not been measured at tt or
ff with the local supply. The model, lane and trim benches ran on this
schematic in the ``.ci/run`` on a clean clone of commit f913e6d, together
with the pulse stretchers and the overlap flag's new stack, and met every
row that they met before. The step case there gave 2.56 mV at ss with the
same codes, and no step fired a detector. The windows in
``tests/cases/windows`` that the logic bench reads were copied from that
run's model benches (``make logic-windows``), and the logic bench passed all
its 140 cases on them (run s20 windows_logic). The model there trained the
same codes as before at tt and ss, and at ff codes one apart on the data pair
and the falling clock detector (24, 33 and 32 against 25, 32 and 31). The gate resistor of
50 kohm leaves a tail at the gate after each rising edge that the model does
not carry (finding 44 in ``doc/design_review.rst``). The 8 pF MOS capacitor
is about the size of the bias cell's hold capacitor, and the layout must keep
Rf and ``vloc`` local to the cell.

Design review
=============

The lane plan was reviewed twice before design work, by reviewers who had
only the specification and the plan. Each finding below is a failing case
that they worked through by hand, the fix that went into the plan or the
design, and the test or run that covers it. A run named here is a bench of
``signoff/clune.toml``; a part marked *not built* is listed in
``signoff/pending`` and its rule is in its description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 4-word FIFO between equal clocks drops 20 to 43 % of words, because
       a slot is free again only about 7 word times after it was written.
     - training fails at every corner
     - 8 words, a writer that never stalls, reading from a fill of 4, and a
       reset of the forwarded-clock logic and FIFO after the clock steps.
     - ``logic`` bench: ``fifo_ref_phase`` cases at 8 ``ref_clk`` phases,
       every data word counted through
   * - 2
     - The TX mode lived on the TX tier with no path back from the RX, so the
       marker was never sent and alignment timed out.
     - training never aligns
     - The TX inserts the marker every 32 words from its own reset.
     - ``logic`` bench: ``tx_reset_after_rx`` and ``rx_reset_after_tx``
   * - 3
     - Mid-range codes sit at 82 to 109 mV at ss, above the weakest data peak
       of 85 mV.
     - training fails at ss
     - Data codes come from their own search (see second review, case 1) and
       the coarse strobe scan takes the fewest errors.
     - ``model`` bench at ss: data windows of 22 and 19 codes (model);
       ``logic`` bench ``train_ss`` on the model's windows; training in the
       ``model`` bench at ss (``training_done``)
   * - 4
     - Walking the clock code from one reset value trips at rest on a
       trimmable die and covers four codes in its time.
     - first step fails on trimmable dies
     - Coarse scan of the whole clock range and a sticky overlap flag in
       each NRZ latch.
     - ``nrz_latch`` overlap flag in the lane; ``logic`` bench ``train``
       cases, whose clock codes below the window set the overlap flag
   * - 5
     - A bottom code of 30 mV at ss never shows the true lower window edge,
       and a code linear in X puts the centre 20 mV under the weakest peak.
     - margin row fails at ss
     - Constant-ratio trim code reaching below 15 mV at ss and above 110 mV
       at ff.
     - ``detector`` bench over all 64 codes: lowest code 13.1 mV at ss,
       highest 270.0 mV at ff, monotonic (schematic); ``model`` bench margin
       at the best codes 29.3 mV at ss (model); ``training_margin`` row at
       the trained codes (open at ss, ``signoff/pending``)
   * - 6
     - A falling detector built as "input current below the reference over
       X" has 12 to 18 times less drive than the rising one, so the pair's
       delays differ by 22 to 33 ps.
     - eye row fails at ss
     - The falling detector is the PMOS complement, AC-coupled with a time
       constant of at least 20 tau.
     - ``detector`` bench: delays 23.8 and 18.8 ps at the weakest ss pulse;
       ``lane`` eye width 0.861 UI at ss on its trained codes (schematic)
   * - 7
     - The even sampler output and the 2 GHz clock move a few tens of ps
       after the same edge, so the even stream is captured as it changes.
     - bit errors, corner-dependent bit order
     - A retiming latch on the even stream, and every demux level captures
       on the edge opposite its launch.
     - ``lane`` capture margins: 104 to 114 ps at 2 GHz over the three
       corners (schematic)
   * - 8
     - A strobe drop from the top code to 0 shortens pulses in the line below what
       the dividers count, and words rotate silently.
     - silent word rotation after BIST
     - One code per word clock downwards, alternating BIST rows, alignment
       after BIST.
     - ``code_change`` bench at ss and ff (schematic, outside CI): one
       code per word clock across the range and back leaves the dividers on
       time, a drop from 127 to 0 slips them at ss; ``logic`` bench: slew
       assertion in every case and ``strobe_override_slew``; ``logic``
       bench ``bist_map`` cases at tt, ss and ff: serpentine order, maps
       read back exactly, trained codes and a new alignment after a slip of
       the byte boundary during BIST; ``bist_margin_map_ss``: the map read
       back is 0 exactly at the passing points of the model's ss margin map
   * - 9
     - Marker ``16'h00FF`` reversed equals its own rotation, so a reversed
       bit order aligns.
     - every word wrong while trained
     - Marker ``16'hFF48`` and a known-word check after training.
     - ``logic`` bench ``reversed_bit_order``
   * - 10
     - Words in flight when a code changes bias a binary search by up to 8
       codes.
     - searches biased
     - Each trial discards 8 words before counting.
     - ``logic`` bench: trained codes checked exactly against the window
       centres, and ``words_in_flight``
   * - 11
     - At ff the bottom code can detect a step below 30 mV, so the weak-step
       time-out passes only by accident.
     - weak time-out unreliable at ff
     - A window narrower than the floor does not count.
     - ``logic`` bench ``window_under_floor`` and ``weak_step_times_out``;
       ``model`` bench weak case at every corner (``training_weak_timeout``)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Data detectors loaded with the clock pair's codes differ from them by
       about 30 mV (one sigma) of mismatch, which at ss can lift a falling
       threshold above the weakest peak, so the lane times out although a
       good code pair exists.
     - about half of all lanes fail training
     - Every detector is searched on its own pulse count before any strobe
       scan (``doc/training.rst``).
     - ``logic`` bench ``unequal_offsets``
   * - 2
     - The self-synchronising checker reads a data line stuck at 0 as
       error-free, so a threshold above every peak passes.
     - dead region reads as open eye
     - Seven or more zeros outside the marker mask count as an error (runs of
       ones do not, see finding 12).
     - ``logic`` bench ``clean_prbs_and_line_at_zero``
   * - 3
     - With a bottom code near 15 mV at ss, a detector offset above about
       +32 mV leaves a window under the 16-code floor.
     - about one lane in five fails training
     - The trim reaches below the unwanted excursion by more than the
       offset room, and the window floor is 12 codes.
     - ``detector`` bench: lowest code 13.1 mV at ss (schematic); ``logic`` bench
       ``windows_at_range_ends`` and ``offset_past_code_0``
   * - 4
     - A strobe range of exactly one UI cannot show both edges of a wide eye
       at ff, so the fine search centres in a fragment.
     - 10 ps of margin where 40 ps was available
     - The line's range at ff covers one UI plus the widest strobe window,
       and only a window with both edges counts.
     - ``delay`` bench: 254.9 ps at ff over 128 codes (schematic), one UI
       plus 130 ps; ``logic`` bench ``strobe_phase`` cases
   * - 5
     - A coarse strobe scan on every 8th code of a 6-bit line steps 40 ps at
       ss and can miss a 30 ps window.
     - training times out on a good lane
     - A 7-bit line (finding 14) with the coarse scan on every 8th of 128
       codes, about 24 ps apart at ss, under the 30 ps window, and strobe
       edges found before and after the threshold search.
     - ``model`` bench: strobe window of 95 codes at ss (model); ``logic``
       bench ``narrow_strobe`` cases; training over insertion delays (not
       built)
   * - 6
     - A lane trained cold loses its edges when the stack warms up, because a
       code's threshold rises 1.47 times from -20 to 100 degC.
     - edges lost in operation
     - Retraining after a change of 25 degC or 2 % of supply, described in
       ``doc/training.rst``. With the gate-offset trim a code moves only 1.08
       to 1.12 times over temperature (see the trim review below).
     - ``make retrain``: the ``model`` bench at ss trains at -20 degC and
       gives the margin those codes leave at 100 degC

Review of the trim realisation
------------------------------

The plan set each detector's mirror ratio with fin ratios and fractional
legs. The design offsets the load mirror's gate from its diode by a
binary-weighted DAC current through a resistor instead, which gives a
constant ratio per code. One reviewer who had no part in the design worked
this change through with ngspice runs of the detector fixture, including ten
mismatch seeds of 15 mV at tt and ss (all 64 codes) and at ff (eight codes).
These runs were outside the project's benches. The project's ``trim`` bench
(20 seeds of 15 mV, all 64 codes on 3 of them) now measures the same trim,
and the column on the right gives what it shows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Each DAC leg is one device in weak inversion, so 15 mV of mismatch gives
       it a current error of 40 to 66 %. At tt 9 of 10 dies had a threshold
       that falls as the code rises (worst 122.5 to 96.4 mV at code 31 to
       32), and 8 of 10 rising detectors had a step over 8 mV.
     - step and monotonic rows fail on real dies
     - A resistor string between load diode and load gate with a switched
       tap, monotonic by construction, or thermometer unit legs.
     - ``trim`` bench: not monotonic and steps far over 8 mV under mismatch
       (``trim_monotonic``, ``trim_step``); the string trims tried so far were not
       adopted (``doc/failures.rst``); open
   * - 2
     - The offset at the RX node is about 65 mV (one sigma) for the falling
       detector and 33 mV for the rising one, against a code span of about
       12 to 130 mV. Trimmed to 60 mV, 5 of 10 falling dies missed 15 mV at tt,
       and one fired at rest at every code at every corner.
     - trim residual row fails; some lanes dead
     - Split the mirror and amplifier devices into parallel instances, widen
       the span and start it below 0 mV.
     - ``trim`` bench: residual after trim and span against the need
       (``trim_residual``, ``trim_span``); open
   * - 3
     - At ss a detector offset of +6 to +10 mV hides the window's lower edge.
       At ff the top code (139.6 mV) sits below the weakest peak (about 150
       mV), so no die finds the upper edge.
     - training times out at ss and ff
     - Extend the span at both ends, or accept a window clipped at code 63
       whose lower edge is found and which meets the floor.
     - ``detector`` bench range: highest code 270.0 mV at ff against a
       weakest peak of 137 to 162 mV (``model`` bench and first lane)
   * - 4
     - A fixed code's threshold changes by 1.08 to 1.12 times from -20 to
       100 degC, not 1.47, but moves by up to 8 mV over the supply tolerance,
       because the DAC current follows vdd through its resistor.
     - margin erosion
     - Retraining also after a supply change (``doc/training.rst``), or a
       supply-independent DAC current.
     - ``make retrain``: training at 0.735 V and the margin at 0.665 V
   * - 5
     - Codes that fire at rest are not contiguous under mismatch and use up
       to 48 codes of one die's range.
     - margin lost
     - As for findings 1 and 2.
     - ``trim`` bench: codes below 0 mV are now measured with the opposite
       pulse; open
   * - 6
     - The detector bench measures codes 0, 1, 4j-1, 4j, 62 and 63, so it
       never checks a carry such as 5 to 6, where mismatched dies dropped.
     - a step or drop can go unseen
     - Measure all 64 codes in the mismatch bench.
     - ``detector`` bench and ``trim`` bench measure all 64 codes

No fault was found in the settling of the load gate after a code change
(under 0.2 mV after 94 ps), in the energy (about 0.04 pJ/bit for four
detectors and two bias cells), in the headroom of the steering switches, or
in the wander of the bias line under PRBS7 (under 2 mV of threshold).

Review of the revised plan
--------------------------

The plan was revised after the first lane: a gate-offset trim in place of fin
ratios, and every detector searched on its own count. One reviewer who had no
part in it read the revised plan, the specification and the lane's figures.
Findings are numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - PRBS7 (x^7 + x^6 + 1) holds one run of seven ones in every 127 bits,
       and the marker mask rarely hides it, so a checker that counts seven
       equal bits as an error fails nearly every trial of a perfect lane.
     - training times out everywhere
     - Only seven or more zeros count. A line stuck at 1 already fails the
       checker's recursion on every bit.
     - ``logic`` bench ``clean_prbs_and_line_at_zero``
   * - 13
     - Comparing a detector's count with its partner's ties the pair
       together. At ss, with offsets of +18 and -18 mV, the two windows
       overlap over 10.5 codes, under the 12-code floor, and two detectors set
       above every pulse agree at zero.
     - training times out at ss on about one data pair in six
     - The partner is held at the centre of the pair's coarse passes while a
       detector's edges are searched, rising detectors of both pairs are
       searched together and falling ones next, and a zero count never
       passes.
     - ``logic`` bench ``opposite_offsets_in_pairs`` and
       ``pair_above_every_pulse``
   * - 14
     - A strobe range of one UI plus the widest window (about 236 ps at ff)
       is about 360 ps at ss, and 63 steps of a 6-bit code then average
       5.7 ps.
     - strobe step row fails at ss
     - A 7-bit strobe code.
     - ``delay`` bench: strobe step at ss and range at ff over 128 codes
       (schematic); the line reaches 254.9 ps at ff
   * - 15
     - With a 236 ps range at ff, whole and cut strobe windows all read zero
       errors, so "fewest errors" is a three-way tie.
     - training times out for most strobe phases at ff
     - The coarse scan takes the centre of the longest error-free run with
       an erroring code on each side, and tries the next run when an edge is
       still missing.
     - ``logic`` bench ``strobe_phase_ss`` and ``strobe_phase_ff`` cases over
       one UI; the ``model`` bench writes the strobe pass window of
       every code
   * - 16
     - One device feeds the trim string, and its 15 mV offset scales every
       code's distance from code 0 by 1.55 up or 0.64 down per sigma in weak
       inversion, so a weak feed at ff reaches only the weakest peak.
     - upper window edge never found at ff on many lanes
     - The string current is the bias copy's own current or is set by
       resistors of the string's kind, and the span is sized for a feed three
       sigma weak.
     - ``trim`` bench: each seed's span against the need (``trim_span``),
       and codes 63 and 0 with each group of the chain that sets the string
       current three sigma of its mean weak and strong at ss and ff
       (``trim_feed_span``). The string is fed by the bias copy, split into
       8 devices.

Review of the string trim
-------------------------

The binary current DAC was replaced by a two-segment resistor string: the
diode's gate on one of 8 fine taps, the load's gate on one of 8 coarse taps,
each through an 8:1 tree, the string carrying the bias copy's current, and
every threshold device split into 1-fin devices. One reviewer who had no part
in the design reviewed a sizing of it with ngspice runs of the detector
fixture and the lane, before the sizing in the cells now. Findings are
numbered on from the revised plan's review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The top three coarse segments were widened to reach the range at ff,
       and at ss the rising detector's carry from code 39 to 40 stepped
       10.9 mV inside 30 to 90 mV.
     - step row fails at ss
     - Uniform coarse segments, with fine units 8 % longer than an eighth of
       a segment to match the carries. Only the last segment is widened,
       since code 55 sits above 140 mV at every corner.
     - ``detector`` bench step at every corner; ``trim`` bench step on the
       swept seeds (``trim_step``)
   * - 18
     - One 12-fin bias diode set the string current of both detectors, so its
       15 mV offset scaled the span by up to 1.7 times and took a string's
       foot out of saturation at ff on one die.
     - span lost on some dies
     - The bias diode is split into 12 1-fin devices.
     - ``trim`` bench span on every seed (``trim_span``), the bias cell
       drawn with the rest of the front end
   * - 19
     - With the latch in place, the search's operating point failed at some
       quiet codes, so a die's sweep stopped.
     - dies unmeasured
     - Each code is searched from its own operating point, and only codes
       that fire at rest are searched without the latch.
     - ``trim`` bench seeds (``trim_seeds``); every code of the ``detector``
       bench at every corner
   * - 20
     - A fixed code moves up to 11 mV over the supply tolerance (code 36) and
       1.22 times from -20 to 100 degC on the falling detector, and the load
       gate takes longer than one word clock to settle after a jump of many
       codes.
     - margin erosion; a trial read before the gate settles
     - Retraining after a change of supply or temperature, and a count that
       covers the pulses from three word clocks after a detector code is
       written (``doc/training.rst``).
     - ``make retrain`` at ss; detector trials count from 6 word clocks
       after the code (``doc/training.rst``)
   * - 21
     - ``sweep_rows`` read a swept die whose thresholds never reach 30 to
       90 mV as a step of 0 mV.
     - a failed die passes the step row
     - Such a die fails the bench instead.
     - ``tests/test_trim.py``

Review of the adopted trim
--------------------------

The sizing in the cells now (units at 82 %, the last coarse segment 3.6 and
7 segments long, the falling detector's load equal to its diode) was reviewed
again by one reviewer who had no part in it, with ngspice runs of the
detector fixture at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At ss the falling detector's code 1 stays on through the largest
       opposite pulse (-304.6 mV), and the detector bench stopped there
       instead of giving its rows.
     - threshold rows not measured at ss
     - The detector, model and lane benches read a code beyond the largest
       pulse as below or above it, as the trim bench does.
     - ``detector`` bench at ss
   * - 23
     - The feed check shifts only the 8 devices at the string's far end, but
       the bias diode and, on the falling detector, its copy and reference
       diode set the string current as well. With the whole chain three sigma
       weak, code 63 at ff reads 138.9 mV (falling) and 156.2 mV (rising)
       against the 162 mV weakest peak. The falling detector reaches it only
       up to about 2.25 sigma, about 1 % of dies.
     - upper window edge lost at ff on about 1 % of falling detectors
     - Shift the whole chain in the check, each group by three sigma of its
       mean, and split the falling detector's copy into 8 one-fin devices.
       Widening the last segment or splitting the chain further is still to
       do.
     - ``trim`` bench chain stress at the chain's own three-sigma point
       (``trim_feed_span``): 2.8 mV at ss and 8.6 mV at ff, met
   * - 24
     - With the whole chain three sigma weak, the falling detector's code 55
       sits at 89.9 mV at ss, so the 62.4 mV jump into the last segment
       starts inside 30 to 90 mV. Code 55 spread by about 17 mV over the
       swept seeds, so about 1 % of falling detectors at ss would show it.
       Training still finds the edge at code 55 or 56 with more than 25 mV of
       margin.
     - step row fails on such a die
     - Keep code 55 above 90 mV with margin, with a longer uniform part of
       the range.
     - open (``signoff/pending``)

The load gate settles across the jump within two word clocks (0.07 to
0.44 mV of gate error after 2 ns at ss, up to 5.7 mV after 1 ns on the
falling detector), which the two-word-clock rule of ``doc/training.rst``
covers. The string's foot and feed stay conducting at ff and ss at codes 0,
55, 56 and 63, with 91 to 114 mV left on a three-sigma strong chain. The
pair's delays at the weakest ss pulse differ by 4.9 ps (85 mV) and 5.4 ps
(99 mV), and the bias and pair draw 58.6 uA at ss. A full plate edge leaves
the RX node 14.0 mV off its rest value about 130 ps later at ss and moves the
bias line by 5.1 mV, which recovers with a time constant near 8 ns. The
reviewer did not run the trim, lane or model benches, nor any mismatch seed
but one.

Review of the string trim and the model
---------------------------------------

One reviewer read the detector cells, the trim and detector benches, and a
second the peak-distortion model and its tests, each from the tree and its
last CI run, with one AC run of the ss front end for the supply case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The model timed the data latch on ``q`` alone, while the samplers
       compare ``q`` and ``qb``. Set pulls ``qb`` down directly and ``q`` up
       through an inverter, so the pair's offset grew by one inverter delay.
     - model eye and strobe windows off by a few ps
     - The data pair is timed at the crossing of ``q`` and ``qb``. The
       clock pair stays on ``q``, which the strobe line reads.
     - ``model`` bench (``latch_*`` figures), ``eye_agreement`` at every
       corner
   * - 26
     - The strobe windows took the strobe's vdd/2 crossing as the sampling
       instant and the TX skew as zero.
     - edge codes of every strobe window off by a few ps
     - The sampler's measured decision point moves the instant, and the TX
       clock-to-data skew of each clock edge comes from a short TX run at
       the corner (``clune/tx.py``, shared with the ``tx`` bench).
     - ``tests/test_model.py`` strobe windows with unequal delays and clock
       times; ``sampling_margin`` row of the ``lane`` bench
   * - 27
     - A response record shorter than the history and window was accepted
       and read 8 mV optimistic. Each edge also moved the bias line, and the
       RX node was still 5 mV off its rest level 750 ps after an edge at ss.
     - weakest wanted peak optimistic, baseline wander unmodelled
     - A short record is refused. The model carries a bound on the wander
       from a 40 ns edge record. The bias line's hold capacitor went from
       2 to 8 pF, which halves the wander (about 1.5 mV at ss) and gave
       3.3 mV of voltage margin at ss.
     - ``tests/test_model.py`` short record and wander cases; ``pulse``
       bench tail and wander figures
   * - 28
     - Five one-line slips in the filtered path passed every model test.
     - slips unseen
     - An asymmetric hand case through the filtered, gain-scaled path, a
       falling fire-time case, strobe windows with unequal delays, a
       timing-bound BER case, each run once against its slip.
     - ``tests/test_model.py``
   * - 29
     - The trim bench's need was a literal above the model's own worst case,
       and span and step rows passed on 20 and 5 samples.
     - low end eased by 2.3 mV, yield unseen
     - The need is the model's data-pair excursion at the corner, with the
       wander, from the function the model itself uses. The span and step
       margins are also printed as the mean less 4 sigma. The chain that sets
       the string current is stressed as a whole, and the falling detector's
       copy is split into 8 one-fin devices.
     - ``trim`` bench; ``trim_span`` and ``trim_feed_span`` rows
   * - 30
     - The detector schematics were written by a generator script.
     - circuits not hand-drawn sources
     - The two schematics are the sources, with size notes beside the
       devices. The writer, its sizing file and its test are gone.
     - the tree
   * - 31
     - At ss and -20 degC the detector bench gave no rows with the string
       trim, and the model and lane had not run at any crossing since.
     - crossings unproven for the present trim
     - Each delay fixture and each code's rest point is solved alone, with
       the 1 Tohm shunt taken out or added where it fails.
     - the detector, model and lane at all four crossings (README, runs
       ``lane_slow_cold``, ``lane_fast_hot_low``, ``lane_slow_fast_passives``
       and ``lane_fast_slow_passives``)
   * - 32
     - The falling detector's gate is held to the RX node through 16 fF with
       its source on ``vdd``, so a supply step faster than its 10 ns bias
       moves its threshold nearly one for one.
     - a 30 mV droop at ss takes the voltage margin
     - A supply-step case in the detector bench and a supply path that moves
       the source and the gate bias together.
     - the case (``doc/supply_step.rst``): with the falling detector's
       input, bias copy and feed on a local supply (1 kohm, 8 pF) and its
       gate resistor cut to 50 kohm, 2.77 mV at ss (run ``supply_a2``)
   * - 33
     - With both neighbours switching against every data edge, the lane's
       weakest wanted excursion at ss read 71.3 mV against the model's
       77.6 mV.
     - model voltage margin possibly 6 mV optimistic at ss
     - The lane was run at ss with that drive and the data detectors at the
       model's upper window edges (``make aligned``,
       ``doc/aligned_aggressors.rst``).
     - ``aligned`` bench, outside CI

Review of the training logic
----------------------------

One reviewer who had no part in the logic read the RTL, its bench and the
lane's interface, and showed each finding with a case of the logic bench in
a scratch copy. Findings are numbered on from the trim and model review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The coarse scan passed a code only where both detectors of a pair
       passed, so at ss a pair whose windows share no code of the 4-code grid
       (falling window 14 codes above the rising one) timed out.
     - about 5 % of lanes fail training at ss
     - Each detector is judged on its own count against the bound of its
       traffic (61 to 67 data edges, 127 to 129 clock edges in 16 words),
       with its own coarse run and centre, and rescanned with its partner at
       the partner's centre when it has none.
     - ``logic`` bench cases with the ss falling windows 14 to 20 codes up
   * - 35
     - Lanes with good windows reached the 2,048 time-out at tt with both
       pairs 16 codes apart.
     - training time-out on about 2 % of pairs
     - Detector trials count pulses from 6 word clocks after the code, with
       no discarded words and no wait for the strobe.
     - ``logic`` bench budget sweep over pair offsets and strobe phases
       (``train_words_worst``)
   * - 36
     - Retraining reused the previous scan maps, so codes came out 1 to 3
       codes off.
     - retraining after a temperature or supply change off centre
     - The maps are cleared on entering each scan.
     - ``logic`` bench retrain cases after the windows moved
   * - 37
     - A code that misses one edge in 256 kept its count within one of its
       partner's and passed.
     - edges outside the worst-case window, a weak step can train
     - Both counts must lie in the traffic bound and agree within one, with
       the overlap flag clear. A sticky alternation flag in each detector
       toggle's own clock, set when the toggle moves twice without its
       partner's moving between and cleared with ``clr``, fails a code that
       misses or adds one edge per trial.
     - ``logic`` bench edge-code cases and ``tt``, ``ss`` and
       ``ff_one_edge_codes_miss_or_add_one_per_trial``, which fail with the
       flag left out of the pair rule (run s20 pairflag_logic2, 139 cases, no
       failure)
   * - 38
     - When one data detector failed the recheck, both moved their edges.
     - partner off centre by half a code a step
     - Each detector is retested alone before an edge moves.
     - ``logic`` bench recheck case
   * - 39
     - The discard after a code change had no spare word, and the stand-in
       had no demux latency.
     - searches biased by a code, failed alignment
     - The stand-in carries the demux latency (1.25 ns by default). Data
       trials wait 15 word clocks (latency up to 13 and 2 spare), and so
       does the alignment flush.
     - ``logic`` bench latency cases at 1.0 and 1.5 ns and four phases
   * - 40
     - The coarse strobe scan stepped 8 codes and could skip a narrow failing
       band between eyes at ff.
     - training fails in about 40 % of strobe phases on a wider ff eye
     - Every 4th strobe code is scanned, and the chosen run is confirmed by a
       full trial at its centre.
     - ``logic`` bench, 35 ff cases with failing bands of 4 to 8 codes
   * - 41
     - The transistor lane had no output for the detector pulses that the
       logic counts.
     - the count-based search cannot connect to the lane
     - Each detector output drives a toggle stage (``pulse_stretch``,
       ``clk_buffer`` and ``div2``) in ``netlist/rx_lane.spice``, and the
       logic counts both edges of each toggle. The stretcher lets the
       divider follow pulses of 10 to 20 ps near the threshold at ss.
     - ``toggle_count`` row of the ``detector`` bench; the toggle stages
       are in the ``lane`` bench's lane
   * - 42
     - A forwarded clock that died after ``TRAINED`` was not reported.
     - link lost silently
     - While trained, the logic checks the word-clock edges every 16 word
       clocks and watches the FIFO, and leaves ``TRAINED`` with a sticky
       status bit and cause.
     - ``logic`` bench dead-clock case
   * - 43
     - A TX started long after the RX timed out with a misleading cause.
     - wrong cause reported
     - A coarse scan with no pulse reports its own cause, and a training
       request must follow the TX start.
     - ``logic`` bench late-TX case

Review of the toggle stretcher, the flags and the local supply
--------------------------------------------------------------

The pulse stretchers before the toggle dividers, the overlap flag's new
stack, the alternation flags in the toggle clocks and the falling detector's
local supply changed the RX front end and its logic, so each got a review by
a reviewer who had no part in it. The reviewers worked cases through short
scratch decks on the schematic, a static timing run on the routed RX logic
(run s20 pairflag_flow2) and the logic bench's cases in a scratch copy.

No fault was shown in the stretcher, the overlap flag or the alternation
flags. The partner samples of the alternation flags meet their 100 ps bound
with at least 84.7 ps of slack at slow, and a healthy pair leaves about
110 ps of hold, which the flow does not check. The stretcher is ready again
126 ps after its output rises at ss and gave one full output for every pulse
at a spacing of 125 ps. Charge sharing lifts the overlap flag's inner node by
61 to 70 mV in normal data, and its output stays below 2 mV. Two points were
noted without a failing case: a deck that starts from a DC solution leaves
the stretcher half-way between the rails for up to 245 ps (at ff with the
divider's reset low, that solution fails), and the logic bench's one-edge
cases miss one edge at a single position of the trial.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - With the falling detector's gate resistor cut to 50 kohm, a rising
       edge at the RX node leaves the gate about 4 mV (ss) and 6 mV (ff)
       closer to firing than the coupled RX node for about 1 ns, while the
       model builds its responses from the RX node alone and carries about
       1.3 mV of wander.
     - the model is optimistic for the falling detector by up to 4 mV at
       ss, where the training margin keeps 1.9 mV above its limit (run U)
     - Carry the gate's high-pass in the model's falling path, or lengthen
       the gate's time constant. Not built.
     - open (``signoff/pending``)

Review of the training and the front end's start-up
---------------------------------------------------

One reviewer read the changed front end (the falling detector's local
supply, the pulse stretchers, the overlap flag and the 8 pF hold), the
training logic and the model, and ran a set of training cases outside the
project against the RTL in Icarus. Of its 73 cases, 68 agreed with the rules
of ``doc/training.rst``. Two of the other five showed faults of the logic
(finding 46), one a weakness of the rules themselves (finding 47), and two
had wrong expectations. The rows below cover the training logic, and
findings 48 to 51 of this round concern the benches and the model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - ``rx_bias`` charges its 8 pF hold through 30 kohm, so at ss the bias
       line is still 1 to 10 mV off its final value while the coarse trials
       of codes 0 to 12 count (word clocks 25 to 110). A code that fails
       there is a known fail that the edge search never tests below.
     - lower window edges 4 to 8 codes high at ss, trained codes 2 to 4
       codes above centre
     - A start-up wait of 160 word clocks before the first coarse trial,
       with the forwarded-clock logic in reset. From power-up the first
       coarse code that training can pass settles within 1 mV in 125 word
       clocks at ss and 108 at ss and -20 degC.
     - ``detector`` bench power-up case, ``powerup_words`` (runs
       ``powerup_det_ss`` and ``powerup_det_ss_cold``, schematic); ``logic``
       bench ``ss_windows_settling_from_16_codes_up_at_reset``: windows 7
       codes up where the first count started without the wait, settled at
       the first count, trained onto the settled centres (run logic_bench)
   * - 46
     - The coarse scan visits every fourth code and the searches test codes
       near the edges, so a code at a window's centre that misses or adds a
       pulse is never tried before a detector is set on it.
     - a detector trained on a failing code
     - A detector trial at all four trained codes beside the word alignment,
       which must pass by the pair rule before ``TRAINED``, else
       ``TIMEOUT`` with step 10 and cause 13.
     - ``logic`` bench ``tt_data_rise_adds_a_pulse_at_its_centre_code_21``
       and ``tt_clock_fall_misses_a_pulse_at_its_centre_code_25``, both
       stopped with cause 13 and the pair named (run logic_bench); both
       trained with the trial's result ignored in a scratch copy of the RTL
       (run logic_proof)
   * - 47
     - At ff, a burst of 16 word clocks of errors during the coarse strobe
       sweep failed a coarse code inside the window. The lower edge search
       halved against it, and the repeated search walked back one code a
       trial until the time-out.
     - training fails on a transient
     - The coarse codes that bound the chosen run are soft, and a search
       that closes on one tries it again with a full trial. A failing code
       that then passes no longer bounds the window.
     - ``logic`` bench
       ``ff_burst_of_16_word_clocks_from_coarse_strobe_code_48_at_the_lower_edge``
       (1,712 word clocks) and ``..._68_in_the_middle`` (1,776), each with
       2 coarse codes failed by the burst (run logic_bench); with the bounds
       taken as certain in a scratch copy of the RTL they trained the strobe
       on 72 and 56 against the centre 69 (run logic_proof)
   * - 48
     - A content-keyed store of ngspice runs and a store of flow reports
       answer a bench from another bench's or an earlier run's results, and
       the key leaves out the transistor model library.
     - a changed model can reuse old runs
     - Remove both stores. Not built.
     - open (``signoff/pending``)
   * - 49
     - The string trim's steps near the code that first stops firing at rest
       were 5 to 10 mV at ss against about 2.4 mV above, so training, which
       centres each window in codes, kept 24.0 mV (nominal die) and 21.6 mV
       (worst offset die) at ss against 29.0 mV at the best codes.
     - ``training_margin`` missed at ss
     - A second, graded fine tree in each detector for the coarse segment of
       its rest-firing edge, with taps that shrink toward that edge, so the
       steps there are about 2.4 to 3 mV at ss.
     - ``training_margin`` at tt, ss and ff in the ``model`` bench; the
       ``trim`` bench's step and monotonic rows under mismatch
   * - 50
     - The offset dies were drawn at 13.3 mV falling sigma, where the trim
       bench gives 13.7 mV at ff.
     - offset dies slightly optimistic
     - The dies are drawn at 14.4 mV (rising) and 14.2 mV (falling), the
       larger of the trim bench's ss and ff figures on the graded tap trees
       (trim runs g4_trim_ss and g4_trim_ff).
     - ``model`` bench
   * - 51
     - The ``lane`` bench at ss and -20 degC stops in its model part, because
       the falling shape fixture at code 29 finds no operating point, and the
       crossing table predates the present circuits.
     - no lane figures at the slow, cold crossing
     - Start every fixture from a point that holds at every crossing, and
       run ``make crossings`` whole. Not built.
     - open (``signoff/pending``)

Review of the graded tap trees and the training changes
-------------------------------------------------------

The graded tap trees of the string trims and the training's start-up wait,
confirm trials and strobe retests were reviewed by one reviewer with no
part in them, from the schematics, the RTL and the threshold tables of the
trim bench's swept seeds at ss (runs ``g1_trim_ss`` and ``g2_trim_ss``). No
simulation or logic case was run for the review. The select stages leave
no node without a DC path in any code, and every measured table rose with
its code, with steps of at most 4.4 mV (rising) and 4.6 mV (falling) inside
30 to 90 mV at ss. An earlier falling string left a 19.3 mV step between
codes 7 and 8 on one die, which the present string, whose low codes end
just under its graded codes, removes (trim runs ``g4_trim_ss`` and
``g4_trim_ff``: largest step 5.7 and 7.0 mV).

.. list-table::
   :header-rows: 1
   :widths: 4 30 14 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 52
     - The model shifts the nominal threshold table by one offset in mV to
       make an offset die, while a real die's rest-firing edge moves in
       code past the graded segment. Centred by hand on measured tables at
       ss, rising seeds 1 and 2 keep 24.9 and 25.1 mV against 27.1 to
       29.5 mV for the shifted tables.
     - the model's training margin can hide a die under 25 mV
     - Draw the model's dies as measured tables. Not built.
     - open (``signoff/pending``)
   * - 53
     - With every chain group at three sigma of its own mean weak, code 55
       reads 84.7 mV (rising) and 64.9 mV (falling) at ss, so the jump into
       the last coarse segment still starts inside 30 to 90 mV (finding 24).
     - a negative offset on such a die puts the jump in the window
     - Spread the last segment's span over the uniform segments. Not built.
     - open (``signoff/pending``)
   * - 54
     - The detector trial that confirms the trained codes has no retry, so
       a burst of errors on it ends training in ``TIMEOUT`` with cause 13.
     - training fails on a transient
     - A confirming trial that fails runs once more at the same codes, and
       only a failed retry stops training with cause 13. A code that fails
       every trial still ends in ``TIMEOUT``.
     - ``logic`` bench, a 16-word-clock toggle burst on the confirming
       trial at tt, ss and ff (trained in 1,531, 1,563 and 1,522 word
       clocks) and three codes that fail every trial (run retry_logic,
       149 cases, no failure)

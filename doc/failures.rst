Design failures
===============

Each entry is a failure seen in simulation while the lane was designed, with
its cause and the fix that went in.

Transmitter
-----------

Plate driver edge of 24 ps at ss
   Cause: the last stage (104/124 LVT fins) was too small for 56 fF plus the
   coupling capacitor. Fix: a 180/236-fin SLVT last stage with a taper of
   about 3.4, giving 12.6 ps.

Serializer clock-to-q of 28 to 34 ps at ss
   Cause: a two-inverter clock buffer inside the cell. Fix: both clock phases
   straight from ``clk`` through a pass gate and an inverter, and SLVT mux
   and output devices.

Serializer delay depended on data history by up to 5 ps at ss
   Cause: a charged node inside the mux stack shared its charge with the
   output. Fix: clock devices at the rails and data devices next to the
   output, which leaves under 0.5 ps.

Data edges up to 5 ps off the forwarded clock's edges
   Cause: the two local clock phases were misaligned. Fix: pass gate and
   inverter resized (3/3 against 6/7 fins).

Clock buffer complement 5 to 10 ps ahead of its true output
   Cause: the lightly loaded pass-gate path was faster. Fix: a 2/2-fin
   cross-coupled pair between the outputs.

1 GHz clock edge of 118 ps at tt
   Cause: four serializer clock pins on a bare divider output. Fix: a clock
   buffer after each divider.

TX bench found no operating point at ss and -20 degC
   Cause: the serializer and divider latches are dynamic, so their inner nodes
   are held only by leakage, which is tiny with slow devices when cold, and
   gmin stepping, source stepping and the transient operating point all
   failed. Fix: the bench starts from power-up with ``uic``, as the lane does.
   The other corners print the same figures as before.

Strobe line and receive back end
--------------------------------

Operating point failed with floating load nodes
   Cause: a switched load node floated while its code bit was off. Fix: a
   1-fin keeper on each load node.

Strobe steps near 5 ps at ss with ideal capacitors
   Cause: ``c_scale`` moved the loads the same way as the slow devices, so
   the spread from ss to ff reached 2.2. Fix: MOS-capacitor loads, which
   track the devices and bring the spread to 1.5.

Duty error up to 7 ps through the line
   Cause: PMOS capacitor loads. Fix: NMOS capacitor loads, under 3 ps.

Edges lost at code 63 at ss with six stages
   Cause: each stage's edge became too slow for the 125 ps half period.
   Fix: eight stages.

Delay sweep measured edges still inside the line
   Cause: the code changed every two clock cycles, while an edge was still
   in flight. Fix: three cycles a code, the second measured, and the sweep
   fails if an edge leaves the line after the next code is set.

Strobe range short of one UI plus the widest window at ff
   Cause: eight stages and a 6-bit code reached 141 ps at ff, and a range of
   about 236 ps there is about 360 ps at ss, which 63 steps can't cover under
   5 ps. Fix: a 7-bit code over 14 stages, with an 18/18-fin driver and
   loads 1.5 times the old stage's, giving 3.9 ps steps at ss and 254.9 ps
   at ff.

Delay sweep lost an edge at ss, code 89
   Cause: with three cycles a code, the top codes' delay (about 450 ps at ss)
   kept the measured edge in the line past the next code change. Fix: four
   cycles a code, the second measured.

Duty error of 23 ps and a non-monotonic code 64 at ss
   Cause: the first cycle after a code change was measured, and switching
   loads onto low stage outputs disturbs the edges in the line for about a
   cycle. Fix: measure the second of four cycles.

Largest strobe step 5.07 ps at ss with the 6-bit sizes shifted up a bit
   Cause: the bare switch-and-keeper LSB of a 12-fin stage was about 1.6 load
   units. Fix: driver and every load 1.5 times larger, so the LSB's own load
   is one unit. A gate-switched MOS-capacitor LSB was tried and dropped: its
   step stayed near 1.6 ps while the other bits' weights doubled along the
   range, giving 6.2 ps and a non-monotonic code 64.

Receive back end had no operating point at ff
   Cause: floating latch nodes at -20 degC. Fix: the code change bench starts
   from power-up with a supply ramp, the clock starts at 1 ns, and edges are
   counted only after that.

Delay bench timed out at ss under a full CI load
   Cause: one 128.7 ns run at a 1 ps step takes 15.6 CPU-minutes at ss, so
   at a load near 20 on 8 cores it passed the bench's 30 minutes. Fix: four
   runs of 32 codes on two workers, each starting from the code before it.
   Every figure is unchanged (``delay`` at ss, 12.2 CPU-minutes).

Split delay sweep misread its last part
   Cause: the part that starts at code 95 has an edge in the line for longer
   than a 250 ps clock period, and the first output edge after the input was
   the previous cycle's, so the step read 244.9 ps. Fix: the first code's
   output edge is found by counting edges after the first input edge.

Edge-detector pair
------------------

Falling detector never fired
   Cause: its PMOS amplifier and NMOS load ran at different current
   densities, so the load always won. Fix: amplifier and load fins matched.

Rising detector fired at rest at its lowest code
   Cause: the load diode was so large that the lowest code set the load
   current below the amplifier's rest current. Fix: load diode resized.

Threshold search about eight times too slow
   Cause: every amplitude step recomputed an operating point through
   cascaded gain stages and the overlap flag, which has a metastable DC
   solution while ``clr`` is low. Fix: ``clr`` is held high in the search and
   each run starts from the operating point of a quiet code.

Node time constant outside 25 to 45 ps over corners
   Cause: a triode device alone spread tau by a factor of 2.1 across the
   corners, and a replica-biased gate still gave 1.8. Fix: a 290 ohm
   resistor in series with a wide triode device, so the resistor sets most
   of the hold resistance.

Constant-ratio trim from fin ratios
   Cause: integer fins summed in binary legs give a ratio X linear in the
   code, so the threshold steps shrink with the code. Fix: the load mirror's
   gate is offset from its diode by a code-proportional voltage (a binary
   current DAC through a resistor), and the load current, exponential in
   that offset, gives a constant ratio per code.

Resistor-string trim with a 64-tap binary switch tree
   Tried in place of the binary current DAC, which is non-monotonic under
   mismatch. The load gate came from one tap of 63 equal resistors through a
   six-level tree of 126 pass devices, with k = 4 split threshold devices and
   a 16 fF coupling capacitor on the falling detector. It was monotonic on
   every mismatch die measured (DC trip points, 20 seeds at tt), but it held
   160 devices a detector against 28, the falling detector's offset stayed
   near 20 mV (one sigma), code 63 reached only 198 mV at ff, and the
   detector bench ran past its time limit. A pulse step over 8 mV just above
   the ratio-1 code, where the pulse threshold rises about 1.8 times faster
   than the DC one, forced a 4.2 mV gate step, which cost the range at ff.
   Not adopted.

Two-segment string trim, first sizing
   A fine string of 8 units and coarse segments
   below it, the diode's gate on a fine tap and the load's on a coarse tap
   through two 8:1 trees, with the bias copy sinking the string current at
   its foot. Hung from a tail resistor at first, the string's current
   followed the fine code and the step at a coarse boundary fell to 0.1 mV,
   which the foot current source fixed. And at codes away from the quiet
   code, the threshold search found no operating point from the quiet
   code's node sets, while leaving the detector nodes free cost 1,000 to
   1,600 iterations a pulse and let source stepping flip the falling
   detector's latch, so neither the detector bench nor the trim bench could
   measure the cells. Not adopted.

Two-segment string trim, measured and resized
   The same string was taken up again. Its operating point failed for two
   reasons. A fixture whose latch is held set by a detector that fires at rest
   returned NaN on every node, although the detector alone, the latch alone
   and the fixture without the latch all converged. And the falling fixture's
   latch started flipped, because the gmin-stepping path dropped its node
   set. All 64 codes became measurable at tt, ss and ff once codes that fire at
   rest, and the two quiet codes above them, were searched on the detector
   output with the latch's 0.8 fF input load in its place, the latch's start
   state was held as an initial condition, and each search deck tried one
   pulse polarity only. With each load matched to its diode (8 split 1-fin
   devices each), units of 255 and 150 ohm and the top three coarse segments
   1.5 to 4.5 times wider, code 0 and code 63 sat at -113 and 241 to 245 mV
   with the ff models and at -123 and 230 mV with the ss models (threshold
   searches of the detector fixture, schematic, without mismatch, at 0.7 V,
   25 degC and nominal passives, not at the locked corners). With a load of 9/8 of the diode,
   the detector bench at tt gave a largest step of 4.9 mV across 30 to 90 mV,
   delays of 17.9 and 14.0 ps and 69 uA for the bias and pair against 236 uA.
   A review of the resized cells found the faults that keep it out. A
   widened segment's carry lands inside 30 to 90 mV at ss (10.9 mV from code
   39 to 40 on the rising detector, detector bench). The
   single 12-fin bias diode sets the string current of both detectors, so its
   15 mV offset scales the span by up to 1.7 times and took the string's foot
   out of saturation at ff on one die. With uniform segments of 340 and 200
   ohm instead, the falling detector reached only 189 mV with the ff models at
   0.7 V and 25 degC. Not adopted.

   The carry into each coarse segment was also 30 to 50 % larger than a fine
   step (rising detector at ff, 7.2 against 5.4 mV), because the diode's gate
   sits up to 7 fine units below its drain and its output conductance (gm/gds
   near 14) shrinks every fine step by about 7 %. Fine units 8 % above an
   eighth of a coarse segment, with the fine string's last resistor closing
   the first segment, made the carries match. With that, uniform coarse
   segments of 365 and 215 ohm and a load of 10/8 of the diode, code 0 and
   code 63 sat at -117 and 238 mV (rising) and -93 and 236 mV (falling) with
   the ff models, with a largest step of 6.7 mV across 30 to 90 mV (threshold
   searches of the detector fixture, schematic, without mismatch, at 0.7 V,
   25 degC and nominal passives; the locked ff corner is below). With a split bias
   diode added, the trim bench was started on this sizing and stopped before
   it finished. At tt and ss, the 6 swept detectors it completed were
   trimmed to within 1.3 mV of 60 mV, with code 0 at -22 to -141 mV and code
   63 at 172 to 264 mV. Two faults of the search remain. On two dies at tt
   code 0 lay beyond the largest opposite pulse (k = 3), so the die counted
   as not completed. And at ff the nominal die's search stopped at an
   operating point that failed with the latch in place, at a quiet code far
   from the codes that fire at rest. Both must be mended before the trim bench
   can judge this string.

Threshold search spent most of each pulse on its operating point
   Cause: a search deck held the node sets of one code, which left the
   receiver's gate nodes far from their values at every other code, so each
   pulse's operating point went through gmin stepping (700 to 1,400
   iterations, 2 to 5 s a pulse on a loaded machine). Fix: the rest probe
   prints every node at every code, and each code is searched in its own
   deck from those node sets, with the plate driver's and latch's from the
   fixture's own operating point. A 1 Tohm shunt on every node is also
   needed, since even matching node sets failed without it. Readings are
   unchanged to seven digits, and a pulse now takes about 0.5 s.

Steps read across two methods at the bottom of the range
   Cause: the two quiet codes above those that fire at rest were read on the
   detector output crossing half the supply, without the latch, and read 1.8
   to 2.8 mV lower than the latch does. The step to the next code, read with
   the latch, looked like 9.4 mV at ss instead of 7.5 mV. Fix: every quiet
   code is read with the latch, which now converges from its own code's
   operating point.

Trim bench counted dies with a deep code 0 as not completed
   Cause: a code that stays on through the largest opposite pulse has no
   threshold within reach, and the search raised an error. Fix: in the trim
   bench such a code reads as below that pulse, and a code that no pulse
   fires reads as above the largest. That is enough for the span and step
   rows. The order among such codes at an end of the range is not measured.

Feed stress shifted a device of the other detector
   Cause: the feed devices were picked by name, and both detectors have a
   device NM3a, so the falling detector's bias copy was shifted too and its
   code 63 read 117 mV instead of 165 mV. Fix: devices are picked within
   their own cell.

Model's shape fits found no operating point with the string cells
   Cause: fixture node sets left out the code-dependent gate nodes, a rule
   kept from the search decks that stepped the code inside one run. In the
   shape fits, whose codes never change, the load's gate then started far
   from the tap trees around it, every method of finding the operating point
   failed, and the model ran out of time. Fix: node sets keep every node but
   the latch's held state. The model bench then took 7 to 9 minutes at tt and
   ss. The search's 1 Tohm shunt is not used there, because in a model
   fixture at ss it made the cold operating point fail by every method.

Two-segment string trim, adopted
   With the threshold search mended, the trim bench judged the last sizing at
   the locked corners. It trimmed all 20 seeds to within 2 mV of 60 mV and was
   monotonic on every swept die, but steps near 30 mV reached 9.5 mV under
   mismatch at tt and 8.7 mV at ff, one falling die at tt (seed 19, a +50 mV
   offset) kept code 0 at 33 mV against the 22.6 mV need, and with the
   string's feed three sigma of its mean weak the rising detector's code 63
   reached 155 mV at ff against the 162 mV weakest peak. The pulse threshold
   rises about twice as fast as the gate offset below about 35 mV, so a
   uniform string cannot give both steps under 8 mV there and the range at
   the top. Fix: units cut to 82 % and the last coarse segment widened,
   which only codes above 55 use. The falling detector's load, cut first
   from 10 to 9 fins, went down to its diode's 8, because seed 19's code 0
   still sat at 34.5 mV at tt and 41.6 mV at ss; that moved its range down
   by about 50 mV. Its last segment then went from 5.5 to 7 segments,
   because one falling die at ff (seed 2) read code 63 at 157.7 mV against
   162 mV. The rising detector's last segment is 3.6 segments. The carry
   into the last segment is a jump of 67 and 111 mV at tt, above 140 mV, and
   the trim bench then met every row at every corner.

Every mismatch seed drew the same die
   Cause: the corner header sets ``.option seed=1`` and ngspice keeps the first
   seed it reads, so a seed line after the header did nothing. Fix: the trim
   bench writes its seed line above the header include, and a draw check at
   the start of the bench fails unless a seed repeats its draw and two seeds
   and two instances differ.

Capacitance fixtures had no AC operating point
   Cause: six bistable NRZ latches made the matrix singular. Fix: the pulse
   bench's capacitance fixtures load each detector output with 0.8 fF in
   place of the latch, which sits behind the detector's output stages.

Capacitance fixtures had no operating point at ff with slow passives
   Cause: the code levels were written straight onto the detectors' code
   pins, so they became two floating nets shared by all six fixtures, and
   every detector's code gates sat wherever gate leakage put them. Fix: each
   fixture's code bits are driven by their own sources at the quiet code.

Receiver input capacitance read high
   Cause: at low frequency the 2 pF bias capacitor showed through the hold
   path. Fix: the capacitance is read at 40 GHz, where it moves by under
   0.1 fF up to 100 GHz.

An idle detector firing at rest hid its partner's threshold
   Cause: under mismatch the detector not being searched could fire at rest
   and hold the latch. Fix: it is parked at code 63 and checked at rest, and a
   die where it still fires is reported as not completed.

Trim search did not settle in four runs
   Cause: it interpolated between codes 0 and 63 on a curved characteristic.
   Fix: the interpolated code and its neighbours, up to six runs.

Span low end failed at ss against the model's need
   Cause: taken from the model without the wander, the largest unwanted
   excursion at ss was 18.6 mV, and seed 13's rising detector kept code 0 at
   19.7 mV, because code 0 spreads from +19.7 mV to below -300 mV under
   mismatch (trim bench at ss, 10-fin load). The literal need of 20.9 mV had
   hidden it. Fix: none needed once the need carried the wander bound
   (22.8 mV at ss); three resizings of the rising foot are recorded below.

Rising foot lowered with a 12-fin load on a 10-fin diode
   Cause: at the lower current density the pair's larger gm/I stretched the
   whole range by about 15 %, so at ff the largest step grew from 6.5 to
   7.55 mV. Fix: not adopted.

Rising string's units cut to 87 % with the 12-fin load
   Cause: the stretch, not the lower ratio, had lowered code 0, so restoring
   the step put code 0 back at -62.6 mV at ss. Fix: not adopted.

Rising load of 9 fins against the diode's 8
   Cause: the foot sat close to the quiet level. The lower ratio moves the
   whole curve about 3 codes down with the same step: at ss code 0 of every
   seed lay at -29.6 mV or lower and the span margin rose to 52.4 mV (trim
   bench at ss), with the ff detector rows met. But at the chain's
   three-sigma weak point the rising code 55 sits at 88.7 mV, inside the
   30 to 90 mV step window. Fix: not adopted in this tree, because it ran
   only at ss (trim) and ff (detector); a ratio between the two is next.

Chain stress failed at ff with every group at three sigma
   Cause: shifting the bias diode, feed, copy and reference diode each by
   three sigma of its own mean at once (about a six-sigma event) left about
   30 % of the string current at -20 degC, so code 63 read 122.6 mV (rising)
   and 78.4 mV (falling) against 135.9 mV. Widening the last segments took
   the falling feed out of saturation at nominal current, and splitting every
   group four times further (estimated with a quarter of the variance) gave
   150.7 mV on the falling detector. Fix: the stress is placed at the chain's
   own three-sigma point, each group weighted by its measured sensitivity,
   and the all-groups figure is printed for information.

Idle detector fired at rest in the chain stress at ff
   Cause: with the chain weak, the falling detector parked at code 32 fired
   at rest and held the latch, so the rising search failed. Fix: the idle
   detector is parked at code 63 in the chain stress.

Model shape fit had no operating point with the 9-fin load
   Cause: the rising fixture at code 16 at ss failed by every stepping method
   from a cold start. Fix: a fixture whose cold start fails is retried with
   the 1 Tohm shunt.

Trim seed lost at ff
   Cause: seed 19's falling detector fires at rest at code 0, so its
   threshold is searched in the fixture without the latch, whose operating
   point failed by gmin and source stepping at ff, and the retry rebuilt the
   same fixture, so ``seeds`` read 19. Fix: the retry starts from the
   receiver's rest-point voltages; the seed trims to code 13 at 60.0 mV and
   all 20 seeds complete at ff (``trim`` at ff).

No operating point at ss and -20 degC
   Cause: some fixtures converged only with the 1 Tohm shunt and others only
   without it (the delay fixture at rising code 32, the rest deck at code 59
   and 60, code 36 without the shunt), each stopping with timestep too small
   at the plate driver input. Fix: each fixture is solved alone and retried
   with the shunt taken out or added, and the rest deck falls back to one
   deck a code. The detector rows are met at that crossing.

RX supply step moves the falling detector's threshold
   Cause: the falling detector's input source is on the RX supply, while its
   gate follows only through 600 kohm and 16 fF, about 10 ns. A 35 mV step
   moved its threshold by +39.6 mV 1 ns after a step down at ss, and a step up
   fired it with no pulse (``doc/supply_step.rst``). Fix: the input, the bias
   copy and the string feed sit on a local supply behind 1 kohm and an 8 pF
   MOS capacitor, and the gate follows the bias copy through 50 kohm. The
   worst shift at ss is then 2.8 mV and no step fires the detector (run
   ``supply_a2``).

Gate bias through 12 kohm undershoots
   Cause: with R1 cut from 600 kohm to 12 kohm and no local supply, the gate
   follows the supply within about 0.3 ns, and the worst supply-step shift
   at ss fell to 3.3 mV with every detector row held (run ``supply_a1``).
   The gate's time constant is then only about 6 node time constants, so the
   falling detector undershoots by about 15 % of a step, against the 5 %
   that 20 node time constants allow. Fix: R1 of 50 kohm with the local
   supply instead.

Threshold step of 10.0 mV at ss with doubled wire loads
   Cause: the heavier loads slow both detectors, so every threshold moves
   away from zero (positive ones by 9 to 14 mV at ss), and the gap next to
   the last code that fires at rest widens into 30 to 90 mV (rising code 4 to
   5, 22.1 to 32.1 mV; detector bench with ``--at wire_scale_det=2``). Fix,
   not made: finer taps at the bottom of the first coarse segment.

Falling string's low codes after the graded tree
   Cause: the first falling string with a graded tree kept its codes 0 to
   7 deep, about 5.6 units of gate offset under the graded codes, so a die
   whose rest-firing edge lay low (trim seed 2 at ss) stepped 19.3 mV from
   code 7 to code 8 (run g1_trim_ss). Ending codes 0 to 7 just under the
   graded codes then left code 0 of that die at 24.3 mV, above the 19.9 mV
   need (run g2_trim_ss). Fix: a 218 ohm uniform unit, so codes 0 to 7 span
   more offset, with code 7 just under code 8; largest step 5.7 and 7.0 mV
   and span margin 0.27 and 11.8 mV at ss and ff (runs g4_trim_ss and
   g4_trim_ff).

Fixtures without an operating point after the graded tap trees
   Cause: with the graded trees and their select stages, some fixtures of
   the front end that had converged from a cold start found none by any
   method, all nodes reading NaN: the trim bench's draw check at ss (seed 1),
   the model's noise fixture at code 32, and the shape-fit fixtures of the
   rising detector at codes 2 to 4, whose outputs rest near the first
   inverter's trip. Each detector alone converged, as did every fixture with
   the 1 Tohm shunt except the shape fits. Fix: the draw check and the noise
   run retry with the shunt (noise within 0.01 % of the run without it on the
   old cells), and a shape-fit code without an operating point gives way to
   the next code up, which the bench reports. Delay fixtures at ff then
   failed with and without the shunt while their latch was held by .ic, and
   with the latch left free it settled in the other state (run T, model at
   ff). Fix: a fixture that fails both ways is solved with its latch pinned
   through 1 kohm to the held voltages, and its held decks start from those
   nodesets.

Trim seed without a rest point with doubled wire loads
   Cause: seed 10's rising detector stopped with timestep too small at the RX
   node at ss with doubled loads, so ``seeds`` would read 19 there. At tt
   and ff with doubled loads the same detector trims (runs
   ``wire2x_trim_tt`` and ``wire2x_trim_ff``). With the falling detector on
   its local supply the detector trims at ss with doubled loads too (code 13,
   run ``wire2x_trim_ss``), but that run misses the step and span rows
   (``doc/doubled_loads.rst``). The cause at ss before the local supply was
   not found.

Overlap flag missed a partial overlap
   Cause: set and reset pulled the flag node down through a stack of two
   2-fin devices against a 1-fin keeper, while the detector outputs, loaded
   by the latch and the toggle buffer as in the lane, take 24 to 33 ps from
   10 to 90 %. An overlap of 25 to 30 ps at half the supply set the flag at
   tt and ff, and 30 ps did not at ss (scratch sweeps with the detectors'
   own edges). A stack of two 2-fin pmos devices gated by the latch's own
   ``setb`` and ``resetb`` against a stacked 1-fin hold still needed 25 to
   30 ps at ss, and 3 fins with a 2 or 3-fin ``Mk2n`` 12 to 20 ps. Fix: 4-fin
   slvt pmos devices in that stack and a 4-fin ``Mk2n``, which set the flag
   from 10 ps at ss, 8 ps at tt and 5 ps at ff.

Model
-----

Operating point of a deck with several fixtures failed
   Cause: one ``op`` over several plate-driver fixtures stalled at the
   driver. Fix: each fixture's operating point is found alone and the node
   sets are merged, and the data plate is grounded for the aggressor
   response.

Clock pair's unwanted excursion read 13.7 mV too high
   Cause: a quiet UI that starts with the partner detector's edge counted
   the previous edge's tail before the partner had acted. Fix: such a UI is
   judged from the partner pulse's peak on.

Sampler aperture read the scatter of settled samplers
   Cause: a 10 % push-out criterion sat inside the 1.2 ps scatter of
   copies that had settled. Fix: 25 % push-out, and the data offsets are
   referred to the sampler's own clock after the clock buffer.

Noise analysis of the front end failed
   Cause: the fixture's PWL plate source has no AC value. Fix: a source of
   the deck's own drives the noise analysis.

Shape-fit ramp fixture had no operating point at ss with fast passives
   Cause: from a cold start Newton went to NaN in the ramp fixture, although
   its driver twin, identical at DC on the receive side, converged. Fix: each
   ramp fixture's operating point starts from its driver twin's receiver
   voltages.

Baseline wander built up from whole edge tails
   Cause: summing each edge's measured rising and falling tails over the
   PRBS7 history gave a standing shift of -15.5 to -8.5 mV at ss, because the
   falling tail outlasts the rising one (the bias diode's curvature), and the
   difference added up over 80 to 160 edges. Fix: the wander sums only the
   odd part of the tails, half of rise less fall.

Sampling margin ran out of memory
   Cause: every strobe instant was compared with every data crossing at
   every code, an array of about 128 by 256 by 32,768. Fix: the data
   crossings are sorted as phases within one UI and the nearest is looked up
   for each instant.

Delay fixture had no operating point at the trained codes at tt
   Cause: the rising and falling delay fixtures were solved in one deck,
   which stalled at a plate driver at codes 20 and 25, codes it had never run
   at. Fix: each fixture's operating point is found alone. At codes 18 and 23
   the delays match the old run within 2 fs.

A numpy warning was read as a figure
   Cause: the mean threshold step subtracted codes beyond the largest pulse,
   and the warning line matched the bench's figure pattern. Fix: the step is
   taken over pairs of measured codes only.

Trained codes left less margin than the best codes at ss
   Cause: the logic centres each window in codes, and the string trim's steps
   near the code that first stops firing at rest were 5 to 10 mV against
   about 2.4 mV higher up, so the code centre sat one to five codes above the
   voltage centre. The nominal die kept 24.0 mV at its trained codes against
   29.0 mV at its best, and the worst offset die 21.6 mV (model bench at ss).
   Three attempts did not reach 25 mV: a 2 pF hold (22.9 mV), the 8 pF hold
   (24.0 mV), and centring in millivolts from a threshold table in the logic
   (25.4 mV on the nominal windows only, not adopted). Fix: each detector's
   diode gate takes the codes next to its rest-firing edge from a second, graded
   tap tree (rising codes 0 to 7, falling codes 8 to 15) whose taps shrink
   toward that edge, so the steps there are about 2.4 to 3 mV at ss. The
   nominal die keeps 27.0 mV against 29.2 mV at its best, and the worst of
   the 8 offset dies 26.8 mV (model bench at ss, run g1_model_ss). A die
   whose offset moves the rest-firing edge by more than a few codes meets
   the uniform steps there again.

A die's window fell under the floor in the coarse low codes
   Cause: a falling clock detector 31 mV high moved its window into codes
   with 5 to 8 mV steps, so it held 8 codes against the floor of 12 though it
   was 34 mV wide, and training stopped in TIMEOUT. Fix: the offset dies are
   drawn at the trim bench's sigma (next entry), and the graded tap trees
   step the codes next to the rest-firing edge by about 2.4 to 3 mV at ss
   (previous entry).

Model passed a strobe code that fails on the lane at ss
   Cause: on the trained data codes the model's margin map leaves 1.4 ps of
   timing margin at strobe code 51, but the lane made 4 errors in 144 bits
   there and 18 at code 52, which the model fails (``make margin-map`` and
   ``make margin-check`` at ss). The model's eye lies within 1.7 % of a UI of
   the lane's at ss (about 2 ps, lane bench), and the map's pass rule had no
   guard for that difference. Fix: a point passes only with at least 2.4 ps
   of timing margin, the largest sum of the eye width and sampling margin
   differences between the model and the lane in the lane bench (tt). The ss
   map then passes codes 24 to 50 (run mapguard_map_ss), and the lane ran
   clean at code 50 and made 4 errors at code 51 (run mapguard_check_ss).

Delay fixtures found no operating point on three map rows at ff
   Cause: at ff the rising or the falling delay fixture, solved alone, stopped
   with a time step too small at its plate driver (``pad_r`` or ``pad_f``) at
   data codes 15/22, 17/24 and 23/30 (map offsets -10, -8 and -2), all with
   35 to 54 mV of voltage margin. The map keeps those rows untimed, so 48 grid
   points fail, although their voltage margin passes and the rows beside them
   pass at most strobe codes. Not fixed: a second start for
   the fixture's operating point, from the node sets of a neighbouring code,
   is the next step.

Offset die timed out at ss
   Cause: the model bench drew its 8 offset dies at 23.3 mV falling sigma,
   the trim bench's figure with the earlier falling copy of 4 two-fin
   devices, so die 2's falling clock detector sat 31 mV high, in the string's
   coarse low codes, and its window held fewer than 12 codes. Fix: the dies
   are drawn at the trim bench's present figures (14.4 mV rising, 13.3 mV
   falling, the larger of ss and ff), and every die trains at ss (model bench
   at ss, run s17_model_ss). The margin at ss is still under 25 mV.

Model's shape fit at its bound with doubled wire loads
   Cause: at ss with doubled loads the ramp-to-driver threshold ratio runs
   from 0.54 to 1.01 across codes, which one detector time constant can't
   follow, so the fit sits at its bound (rms error 0.25) and the model's eye
   is 6.7 % wider than the lane's (``lane_wire2x`` at ss). Fix, not made.

Lane
----

RX node 3 fF lighter than the specification's 60 fF
   Cause: the channel fixture loaded each RX electrode with 56 fF and left
   4 fF to the receivers, but the bias cell and detector pair add only about
   1 fF (pulse bench, AC at 40 GHz), so received peaks were about 3.5 %
   high. Fix: 59 fF on the RX electrodes, which the pulse bench shows as a
   60.1 fF node load and a flat divider of 0.250 at tt.

No operating point for the whole lane
   Cause: with about 1,300 devices, latches and bias loops, ngspice's gmin
   and source stepping failed after seven minutes. Fix: the lane starts with
   ``uic`` from power-up, and the bias nodes of both RX front ends start at
   their rest voltages from a small operating-point run of each front end
   with its codes.

Strobe placed on the data crossings with zero errors
   Cause: the pre-run placed the strobe where the least time back to a data
   crossing equalled the least time forward to one, and a strobe sitting on
   the crossings meets that as well as one at the eye centre. The lane then
   counted 0 errors in 304 bits with an eye of 0.02 UI, because the samplers
   decide a few ps after their clock edge. Fix: the strobe is placed half a
   UI from the data crossings' mean phase, taken on the unit circle.

Lane stopped before its pre-run at two crossings
   Cause: the initial conditions of both RX front ends came from one
   operating point of two detector fixtures in one deck, which stalled at a
   plate driver at ss and -20 C and at ff with slow passives. Fix: each front
   end's operating point is found alone and the two are merged.

Logic
-----

Equal misses above the window passed the coarse scan
   Cause: two detectors a code or two above their windows missed edges at the
   same rate, so their counts agreed, and the upper-edge search put the edge
   2 codes high. Fix: each detector is judged on its own count against the
   bound of its traffic, and the upper search retests the last coarse code
   with the partner at its centre.

Stale errors set the strobe's upper edge one code low
   Cause: a registered FIFO output, registered checker results and a gearbox
   word built without the newest byte held 10.85 word clocks in flight, more
   than a trial waited. Fix: the FIFO presents its slot directly, the
   checker's results are combinational, and data trials wait for the demux
   latency plus 2 words.

Training over the 2,048 budget
   Cause: 26-word-clock trials for every step gave 1,997 to 2,029 word clocks,
   and opposite offsets timed out. Fix: detector trials count pulses from 6
   word clocks after the code with no discarded words, and the marker's
   offset is noted during the strobe steps. The worst case in the logic bench
   is 1,646 word clocks.

Alignment missed the first marker
   Cause: the marker arriving just after the strobe search was corrupted by
   the last failing probe, and the next one came after the 40-word-clock
   limit. Fix: a 48-word-clock wait, the words in flight plus one marker
   period.

A clock detector below its window passed on the shared flag
   Cause: a clock detector below its window counts exactly 128 in the
   stand-in, because its extra pulses land on its wanted edges, and the
   shared overlap flag then failed the rising detector at every code of its
   window. Fix: a detector left without a coarse pass is rescanned with its
   partner at the partner's coarse centre.

Coarse strobe scan chose a false pass
   Cause: four counted words per code, part of them masked by the marker,
   sometimes passed a failing code, and a one-code false run tied with a real
   one. Fix: the chosen run is confirmed by a full trial at its centre, and a
   run that fails is dropped.

Toggle fixture had no operating point
   Cause: gmin and source stepping failed with the front end, latch, buffer
   and divider solved together, though each combination of fewer solved.
   Fix: the fixture ramps the toggle stages' supply from 0 to vdd between 20
   and 70 ps while the divider is held in reset.

Toggle stage missed narrow detector pulses at ss
   Cause: with the threshold within a few mV of the peak, the detector's
   pulse at half the supply is 8 to 14 ps wide, shorter than the clock
   buffer and master-slave divider need, while the NRZ latch still takes it
   (scratch runs at ss, codes 26 and 28 against 81 and 79 mV peaks: 2 and 8
   toggles for 16 pulses; repeated on the toggle train with rise code 26 at
   79.3 mV peaks, 1 toggle for 16 pulses of 10 to 28 ps, and fall code 28 at
   76.5 mV peaks, 4 toggles for 16 pulses of 12 to 26 ps). Training then
   finds a detector's upper window edge about one code low at ss. Fix: a
   pulse stretcher (``pulse_stretch``) before each buffer, which turns every
   caught pulse into one of 75 to 85 ps at ss (see the training guide).

Pulse stretcher with a plain keeper missed weak pulses
   Cause: a 2-fin lvt input against a 1-fin keeper did not pull the catch
   node low on pulses 8 to 12 ps wide with peaks of 0.40 to 0.47 V. With rise
   code 26 at 78.4 mV peaks at ss the NRZ latch set 3 times and the divider
   toggled once in 16 pulses (scratch deck). Fix: a 3-fin slvt input and a
   keeper of two 1-fin devices in series.

Pulse stretcher gave runt outputs on marginal pulses
   Cause: with a 4-fin slvt input and nothing to hold the catch node, a
   marginal pulse pulled the node only part way, the output rose part way
   and the delay line released it early. Outputs of 5 to 26 ps came out, and
   the divider followed only some of them (rise code 26 at 78.4 mV peaks at
   ss, 8 outputs and 4 toggles, scratch deck). Fix: two series 1-fin NMOS
   devices, gated by the output and by the delay line's end, latch the node
   low once the output starts to rise and let go when the release begins.

RX logic missed setup by 5.38 ns in the flow
   Cause: the sequencer closed a trial in the word clock of its last word, so
   that word's PRBS error count, the pass decision, the edge search and the
   longest run over 32 strobe pass flags formed one path of about 7 ns at the
   slow corner with the 5 % derate, and the detector centres, the edge
   searches and the 256-to-1 read of the BIST map were 1 to 2.5 ns over too.
   The repair after the clock tree ran for 1,604 s without closing it. Fix:
   the checker registers each word from the FIFO and its own results, a
   trial's counts and pass flags are registered at its last word and used one
   word clock later, the longest runs are found by a scan of one flag a word
   clock, the checker's runs of zeros are found without a carried count and
   its wrong bits are counted by a tree of adders, each edge search keeps its
   code under test in a register, and the map read is registered. Data trials
   wait 15 word clocks instead of 13 for the checker's two registers. Note
   that without the checker's input register the path from the FIFO's slots
   (rx_clk) through its read mux and the marker search missed the 1 ns bound
   of that crossing by 0.45 ns after the tree.

Registered gearbox word moved the trained strobe eye
   Cause: a register on ``rx_byte`` ahead of the gearbox's slip shifter,
   with the registered word kept behind the shifter, added one rx_clk (half a
   word clock) to the words in flight. A line held at 0 then reached the
   checker after 13 word clocks in 5 of the 8 latency cases, against 1 of 8
   in the clean-clone CI run (run flow2_logic). The tt strobe windows have
   two eyes of 39 and 38 codes, and each gives 10 passing slots in the coarse
   sweep when the case runs alone, so one slot lost at an eye's end decides
   between them. In the whole bench the first training of
   ``registers_and_retraining`` chose the upper eye (strobe code 102) and the
   retrain the lower (54). A data-trial wait of 16 word clocks instead of 15
   mended that case, but ``ss_falling_windows_up_16_codes`` then took 1,872
   word clocks against the 1,843 allowed (run flow2_logic2, stopped after
   that case). Fix: the FIFO's slot registers take the shifted word directly,
   so the input register replaces the word register and the words in flight
   are as before (run flow2_logic3: 136 cases, no failure, at most 1,840 word
   clocks).

RX logic's detailed route takes most of the flow's hour
   Cause: ``rx_logic`` has about 20,700 cells, and on ASAP7 the router spends
   about 40 CPU-minutes on each of its first two iterations and 12 more on
   pin access, which global route also runs. The flow took 60 minutes and
   143 CPU-minutes on 3 threads beside a CI run (run flow2_flow), against a
   target well under 30. Placing at 35 % utilization with a density of 0.45
   and leaving the BIST map without a reset gave 4,619 violations after the
   first iteration against 5,203, and the route closed in four iterations
   with none, but did not shorten the first iteration. Not fixed: fewer
   cells are the next step, such as the BIST map's 1,024 flip-flops and
   their write and read multiplexers, whose 256-to-1 read of 4 bits alone
   needs on the order of 1,000 two-input multiplexers.

A code that missed one edge a trial passed the pair rule
   Cause: a detector that misses or adds one edge in a 16-word trial keeps
   its count in the traffic bound and within one of its partner's. With the
   flag left out of the pair rule, the ``one_edge`` cases trained both clock
   detectors one code above their window centres at tt, ss and ff, and 10 to
   15 pair trials on such codes passed (scratch run). Fix: an alternation
   flag in each detector toggle's own clock, set when the toggle moves twice
   without its partner's moving between, fails the pair (run s20
   pairflag_logic2: 139 cases, no failure).

Alternation flag 187 ps over its bound after the clock tree
   Cause: the flag compared the partner's toggle with its previous sample
   in the same clock, so an XNOR and a NAND sat behind the partner's clock
   tree, and the bound of 60 ps left the trees out. The partner's edge
   reached the flag's flop 214.6 ps after its own toggle changed at the slow
   corner, and the repair after the tree stopped on a kit error (run s20
   pairflag_flow). Fix: the partner is sampled straight into a flop on each
   edge, two samples in a row are compared one move later, and the bound of
   100 ps counts both trees and the setup time. The flow then closed with a
   worst setup slack of 29.2 ps, on the half-cycle path from a falling-edge
   sample to the flag, a worst hold slack of 19.9 ps and no route violation,
   in 2,434 s on 3 threads (run s20 pairflag_flow2).

Logic centring in millivolts not adopted
   Cause: a nominal threshold table (from the model at tt) let the logic
   centre each window in millivolts and judge the floor in millivolts, which
   moved the ss codes to 25.4 mV of margin on the nominal windows. But it
   passed a code one below a data window that fires an extra pulse without
   the overlap flag (the code-middle rule hid it by rounding), and its
   combinational search over 64 codes kept Yosys past its time limit. Fix:
   not adopted; an edge confirmed by repeated trials and a centre found over
   several clock cycles are next.

Training over the room with the start-up wait
   Cause: the wait of 160 word clocks added 140 to every training. With the
   wait, the soft coarse strobe bounds, the early strobe descent and no
   repeated strobe search after an unmoved recheck, the recheck case
   (``recheck_moves_only_the_failing_detector``) still took 1,872 word
   clocks against the 1,843 allowed, because its data recheck moves an edge
   and step 9 runs (run logic_dev r1). Fix: the coarse detector scan leaves
   out codes 0 and 60 and writes each next code in the last word clock of a
   count, and the repeated strobe search takes the lower edge first, so that
   the final descent falls within alignment. The case then took 1,840.

Coarse strobe code that passed on four words set an edge
   Cause: the 4-word count of the coarse sweep passed failing code 92 above
   the ss window of codes 63 to 90 in one order of the cases, the upper edge
   search took it as its passing code, and
   ``ss_falling_windows_up_14_codes`` trained the strobe on 77 against the
   centre 76 (run logic_dev r1). Fix: both coarse codes that bound the chosen
   run are soft, and a search that closes on one retests it with a full
   trial. A false pass that joins a window to a run reaching code 0 or 124
   still drops that window, which made
   ``ff_strobe_band_of_4_codes_at_phase_18`` stop with cause 5 in a two-part
   run of the logic before these changes (run logic_base). That is not
   fixed.

A burst on the confirming trial stopped training
   Cause: the detector trial that confirms the trained codes during
   alignment had no retry. With every toggle missing one pulse in 8 for 16
   word clocks over its counts, the toggle burst cases at tt, ss and ff
   stopped with step 10 and cause 13 on lanes that train without the burst
   (run retry_scratch). Fix: a failed confirming trial runs once more, and
   only a failed retry stops training. The three cases then trained in
   1,531, 1,563 and 1,522 word clocks (run retry_logic).

Benches
-------

Store served a repeated draw
   Cause: the trim bench's draw check repeats a deck to show that a seed
   draws the same mismatch twice, and the store of ngspice runs answered the
   repeat from the first run. Fix: the draw check always simulates.

Store keys missed sharing
   Cause: the key held the start-up file's path, which differs in every run
   folder, and the cells in their file order, which differs between benches.
   Fix: the key holds the start-up file's text and the cells in name order.

Trim bench stopped without figures with one swept seed
   Cause: the start check accepted ``TRIM_SWEEP_SEEDS=1``, but the step
   margin needs two swept seeds, so the bench failed after 45 minutes. Fix:
   the start check requires 2 to 20.

CI past its 120 minutes
   Cause: the ngspice runs of a clean-clone run added up to about 450
   CPU-minutes, the trim bench alone 250 of them, with the flow, the lanes'
   transient runs and the Icarus trainings on top. The planted faults wait
   for every other check, and the bias hold fault reruns the model bench at
   three corners on a quarter of the cores. Fix: the search pulses of the
   threshold and trim benches take a 1.5 ps largest step (trim at ss 72
   CPU-minutes under load, every row unchanged within 0.2 mV), the supply
   step runs at ss only, the margin map left the model bench for a bench of
   its own, the logic bench and the flow's two tops run in parallel, and the
   bias hold fault is planted only at a release. The clean-clone run of
   d93daa6 then took 84.6 minutes and 580 CPU-minutes on 8 cores.

Fault aimed at an open row
   Cause: the bias hold fault was aimed at ``training_margin``, which misses
   at ss on the clean tree, and the faults check counts a fault only where
   the row passed without it. At ss the patched model also stopped at the
   detector's shape fit. Fix: none yet; the fault stays listed as open
   (``bias_hold_fault``) and is planted only at a release until the row is
   met.

Power-up run stopped at ss and -20 degC
   Cause: with a 10 ps largest step, the transient from power-up stopped on
   "timestep too small" where a detector that fires at rest while the bias
   line is still low flips the NRZ latch (2.9 ns and 74 ns after the supply
   edge). Gear integration and a 7 times tighter truncation error stopped at
   the same points. Fix: a 5 ps largest step, about 140 CPU-seconds a run.

Probe train read the power-up threshold 1 mV low
   Cause: a train of probe pulses from power-up could only be judged on the
   detector's output, since nothing resets the latch between probes, and at
   ss a pulse 1 mV under the latch threshold of rising code 4 already takes
   that output to 0.59 V, so the settled probes 1 mV under the threshold
   fired. Fix: the bias line is recorded from power-up and mapped to the
   threshold through the latch-judged searches with the line held at offsets
   from its rest value.

Bias hold fault gave no value at ss
   Cause: with the hold capacitor at 0.8 pF, offset die 6 at its best codes
   asked the delay fixture for a 67.8 mV rising pulse, which the threshold
   table puts above rising code 24, and the transistor fixture never fired,
   so its timing measures failed and the model bench stopped. The faults
   check counts a row with no value as an error, not a catch. Fix: the
   delay run times a detector only once its output has crossed half the
   supply, and the model reads a pulse that the fixture does not fire, though
   the table says it should, as a missed wanted edge and closes the eye.

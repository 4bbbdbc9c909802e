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

Lane
----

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

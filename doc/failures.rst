Design failures
===============

Each entry is a failure seen in simulation while the lane was designed, with
its cause and the fix that went in.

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

Training sequence
=================

.. note::

   The training logic is not built yet. This page is its description, and
   every rule on it is to be held by the logic bench when the logic exists.
   Until then the lane bench sets its codes from block measurements at the
   corner, as ``benches/lane.py`` prints.

The TX needs no signal back from the RX. From its own reset it sends PRBS7 in
which one 16-bit word in every 32 is replaced by the marker ``16'hFF48``. The
RX sequencer runs on ``ref_clk`` (500 MHz) and sets the four detector codes
and the strobe code, then aligns the words and reports ``TRAINED``. When the
time-out of 2,048 word clocks expires first, it stops in ``TIMEOUT`` with the
step and its cause in the status register.

Trials
------

A trial changes one code, discards 8 words, and counts over the next 16 words
(256 bits). What a trial counts depends on the step:

* For a detector code, the trial counts that detector's own output pulses and
  compares the count with the number of edges of its direction that the
  marker-masked PRBS7 must carry (about one pulse every four bits). A code
  passes when the counts agree exactly and the overlap flag stays clear.
* For the strobe and for alignment, the trial counts PRBS7 errors in the
  self-synchronising checker.

The checker also counts seven or more equal bits outside the marker mask as
an error. PRBS7 never holds more than six zeros or seven ones, so a data line
stuck at 0 or 1 fails every trial. Without this rule a stuck line satisfies
the checker's recursion and reads as error-free.

Steps
-----

1. Reset and FIFO fill.
2. Detector windows. Each of the four detectors (data rise, data fall, clock
   rise, clock fall) is searched on its own, from its own pulse count, before
   any strobe scan. No detector starts from another detector's code, because
   with 15 mV of threshold mismatch per device two detectors differ by about
   30 mV (one sigma), which can put a borrowed code above the weakest peak.
   A window counts as found only when both its lower and upper edges are
   found and it is at least the register floor wide (12 codes by default).
   The centre of the window is the trained code.
3. Coarse strobe scan over every fourth code, taking the fewest errors.
4. Strobe window edges, before the threshold check and again after it. A
   strobe window counts only when both edges are found. The delay line's
   range at the fast corner covers one UI plus the widest strobe window, so
   the whole window is always reachable.
5. Word alignment: the marker twice at one offset.

The strobe code moves down by at most one code per word clock, because a
larger drop shortens the clock pulses already in the line below what the RX
dividers can count. BIST rows alternate direction for the same reason, and
alignment repeats after BIST.

Retraining
----------

A code's threshold changes with temperature and with the supply. When the
stack temperature has moved by more than 25 degC, or the RX supply by more
than 2 % since training, you must retrain: return the TX to training mode,
assert the RX training request, and wait for ``TRAINED`` again. The lane
carries no data while it retrains.

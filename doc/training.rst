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

* For a detector code, the trial counts that detector's own output pulses
  (about one every four bits) and compares the count with its partner
  detector's count. A code passes when the counts agree exactly, neither is
  zero, and the overlap flag stays clear.
* For the strobe and for alignment, the trial counts PRBS7 errors in the
  self-synchronising checker.

The checker also counts seven or more zeros outside the marker mask as an
error. PRBS7 never holds more than six zeros, so a data line stuck at 0, which
satisfies the checker's recursion, fails every trial. Runs of ones are not
counted, because PRBS7 holds one run of seven ones in every 127 bits, and a
line stuck at 1 already fails the recursion on every bit.

A detector's count is compared with its partner's, because rising and falling
edges alternate and the two counts differ by at most one. While a detector's
window edges are searched, its partner is held at the centre of the pair's
coarse passes, and a trial with a zero count never passes, since two detectors
set above every pulse agree at zero.

Steps
-----

1. Reset and FIFO fill.
2. Detector windows, coarse. Every fourth code of each of the four detectors
   (data rise, data fall, clock rise, clock fall), each pair on its own count,
   before any strobe scan. No detector starts from another detector's code,
   because with 15 mV of threshold mismatch per device two detectors can
   differ by tens of millivolts, which can put a borrowed code above the
   weakest peak.
3. Detector window edges. The rising detectors of both pairs are searched in
   one set of trials, the falling ones in the next. A window counts as found
   only when both its edges are found and it is at least the register floor
   wide (12 codes by default). The centre of the window is the trained code.
4. Reset of the forwarded-clock logic and the FIFO.
5. Coarse strobe scan over every eighth of the 128 strobe codes. It takes the
   centre of the longest run of error-free codes that has an erroring code on
   each side, and tries the next run when an edge is still missing, because
   the line's range holds whole and cut windows side by side.
6. Strobe window edges, both found, then the data detector windows rechecked
   at the trained strobe, then the strobe window edges again.
7. Word alignment: the marker twice at one offset.

A detector count starts two word clocks after its code is written, because
the load mirror's gate settles through its tap tree with a time constant near
0.4 ns after a jump of many codes.

The strobe code moves down by at most one code per word clock, because a
larger drop shortens the clock pulses already in the line below what the RX
dividers can count. The ``code_change`` bench shows both at ss: stepping one
code per word clock across the range and back leaves every divider on time,
while a drop from code 127 to 0 in one word slips them. BIST rows alternate direction for the same reason, and
alignment repeats after BIST.

Retraining
----------

A code's threshold changes with temperature and with the supply. When the
stack temperature has moved by more than 25 degC, or the RX supply by more
than 2 % since training, you must retrain: return the TX to training mode,
assert the RX training request, and wait for ``TRAINED`` again. The lane
carries no data while it retrains.

Training sequence
=================

The training logic is SystemVerilog in ``rtl/``. The TX logic (``tx_logic``)
needs no signal back from the RX. From its own reset it sends PRBS7
(x^7 + x^6 + 1) in which one 16-bit word in every 32 is replaced by the marker
``16'hFF48``. The RX logic (``rx_logic``) sets the four detector codes and the
strobe code from what it receives, aligns the words and reports ``TRAINED``.
When a step cannot succeed, or the time-out of 2,048 word clocks expires
first, it stops in ``TIMEOUT`` with the step and its cause in the status
register. A word clock here is one period of ``ref_clk`` (500 MHz), which
carries one 16-bit word.

Normal operation
----------------

Hold the TX in training mode (``data_mode`` low) and start it first. A
training request must follow the TX start, because the coarse detector scan
needs the TX's edges on both lanes. The RX starts training when its reset is
released, and again whenever you write 1 to bit 0 of the control register, so
release the RX reset after the TX is running, or write the request once it is.
A request made while the TX sends nothing stops in the coarse scan with
cause 10. Every training first waits 160 word clocks for the bias hold (see
below), and then takes about 1,360 to 1,400 more on the model's windows. Poll
the status register until ``trained`` or ``timeout`` is set.
After ``TRAINED``, set
``data_mode`` high: the TX then takes a 16-bit word from ``data_in`` in every
cycle where ``ready`` is high, and the RX delivers the aligned words on
``rx_word`` with ``rx_word_valid``. The first bit on the line is bit 0 of
each word, as in the transistor lane.

While trained, the RX counts the forwarded word-clock edges over every 16 word
clocks and watches the FIFO on every word clock. When the edges are not 31 to
33, or the FIFO runs empty or holds more than 8 words, the RX leaves
``TRAINED`` for ``TIMEOUT`` with step 11, cause 11 or 12 and the sticky
``lost`` bit of the status register set. The words are then invalid until a
new training request has trained the lane.

.. list-table:: Modules
   :header-rows: 1
   :widths: 14 12 50

   * - Module
     - Clock
     - Function
   * - ``tx_logic``
     - TX 1 GHz
     - 16:8 gearbox with ``ready``, PRBS7 with the marker, training and
       data modes
   * - ``rx_gearbox``
     - RX 1 GHz
     - 8:16 with bit slip, FIFO write
   * - ``rx_fifo``
     - RX, ref
     - 8 words, Gray pointers, a writer that never stalls, reading from a
       synchronised fill of 4, underrun and overflow flag
   * - ``prbs_check``
     - ref
     - self-synchronising PRBS7 error count with the marker mask, marker
       offset
   * - ``det_count``
     - toggle, ref
     - count of one detector's pulses from both edges of its toggle, summed
       in ``ref_clk``
   * - ``gray_count``
     - event, ref
     - Gray counter clocked by one edge, read through two flops
   * - ``alternation_flag``
     - toggle
     - sticky flag set when a detector's toggle moves twice without its
       partner's moving between, cleared by ``clr``
   * - ``clock_detect``
     - RX, ref
     - forwarded word-clock edges against ``ref_clk``, overlap flags
   * - ``edge_search``
     - ref
     - one window edge search
   * - ``train_seq``
     - ref
     - steps, trials, time-out, window floor, strobe slew, overrides,
       watch while trained, BIST sweep
   * - ``bist_map``
     - ref
     - BIST error map, 256 counts of 4 bits
   * - ``regs``
     - ref
     - register block
   * - ``rx_logic``
     - all
     - RX top, with the codes, ``clr`` and ``fwd_reset`` to the lane

.. list-table:: Ports of ``tx_logic``
   :header-rows: 1
   :widths: 14 8 50

   * - Port
     - Width
     - Function
   * - ``tx_clk``, ``rst_n``
     - 1
     - TX word clock (1 GHz), asynchronous reset, active low
   * - ``data_mode``
     - 1
     - high for data mode, synchronised inside
   * - ``data_in``, ``ready``
     - 16, 1
     - data word, taken at the clock edge where ``ready`` is high
   * - ``tx_word``
     - 8
     - byte to the serialiser, bit 0 sent first

.. list-table:: Ports of ``rx_logic``
   :header-rows: 1
   :widths: 30 8 40

   * - Port
     - Width
     - Function
   * - ``ref_clk``, ``rx_clk``, ``rst_n``
     - 1
     - 500 MHz reference, forwarded word clock (1 GHz), asynchronous reset
   * - ``rx_byte``
     - 8
     - byte from the demultiplexer, bit 0 received first
   * - ``tog_data_rise``, ``tog_data_fall``, ``tog_clk_rise``,
       ``tog_clk_fall``
     - 1
     - detector toggles, one change of state a detector pulse
   * - ``overlap_data``, ``overlap_clk``, ``clr``
     - 1
     - sticky overlap flags of the NRZ latches and their clear
   * - ``thr_data_rise``, ``thr_data_fall``, ``thr_clk_rise``,
       ``thr_clk_fall``, ``strobe``
     - 6, 7
     - codes to the lane
   * - ``fwd_reset``
     - 1
     - reset of the lane's RX dividers
   * - ``bus_address``, ``bus_write_data``, ``bus_write``, ``bus_read_data``
     - 8, 16, 1, 16
     - register bus
   * - ``rx_word``, ``rx_word_valid``
     - 16, 1
     - aligned received words
   * - ``trained``, ``timed_out``
     - 1
     - status

The detector inputs are toggles, not the detector pulses themselves. A
detector pulse lasts only tens of picoseconds, which no standard flop can take
as a clock, so the lane gives each detector output a buffer and a divider by
two (``tog_*`` on ``rx_lane``), and ``det_count`` counts both edges of the
toggle in two Gray counters whose sum is the pulse count. The toggles share the
dividers' reset, so a toggle that is high when the reset arrives adds one count
then, outside any trial.

A pulse stretcher (``pulse_stretch``) is placed between each detector output
and its buffer. With the threshold within a few millivolts of the peak, a
detector pulse can be only 10 ps wide at half the supply, and at ss the
buffer and divider alone miss such pulses while the NRZ latch still takes
them. The stretcher pulls a precharged node low on the pulse, latches it
there, and releases it through a delay line of three inverters once the input
has fallen. The divider therefore sees one pulse of about 40 ps at ff, 55 ps
at tt and 75 to 85 ps at ss for every caught detector pulse, never a shortened
one. The output stays well inside the 250 ps between two pulses of one
detector, and a pulse wider than the delay line only makes the output as wide
as the input.

The table gives the toggle train of the ``detector`` bench with rise code 26
and fall code 28 and the peak set close to the thresholds (scratch decks,
schematic). The stretcher's input is lighter than the buffer it replaces, so
the same peak gives wider detector pulses than before.

.. list-table:: Toggles against detector pulses near the threshold
   :header-rows: 1
   :widths: 10 26 32 32

   * - Corner
     - Case
     - Without stretcher
     - With stretcher
   * - ss
     - rise code 26, 79.3 mV peaks
     - 1 toggle for 16 pulses of 10 to 28 ps
     - 16 for 16 pulses of 19 to 34 ps
   * - ss
     - fall code 28, 76.5 mV peaks
     - 4 toggles for 16 pulses of 12 to 26 ps
     - 16 for 16 pulses of 26 to 36 ps
   * - ss
     - fall code 28, 75.3 mV peaks
     - 0 toggles, one pulse of 0.6 ps reaches half the supply
     - 16 for 16 pulses of 9.5 to 24 ps
   * - tt
     - rise code 26, 84.5 mV peaks
     - not run
     - 16 for 16 pulses of 10.7 to 21 ps
   * - ff
     - rise code 26, 93.0 mV peaks
     - not run
     - 16 for 16 pulses of 12.8 to 17 ps

The stretcher takes every pulse that the NRZ latch takes, and in the marginal
band just below it can take a pulse that the latch misses. At ss with rise
code 26 at 78.4 mV peaks, where the pulses are 7 to 12 ps wide with peaks of
0.38 to 0.47 V, the latch set twice and the divider toggled three times in 16
pulses, so a count at the very edge of a window can be one higher than the
pulses the latch took. The stretcher loads the detector output with 4 fins of
gate, so the NRZ latch switches 2.0 ps (set) and 1.6 ps (reset) later than on
a bare detector output, and 6.7 ps and 4.6 ps earlier than with the buffer
load it replaces (ss, 81 mV peaks). The four stretchers add an estimated
0.003 pJ/bit at tt, from 2.0 fJ per caught pulse (a scratch deck of one
stretcher driving its buffer and divider) and 1.5 detector pulses a bit.

Each detector's toggle also samples its partner's toggle into a flop on both
of its edges, and ``alternation_flag`` sets a sticky flag when two samples in
a row agree, that is when the toggle moved twice without the partner moving
between. The flag is set one move after the fault. Rising and falling edges
alternate on both lanes, so a healthy pair never sets it. The sample is not
synchronised, which is safe because the two pulses of a healthy pair are at
least one UI (125 ps) apart. ``flow/rx_logic/constraint.sdc`` therefore
requires the partner's edge to reach the sampling flop within 100 ps of that
flop's own clock, setup included, with both clock trees in the check, and
does not check its hold. The flags are cleared asynchronously with ``clr``,
because a toggle moves only while its detector fires, and each pair's two
flags reach ``ref_clk`` through a two-flop synchroniser.

``fwd_reset`` must reset the lane's RX dividers together with the RX logic's
forwarded-clock side. The RX logic asserts it from the start of training
until 4 word clocks before the first coarse trial (156 word clocks), and for
8 word clocks after the clock pair is trained.

Registers
---------

The register block has an 8-bit address, 16-bit write data, a write strobe and
16-bit read data, which is registered one ``ref_clk`` after the address.

.. list-table::
   :header-rows: 1
   :widths: 12 14 50

   * - Address
     - Name
     - Content
   * - 0x00
     - control
     - bit 0: write 1 to start training, bit 1: write 1 to start BIST
       (ignored unless ``TRAINED``)
   * - 0x01
     - status
     - bits 3:0 state, 4 trained, 5 timeout, 6 lost (the clock or FIFO
       failed after ``TRAINED``, cleared by a training request), 7 BIST
       done (cleared by a training or BIST request), 11:8 failing step (0
       for none), 15:12 cause
   * - 0x02
     - failing codes
     - bits 4:0, one a code: data rise, data fall, clock rise, clock fall,
       strobe
   * - 0x03
     - floor
     - bits 5:0, the least window width in codes, 12 after reset
   * - 0x04
     - training words
     - bits 11:0, word clocks from the start to ``TRAINED`` or ``TIMEOUT``
   * - 0x10 to 0x14
     - codes
     - in the order data rise, data fall, clock rise, clock fall, strobe:
       bits 6:0 trained code (read only), 14:8 override code, 15 override
       enable
   * - 0x18 to 0x1C
     - edges
     - same order: bits 6:0 lower edge, 14:8 upper edge, 15 found
   * - 0x20 to 0x23
     - counts
     - last trial's pulse count of each detector, bits 9:0
   * - 0x24
     - clock edges
     - last trial's forwarded word-clock edges, bits 9:0
   * - 0x25
     - errors
     - last trial's PRBS errors, or the last coarse strobe code's, bits 8:0
   * - 0x26
     - trial
     - bits 4:0 words checked, 6:5 overlap flags (data, clock), 8:7
       alternation flags (data, clock)
   * - 0x30
     - BIST dwell
     - bits 4:0, words counted at each point, 1 to 16 (a write outside is
       clipped), 16 after reset
   * - 0x31
     - BIST grid
     - bits 5:0 data offset of row 0 in two's complement (-16 after reset),
       10:8 offset step from row to row (2), 15:12 strobe step from column
       to column (8)
   * - 0x32
     - map point
     - bits 7:0, 16 times the row plus the column
   * - 0x33
     - map data
     - bits 3:0, errors at the map point, 15 for 15 or more and for a point
       that was not measured, unknown before the first sweep
   * - 0x80 to 0xFF
     - reserved
     - read as 0

An override replaces a code at the lane at once. The strobe override is still
lowered by one code a word clock.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 6 38 26 10 10 10

   * - State
     - Step
     - Length in word clocks
     - tt
     - ss
     - ff
   * - 1
     - Start-up wait for the bias hold, with the forwarded-clock logic in
       reset, and FIFO fill
     - 160
     - 160
     - 160
     - 160
   * - 2
     - Coarse scan of codes 4, 8, ..., 56 of all four detectors, and the
       rescan of a detector left without a pass
     - 14 trials of 22 and a scan of 17, and up to 14 more trials of 23 and
       a scan
     - 327
     - 327
     - 327
   * - 3
     - Edges of the rising detectors of both pairs
     - 6 trials of 23, more when a search steps outwards
     - 187
     - 211
     - 188
   * - 4
     - Edges of the falling detectors of both pairs
     - 6 trials of 23, more when a search steps outwards
     - 165
     - 165
     - 165
   * - 5
     - Reset of the forwarded-clock logic and the FIFO
     - 16
     - 16
     - 16
     - 16
   * - 6
     - Coarse strobe sweep over codes 0, 4, ..., 124, and the confirming
       trial
     - 275, a scan of 33 during the strobe's descent, and 1 trial of 32
     - 358
     - 376
     - 342
   * - 7
     - Strobe window edges
     - 4 trials of 32, 1 more for each retested coarse code, and the
       strobe's descent
     - 205
     - 196
     - 212
   * - 8
     - Data windows rechecked at the trained strobe
     - 2 trials of 32, 1 more for each detector tested alone
     - 65
     - 65
     - 65
   * - 9
     - Strobe window edges again, only when step 8 moved a data edge
     - 4 trials of 32 and the strobe's descent
     - not run
     - not run
     - not run
   * - 10
     - Word alignment, with the confirming detector trial beside it
     - up to 48 for a marker, and 15; the detector trial takes 23, and 23
       more when it is retried
     - 38
     - 37
     - 46
   * -
     - Total (time-out 2,048)
     -
     - 1,521
     - 1,553
     - 1,521

The last three columns are word clocks of the logic bench on the model's
windows at each corner (run retry_logic). A detector trial takes 23 word
clocks and a data trial 32 once the strobe has reached its code, each
including the word clock in which its registered result is used. A coarse
detector trial takes 22, because the next coarse code is written in the word
clock of the last count. The strobe descends from the top of the sweep to the
run's centre, partly during the scan, and from the upper edge to the lower
one in step 7. Alignment finishes within a marker period because the
marker's offset is noted during steps 7 to 9, so a saving of less than a
marker period in an earlier step often does not show in the total.

Step 1 waits 160 word clocks (320 ns) before the first coarse trial.
``rx_bias`` charges its 8 pF hold through 30 kohm after power-up, and at ss
the bias line comes within 10, 3 and 1 mV of its final value about 85, 104
and 120 word clocks after power-up (a hand estimate), more slowly when cold.
A count taken on unsettled thresholds fails codes near a window's lower edge,
and the edge search never tests below a code that failed, so the lower edges
would read high. The wait is the parameter ``START_WAIT`` of
``rtl/train_seq.sv`` and cannot be read through the registers. It applies to
every training, including one started by a request, and it is counted in the
training time. The forwarded-clock logic is held in reset until the FIFO
fills in the last 4 word clocks of the wait.

Step 9 repeats the strobe edge search only when step 8 moved a data edge.
Otherwise the data codes are those at which step 7 found the strobe edges,
and a repeated search would repeat the same trials. In the logic bench's
recheck case, where step 8 moves the rising data detector's lower edge by 3
codes, step 9 took 151 word clocks (a traced run of that case alone, run
logic_proof) and training 1,840 (run retry_logic).

The logic bench also moves the falling windows of both pairs from 8 codes
below to 20 codes above the rising ones at several strobe phases, and the most
word clocks of those cases is 1,680. The most of any training in the bench is
1,840, in the recheck case. Of the special cases, a burst of errors in the
middle of the ff strobe window during the coarse sweep costs the most, 1,776
(run retry_logic, Icarus on the RTL against the model's windows). A retry
of the confirming trial adds at most 23 word clocks, and less where the
alignment outlasts the first trial: 10 in the tt and ss toggle burst cases
(1,531 and 1,563 word clocks) and 1 at ff (1,522). A case's count can move by a marker period with the time at which it starts, because
the bench runs its cases in four parts and the stand-in's random errors carry
over from case to case.

Pass rules
----------

A detector trial writes its codes, clears the overlap flags with ``clr`` in
word clocks 2 and 3, and counts over the 16 word clocks from word clock 6.
With the counter's synchroniser and register, the count covers the pulses
from 3 word clocks after the codes were written, when the load mirror's gate,
with its time constant near 0.4 ns, has long settled. A detector trial does
not wait for the strobe. A data trial, which reads the checker, waits until
the strobe has reached its code and then counts the 16 words from word clock
15, because the words take up to 13 word clocks from the sampler to the
checker's registered results. A trial's counts and pass flags are registered
at its last word, and the step logic acts on them one word clock later.

.. list-table:: Pulses of one direction in 256 bits
   :header-rows: 1
   :widths: 20 20 40

   * - Lane
     - Bound
     - Source
   * - data
     - 61 to 67
     - every 256-bit window of the TX training stream, PRBS7 with the marker
       every 32 words, at every bit offset
   * - clock
     - 127 to 129
     - 128 for the clock, one more or less where the count's ends fall on a
       pulse

* A detector's count is in bound when it lies within the table's bound.
* A detector pair passes when both counts are in bound, differ by at most
  one, and the pair's overlap and alternation flags are still clear at the
  end of the count.
  The clock pair must also see 31 to 33 forwarded word-clock edges, against
  32 expected.
* In the coarse detector scan a detector passes on its own count while its
  partner's count is out of bound, and by the pair rule while both are in
  bound.
* A strobe code passes when the checker has checked exactly 16 words and
  found no error in them, or in the coarse strobe sweep exactly 4 words.
* A data recheck passes when the data pair and the strobe rules both hold.
* The checker counts an error at every bit outside the mask that differs
  from the exclusive-or of the bits 7 and 6 places before it, and at every
  zero that is the seventh or later of a run of zeros outside the mask. The
  mask covers each marker, found at any bit offset, and the 7 bits after it.

The bound fails a code that misses or adds more than a few edges in 64. The
two counts of a pair are compared as well, because rising and falling edges
alternate, so a detector at a passing code that misses or adds two edges in
a trial fails against its partner. A detector that misses or adds one edge
in a trial keeps its count in bound and within one of its partner's, and the
alternation flag fails it. The flag is cleared with the overlap flags, so it
covers the pulses from word clock 4 of a detector trial to the end of its
count.

Each NRZ latch sets its overlap flag when its set and reset inputs are high
together, and ``clr`` clears it. In normal data the two never overlap,
because the detectors fire one UI (125 ps) apart at the least. A falling
detector below its window also fires on a rising edge, or sits high at rest
and is released by the rising pulse, so its pulse overlaps the rising
detector's by part of a pulse. The clock pair's lower edge search relies on
the flag for this case. The flag is taken from the latch's inverted inputs
``setb`` and ``resetb``, whose 3-fin inverters sharpen the detector edges, so
the flag puts no load on the detector outputs.

The flag sets from the overlaps below, read at half the supply with set and
reset replayed from the detectors' own edges under the lane's loads (scratch
decks on the schematic, without mismatch, not a bench). The overlap was
stepped through 0, 5, 8, 10, 12, 15, 20, 25 and 30 ps, so each figure is the
first step that set the flag. An overlap of 0 ps and normal data with pulses
of 10 to 70 ps left the flag clear at every corner, and ``clr`` cleared it.

.. list-table:: Smallest overlap that sets the flag
   :header-rows: 1
   :widths: 40 20 20 20

   * - Order of the pulses
     - tt
     - ss
     - ff
   * - Set first
     - 5 ps
     - 5 ps
     - 5 ps
   * - Reset first
     - 8 ps
     - 10 ps
     - 5 ps
   * - Reset released by the rising pulse
     - 8 ps
     - 10 ps
     - 5 ps

With the real detector pair under the lane's loads and the falling detector
at code 8, below its window, the flag sets on overlaps of 13.8, 15.2 and
13.5 ps at tt, ss and ff. Against the flag it replaces, the delay from the
plate edge to the crossing of q and qb at ss moved by +0.28 ps for set and
-0.12 ps for reset, and to q alone by +0.68 and -0.56 ps (85 mV pulse, the
``detector`` bench's delay fixture in a scratch deck). The ``detector`` bench
at ss meets its rows with this flag (run ``overlap_det_ss``).

PRBS7 never holds more than six zeros, so a data line stuck at 0, which
satisfies the recursion, fails every word. Runs of ones are not counted,
because PRBS7 holds one run of seven ones in every 127 bits and a line stuck
at 1 already fails the recursion.

A window's edge is found when a passing code has a failing code next to it.
A window counts only when both its edges are found and it is at least the
floor wide. Every trained code is the centre of its window, rounded down.

Searches
--------

The coarse detector scan sets all four detectors to codes 4, 8, ..., 56
together, and each detector gets its own map of passing codes. Codes 0 and
60 are left out, because a window that reaches them is cut at the end of the
range. When a coarse run ends next to one of them, the edge search steps out
onto it as onto any code that did not fail on its own count. Where both
counts of a pair are in bound and the pair fails, the shared overlap flag
and the word-clock edges cannot say which detector failed. A detector left
with no passing code while its partner has some is then rescanned alone over
those codes, downwards from the highest, with its partner at the partner's
coarse centre, until it fails after a pass. This is how a pair whose windows
share no code of the 4-code grid trains. Each detector's longest run of
passing codes gives its coarse centre. The runs are found by a scan of one
code a word clock (17 word clocks for the four detectors together), in which
only a longer run replaces the best one, so the lowest of equal runs is kept.

The edges are then searched for the rising detectors of both pairs in the
same trials, and then for the falling ones, while each partner is held at its
own coarse centre. No detector starts from another detector's code. Each
search retests the end of the detector's coarse run first, because a
detector that passed on its own count may still set the overlap flag. When
the coarse code beyond the run failed on the detector's own count, the search
halves between the two at once. Otherwise it steps outwards 4 codes at a time
until a code fails and then halves.

The coarse strobe sweep steps the strobe up through codes 0, 4, ..., 124, one
code every 8 word clocks, and the checker judges each code on the 4 words
that arrive from 15 to 18 word clocks after it was set. It runs upwards,
because the strobe code may move down by only one code a word clock. A run of
passing codes that reaches code 0 or code 124 is skipped, because one of its
edges cannot be found, and the longest of the other runs is taken. Four words
can miss the errors of a failing code, so a full data trial at the run's
centre confirms the run. A run that fails it is dropped and the next longest
is tried, three runs at most. Each choice of a run is a scan of 33 word
clocks over the 32 codes. Once the sweep's last code has been sampled, the
strobe already descends towards code 0 while the last words and the scan are
due, and rises at once to the chosen run's centre if that lies higher.

The upper edge is found by halving between the run's last code and the failing
code above it, then the lower edge likewise. Both of these coarse codes were
judged on 4 words only, so they are soft: four words can pass a failing code,
and an error burst can fail a passing one. When the halving closes on a soft
code, that code is tried again with a full trial, the failing one first. A
soft failing code that passes no longer bounds the window, and the search
steps outwards by 4, 8 and then 16 codes a trial until a code fails, and then
halves. A soft passing code that fails becomes the failing code, the next
coarse code inside takes its place, and the halving goes on. A burst of 16
word clocks during the sweep therefore costs a few trials, not the training.

The data windows are rechecked at the trained strobe with both lower edges
in one trial and both upper edges in the next. When a recheck fails, each
detector is tested alone at its edge with its partner at its trained code,
and only a detector that fails alone moves its edge inwards, one code a trial
until it passes. When a data edge moved, the strobe edges are searched again
from the previous edges, the lower one first, one code outwards while they
pass and by halving inwards when they fail.

For alignment, the logic notes every marker the checker sees during steps 7
to 9. When the marker appeared twice at one bit offset, the gearbox slips the
word boundary by that many bits, one bit a word clock, at once. Otherwise the
logic waits for two markers at one offset. After 15 words the next marker
must sit at offset 0 with no PRBS error in between.

No scan or search tries a trained detector code itself, so a code inside a
window that fails on its own (a pulse missed or added there and nowhere
else) would otherwise be trained on. A detector trial with all four
detectors at their trained codes therefore starts with the alignment and
runs beside it. Both pairs must pass it by the pair rule before the lane is
trained. When alignment ends first, the logic waits for the trial. A trial
that fails is run once more at the same codes, because a burst of errors can
fail a good code once, and the retry takes another 23 word clocks. When a
pair fails the retry as well, training stops with step 10 and cause 13, and
the failing codes register names both detectors of the pair that failed the
retry, because the pair rule cannot say which one failed. A code that fails
every trial therefore never reaches ``TRAINED``. The same trial, and its
retry, run when alignment is repeated after BIST.

Special cases
-------------

.. list-table:: Causes in the status register
   :header-rows: 1
   :widths: 8 60

   * - Cause
     - Meaning
   * - 1
     - the time-out of 2,048 word clocks expired during the failing step
   * - 2
     - a detector had no passing coarse code, after its rescan
   * - 3
     - a detector window edge was not found (its window reaches code 0 or 63)
   * - 4
     - a detector window is narrower than the floor
   * - 5
     - no run of error-free coarse strobe codes has an erroring code on each
       side and passes a full trial at its centre
   * - 6
     - a strobe edge was not found when searched again
   * - 7
     - a data window fell under the floor at the trained strobe
   * - 8
     - no marker was seen within 48 word clocks
   * - 9
     - words after the slip held PRBS errors
   * - 10
     - no detector counted a pulse in the whole coarse scan: the TX had not
       started
   * - 11
     - the forwarded word-clock edges over 16 word clocks were not 31 to 33
       after ``TRAINED``
   * - 12
     - the FIFO ran empty or held more than 8 words after ``TRAINED``
   * - 13
     - a detector pair failed the confirming trial at its trained codes
       during alignment, and failed its retry

A received step too weak for any window stops in the coarse detector scan
with cause 2, and a lane with no pulses at all with cause 10. A window narrower than the floor stops after the falling edges
with cause 4, so a received step below 30 mV never trains. A reversed bit
order fails every strobe code and stops with cause 5, so the lane never
reports ``TRAINED`` with wrong words.

The strobe code moves down by at most one code per word clock, because a
larger drop shortens the clock pulses already in the line below what the RX
dividers can count. The ``code_change`` bench shows this at ss: stepping one
code per word clock across the range and back leaves every divider on time,
while a drop from code 127 to 0 in one word slips them. For the same reason
BIST rows alternate direction, and alignment is repeated after BIST.

The words from the sampler to the checker's registered results take 12 to 13
word clocks in the logic bench, whose stand-in gives the lane's demultiplexer
1 to 1.5 ns from the last sampled bit of a byte to its capture. Data trials
and the flush after a slip wait 15, so every word counted was sampled at least 2 word
clocks after its code was set.

Retraining
----------

A code's threshold changes with temperature and with the supply. When the
stack temperature has moved by more than 25 degC, or the RX supply by more
than 2 % since training, you must retrain: return the TX to training mode,
write the training request, and wait for ``TRAINED`` again. The lane carries
no data while it retrains. Every scan starts from cleared maps, so a retrain
finds windows that have moved.

``make retrain`` runs the ``model`` bench at ss to show what a change of
temperature or supply costs without retraining. It measures the threshold tables and the
excursions again at -20 degC and at 0.735 V, trains on those windows with
the corner's own strobe window, and prints the margin that the codes leave
at the corner's 100 degC and 0.665 V windows.

BIST mode
---------

The BIST mode measures an error-count map of the data threshold pair
against the strobe code on a trained lane. Keep the TX in training mode and
write 1 to bit 1 of the control register while the lane is ``TRAINED``. The
sequencer then sweeps a grid of 16 rows and 16 columns in state 13. A row
moves both data detectors from their trained codes by the same offset, and
a column sets the strobe code, while the clock detectors stay at their
trained codes. The reset grid has the offsets -16, -14, ..., 14 codes and
the strobe codes 0, 8, ..., 120. Row 0 is swept upwards in strobe code, row
1 downwards, and so on, so the strobe moves by at most one column between
points and is still lowered by one code a word clock.

Each point is a data trial whose count covers the dwell's words (16 after
reset). As in training, the count starts 15 word clocks after the strobe has
reached its code, so every word counted was sampled at least 2 word clocks
after the codes were written. The checker's errors go into a 4-bit count
that saturates at 15. A point whose data codes fall outside 0 to 63 or whose
strobe code lies above 127 is not measured and reads 15, and so does a
point whose checker delivered fewer words than the dwell.

After the last point the codes return to their trained values in state 14.
When the strobe has reached its code and 13 more word clocks have passed,
word alignment is repeated as in step 10, and the lane returns to
``TRAINED`` with bit 7 of the status register set. Register 0x04 then holds
the word clocks from the end of the sweep to ``TRAINED``. When the
alignment fails, the lane stops in ``TIMEOUT`` with step 10 and the map can
still be read.

Read the map by writing a point address (16 times the row plus the column)
to 0x32 and reading the count from 0x33. The map's read is registered, so
the count at 0x33 follows a new point from the second word clock after it is
written. The address does not depend on the direction in which a row was
swept. The map has no reset, because a sweep writes all 256 points before
it leaves state 13. A reset therefore keeps the counts of an earlier sweep,
and a point that no sweep has written reads as unknown. Read the map only
after a sweep has ended (bit 7 of the status register set, or ``TIMEOUT``
after a sweep).

With the reset grid and dwell a sweep takes about 32 word clocks a point and
8 more for every column step down. With the realignment it took 9,105 to
9,713 word clocks (18 to 19 us) in the logic bench. The sweep is bounded by its grid and is not under the
time-out of 2,048 word clocks, but the repeated alignment is. The grid
and the dwell act at once, so write them before the request. Overrides stay
in force during the sweep, so clear them first.

Training on the model
---------------------

At every corner the ``model`` bench trains on the nominal die's windows and
prints the model's figures at the trained codes. It then trains 8 dies whose
four detectors each carry their own threshold offset, drawn with a fixed
seed at 14.4 mV sigma for the rising detectors and 13.3 mV for the falling
ones, the larger of the offsets that the ``trim`` bench shows at ss and ff.
Each die is trained on its own windows. ``trained`` is 1 only when the nominal die
and every offset die trained, ``train_words`` is the longest training and
``train_margin_mv`` the least voltage margin at the trained codes. A last
training on windows scaled to a received step of 28 mV must end in
``TIMEOUT``. The ``lane`` bench runs the transistor lane with the codes
trained on the nominal windows.

Logic bench
-----------

The bench in ``tb/`` runs in Icarus and checks itself. A lane stand-in
serialises the TX words at 8 Gb/s, delays them by 37 bits and answers every
trial from the window files that ``make logic-windows`` copies from the
model's runs into ``tests/cases/windows``. While a code passes, its detector
fires at every wanted edge. Below its window it also fires on every 32nd bit
and sets its pair's overlap flag. Just above its window it misses every 8th
wanted edge, and from 4 codes above the window it misses them all. The
sampler flips every 8th bit on average while the strobe code or a data
detector code fails, and the demultiplexer delivers each byte and its word
clock 1.25 ns after its last bit, 1 to 1.5 ns in the latency cases.

Cases can give the codes next to a window pattern-dependent faults. On the
two codes above a data window the detector misses the edge that ends a
single bit after a run of 4 or more bits, 1 edge in 16, and on the two codes
below it fires again on the bit after an edge that ends a run of 5 or more
bits, 1 edge in 16, without setting the overlap flag. A clock detector there
misses 1 edge in 16. In the ``one_edge`` cases at tt, ss and ff, every
detector on the two codes above its window misses exactly one wanted edge
per trial (the 40th after ``clr``), and a data detector on the two codes
below its window adds exactly one pulse per trial on the first bit without
an edge after that. These cases must train onto the same codes as the
model cases, no pair trial with a detector on such a code may pass, and at
least one trial must fail on the alternation flag alone. The register case
reads both alternation flags clear after training on a healthy lane. Other
cases silence the TX, move the windows between two trainings, close the eye
on the lowest codes of one data window, and stop the forwarded clock after
``TRAINED``.

The BIST cases run a sweep after training with the reset grid at every
corner, and once at ss with a dwell of 8 words, offsets from -30 codes in
steps of 4 and a strobe step of 9, after a BIST request during training that
must be ignored. Each case reads the whole map through the registers and
compares it with the window files. A point inside both data windows and the
strobe window must read 0, and every other point 15. The stand-in flips
bits at random outside a window, which gave at least 31 errors in 16 words
in these cases, so at a dwell under 16 words such a point must only read
above 0. The cases also check the codes at the lane against the serpentine
order, that every count ended at least 12 word clocks plus the dwell after
the codes last changed, the strobe slew, the step sequence 13, 14, 10, 11,
the status, and the trained codes after the sweep. The stand-in drops one
bit while the codes return, so the words after the sweep carry the marker
at the word boundary only when alignment has been repeated.

The ``bist_margin_map_ss`` case runs the sweep at ss with the reset grid and
dwell while the stand-in answers from the model's margin map instead of the
window files. During the sweep both data detectors fire at every wanted
edge, and the sampler flips every 8th bit on average at a grid point that
``tests/cases/margin_map/ss.txt`` fails (codes between grid points pass).
The stand-in returns to the window files when the codes return. The map
read back must hold 0 at the 109 points that the model passes and a count
above 0 at every other point, and the case checks the steps, the status,
the trained codes and the repeated alignment as the other BIST cases do.
Because the model's timing margin changes from row to row, this map's
strobe edges differ from those of the strobe window file.

Further cases cover the start-up wait, the confirming trial and its retry,
and the soft strobe bounds. In
``ss_windows_settling_from_16_codes_up_at_reset`` the stand-in moves every detector window 16 codes up at the RX reset release,
and the shift decays as exp(-t/35 word clocks), rounded to whole codes, so
it is gone after 121 word clocks. The windows are still 7 codes up at word
clock 26, where the first coarse count started without the wait, and the
case requires them settled at the first coarse count and the lane trained
onto the settled windows' centres. In the stand-in a code below its window
keeps its own count in bound, so the shift records no known fail. With the
wait cut to 20 word clocks in a scratch copy of the RTL, the case still
trained onto the same codes and failed only on the shift at the first count
(run logic_proof). The two ``tt_*_a_pulse_at_its_centre``
cases give a code at a window's centre a toggle that adds one pulse (data
rising detector, code 21) or misses one (clock falling detector, code 25)
per trial, the ``ONCE_AT``-th after ``clr``, while the NRZ latch takes every
pulse. Only the pair rule can see such a code, and neither centre is a
coarse code. Both cases must stop with step 10, cause 13 and the failing
pair named after exactly two confirming trials, and so must
``ss_data_fall_misses_a_pulse_at_its_centre_code_21``. In the three
``*_toggle_burst_of_16_word_clocks_on_the_confirming_trial`` cases (tt, ss
and ff) every toggle misses one pulse in 8 for 16 word clocks from the first
count of the confirming trial, while the NRZ latches take every pulse, so
the first trial fails both pairs' bounds and the words stay clean. Each case
requires that the first trial failed, that a second one ran, and that the
lane trained onto the window centres. Against the RTL without the retry, all
three stopped with step 10 and cause 13, and the four pulse cases after one
trial (run retry_scratch, the ``confirm`` and ``hole`` case groups alone).
The two ``ff_burst_of_16_word_clocks`` cases make the sampler flip about one
bit in 8 for 16 word clocks from the moment the coarse sweep sets code 48
(the lower edge of the ff window of codes 46 to 92) or code 68 (its
middle). Each must fail at least 2 passing coarse codes and still train
onto the window's centre within the bench's limit.

Each case prints ``PASS`` or ``FAIL`` with the review finding it covers, and
every training in a case fails it when it takes more than 1,843 word clocks,
10 % under the time-out. The ``logic`` bench of ``signoff/clune.toml`` runs
every case and prints the failures, the cases, the unknown output bits after
reset and the most word clocks of any training. It runs its case groups in
four Icarus runs side by side. On a shared machine, set ``LOGIC_WORKERS`` to
run fewer of them at a time; each run keeps its cases and their order. ``clune.training.train`` runs
the training case alone on a folder of window files for the model and lane
benches.

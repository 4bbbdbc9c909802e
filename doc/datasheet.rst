CLUNE datasheet
===============

CLUNE is an 8 Gb/s die-to-die data lane for a face-to-face stacked image
sensor, designed at transistor level on the ASAP7 predictive FinFET PDK. Each
lane carries one single-ended data stream across a 25 × 25 µm electrode pair
at 1 µm oxide (about 21 fF), with no via or bump, and forwards a half-rate
clock on its own electrode pair through a path matched to the data. The
design is pre-layout. Every circuit figure in this datasheet comes from the
schematic, and the training figures from the peak-distortion model.

On the TX tier, ``tx_logic`` turns 16-bit words into bytes at 1 GHz, and a
transistor 8:1 tree of latch-and-mux cells, whose last stage runs at half
rate, feeds an inverter-chain plate driver. The 4 GHz clock leaves through a
replica of the last 2:1 cell and an identical plate driver. On the RX tier
each electrode node is held at a bias through a resistor and a triode device,
so an edge on the TX plate arrives as a decaying step. Two current-mirror
threshold detectors, after "Low-Power Receivers for Wireless Capacitive
Coupling Transmission in 3-D-Integrated Massively Parallel CMOS Imager"
(Section II.B), fire on the rising and the falling steps and set and reset a
latch that restores NRZ. The restored clock passes through a 7-bit strobe
delay line into two StrongARM samplers, one on each clock edge, and a 1:8
demultiplexer hands bytes at 1 GHz to ``rx_logic``.

Each detector's threshold is set by a 6-bit code, which offsets the load
mirror's gate from its diode along a resistor string. The threshold therefore
rises with the code on any die, whatever the device mismatch. The coarse
segment where a detector first stops firing at rest takes the diode's gate
from a second, graded tap tree, so the codes there step by about 2.4 to 3 mV
at ss instead of 5 to 10 mV, and a window that starts at that edge is
centred in codes close to its centre in millivolts. ``rx_logic``
finds the four detector codes and the strobe code from the TX's training
stream, aligns the words and reports ``TRAINED``. No signal runs from the RX
back to the TX.

Using the lane
--------------

Both tiers must take their clocks from one system reference. The TX tier's
4 GHz ``clk4g`` and the RX tier's 500 MHz ``ref_clk`` must keep a fixed
frequency ratio, and their phase can be anything. One period of ``ref_clk``
is a word clock, which carries one 16-bit word.

.. list-table:: Connections between the lanes and the logic
   :header-rows: 1
   :widths: 30 30 40

   * - From
     - To
     - Note
   * - ``tx_logic.tx_word[7:0]``
     - ``tx_lane`` ``d0`` to ``d7``
     - bit 0 is sent first
   * - ``tx_lane.clk1g``
     - ``tx_logic.tx_clk``
     - TX word clock, 1 GHz
   * - ``rx_lane`` ``w0`` to ``w7``
     - ``rx_logic.rx_byte[7:0]``
     - ``w0`` is the first bit received
   * - ``rx_lane.clk1g``
     - ``rx_logic.rx_clk``
     - forwarded word clock, 1 GHz
   * - ``rx_logic.thr_data_rise[5:0]``
     - ``rx_lane`` ``tdr0`` to ``tdr5``
     - likewise ``thr_data_fall`` to ``tdf``, ``thr_clk_rise`` to ``tcr``
       and ``thr_clk_fall`` to ``tcf``, bit 0 to pin 0
   * - ``rx_logic.strobe[6:0]``
     - ``rx_lane`` ``s0`` to ``s6``
     - strobe code
   * - ``rx_logic.fwd_reset``
     - ``rx_lane.rst``
     - resets the RX dividers and the toggle stages
   * - ``rx_logic.clr``
     - ``rx_lane.clr``
     - clears both overlap flags
   * - ``rx_lane`` ``overlap_data``, ``overlap_clk`` and ``tog_*``
     - ``rx_logic``, same names
     - overlap flags and detector toggles

To bring the lane up:

1. Hold ``data_mode`` low and release the TX reset (``tx_lane.rst`` and
   ``tx_logic.rst_n``). From then on the TX sends PRBS7 with the marker
   ``16'hFF48`` in one word of every 32.
2. Release the RX reset (``rx_logic.rst_n``) after the TX is running, or
   write 1 to bit 0 of the control register once it is. A request made while
   the TX sends nothing stops in ``TIMEOUT`` with cause 10.
3. Poll the status register until ``trained`` or ``timeout`` is set. On the
   model, training takes 1,518 to 1,550 word clocks (about 3.1 µs), and the
   time-out is 2,048 word clocks.
4. Set ``data_mode`` high. The TX then takes a word from ``data_in`` at each
   ``tx_clk`` edge where ``ready`` is high, and the RX delivers the aligned
   words on ``rx_word`` with ``rx_word_valid``.

While trained, the RX counts the forwarded word-clock edges over every 16 word
clocks and watches its FIFO. If the clock or the FIFO fails, the RX leaves
``TRAINED`` for ``TIMEOUT``, sets the sticky ``lost`` bit and reports cause 11
or 12. The words are invalid until you train again.

A code's threshold moves with temperature and supply. You must retrain when
the stack temperature has moved by more than 25 °C, or the RX supply by more
than 2 %, since the last training. Return the TX to training mode, write the
training request and wait for ``TRAINED``. The lane carries no data while it
retrains. ``doc/training.rst`` describes the sequence, the pass rules and
the failure causes.

You can override any code through its code register. A detector override
takes effect at once. The strobe code is still lowered by at most one code a
word clock, because a larger drop shortens the clock pulses in the line below
what the RX dividers can count, and the words then rotate silently.

Ports
-----

The analog levels are SPICE subcircuits in ``netlist/``. Every reset and
clear is active high, and bit 0 of a code is pin 0.

.. list-table:: ``tx_lane`` (``netlist/tx_lane.spice``)
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Direction
     - Function
   * - ``clk4g``
     - in
     - 4 GHz clock
   * - ``rst``
     - in
     - reset of the TX dividers
   * - ``d0`` to ``d7``
     - in
     - byte from ``tx_logic``, ``d0`` sent first
   * - ``clk1g``
     - out
     - 1 GHz word clock to ``tx_logic``
   * - ``pad_data``, ``pad_clk``
     - out
     - data and clock TX electrodes
   * - ``vdd_tree``
     - supply
     - clock buffers, dividers and the 8:1 tree, from the TX supply (``vdd_tx``)
   * - ``vdd_plate``
     - supply
     - data and clock plate drivers, from the TX supply
   * - ``vss``
     - supply
     - ground

.. list-table:: ``rx_lane`` (``netlist/rx_lane.spice``)
   :header-rows: 1
   :widths: 24 12 64

   * - Pin
     - Direction
     - Function
   * - ``rx_data``, ``rx_clk``
     - in
     - data and clock RX electrodes
   * - ``tdr0`` to ``tdr5``, ``tdf0`` to ``tdf5``
     - in
     - codes of the data pair's rising and falling detectors
   * - ``tcr0`` to ``tcr5``, ``tcf0`` to ``tcf5``
     - in
     - codes of the clock pair's rising and falling detectors
   * - ``s0`` to ``s6``
     - in
     - strobe code
   * - ``rst``
     - in
     - reset of the RX dividers and the four toggle stages
   * - ``clr``
     - in
     - clear of both overlap flags
   * - ``w0`` to ``w7``
     - out
     - received byte, ``w0`` received first
   * - ``clk1g``
     - out
     - forwarded 1 GHz word clock
   * - ``overlap_data``, ``overlap_clk``
     - out
     - sticky flags, set when set and reset of an NRZ latch overlap
   * - ``tog_data_rise``, ``tog_data_fall``, ``tog_clk_rise``,
       ``tog_clk_fall``
     - out
     - detector toggles, one change of state a detector pulse
   * - ``vdd_det``
     - supply
     - both bias cells and the four detectors, from the RX supply (``vdd_rx``)
   * - ``vdd_count``
     - supply
     - pulse stretchers, buffers and dividers of the four detector toggles, from the RX supply
   * - ``vdd_latch``
     - supply
     - both NRZ latches, the samplers, their SR latches and the retiming latch, from the RX supply
   * - ``vdd_strobe``
     - supply
     - strobe delay line and its buffer, from the RX supply
   * - ``vdd_demux``
     - supply
     - RX word-clock dividers and the 1:8 demultiplexer, from the RX supply
   * - ``vss``
     - supply
     - ground

.. list-table:: ``tx_logic`` (``rtl/tx_logic.sv``)
   :header-rows: 1
   :widths: 24 12 64

   * - Port
     - Width
     - Function
   * - ``tx_clk``
     - 1
     - TX word clock, 1 GHz
   * - ``rst_n``
     - 1
     - asynchronous reset, active low
   * - ``data_mode``
     - 1
     - low for training, high for data, synchronised inside
   * - ``data_in``
     - 16
     - data word, taken at the ``tx_clk`` edge where ``ready`` is high
   * - ``ready``
     - 1
     - high in alternate ``tx_clk`` cycles
   * - ``tx_word``
     - 8
     - byte to ``tx_lane``, bit 0 sent first

.. list-table:: ``rx_logic`` (``rtl/rx_logic.sv``)
   :header-rows: 1
   :widths: 36 10 54

   * - Port
     - Width
     - Function
   * - ``ref_clk``
     - 1
     - 500 MHz reference, the word clock of the RX logic
   * - ``rx_clk``
     - 1
     - forwarded word clock from ``rx_lane``, 1 GHz
   * - ``rst_n``
     - 1
     - asynchronous reset, active low, and a training request on release
   * - ``rx_byte``
     - 8
     - byte from ``rx_lane``, bit 0 received first
   * - ``tog_data_rise``, ``tog_data_fall``, ``tog_clk_rise``,
       ``tog_clk_fall``
     - 1 each
     - detector toggles from ``rx_lane``
   * - ``overlap_data``, ``overlap_clk``
     - 1 each
     - overlap flags from ``rx_lane``
   * - ``thr_data_rise``, ``thr_data_fall``, ``thr_clk_rise``,
       ``thr_clk_fall``
     - 6 each
     - detector codes to ``rx_lane``
   * - ``strobe``
     - 7
     - strobe code to ``rx_lane``
   * - ``clr``, ``fwd_reset``
     - 1 each
     - overlap clear and RX divider reset to ``rx_lane``
   * - ``bus_address``, ``bus_write_data``, ``bus_write``
     - 8, 16, 1
     - register bus, writes in ``ref_clk``
   * - ``bus_read_data``
     - 16
     - read data, registered one ``ref_clk`` after the address
   * - ``rx_word``, ``rx_word_valid``
     - 16, 1
     - aligned received words
   * - ``trained``, ``timed_out``
     - 1 each
     - status

Registers
---------

The register block sits in ``rx_logic`` on ``ref_clk``. Addresses that are not
listed read as 0, and 0x80 to 0xFF are kept for the BIST error map. The five
code and edge registers run in the order data rise, data fall, clock rise,
clock fall, strobe.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Address
     - Name
     - Content
   * - 0x00
     - control
     - bit 0: write 1 to start training
   * - 0x01
     - status
     - bits 3:0 state (1 to 10 the training steps, 11 ``TRAINED``, 12
       ``TIMEOUT``), 4 trained, 5 timeout, 6 lost (cleared by a training
       request), 11:8 failing step, 15:12 cause
   * - 0x02
     - failing codes
     - bits 4:0, one for each code
   * - 0x03
     - floor
     - bits 5:0, least window width in codes (12 after reset)
   * - 0x04
     - training words
     - bits 11:0, word clocks from the start to ``TRAINED`` or ``TIMEOUT``
   * - 0x10 to 0x14
     - codes
     - bits 6:0 trained code (read only), 14:8 override code, 15 override
       enable
   * - 0x18 to 0x1C
     - edges
     - bits 6:0 lower window edge, 14:8 upper window edge, 15 both found
   * - 0x20 to 0x23
     - counts
     - bits 9:0, last trial's pulse count of each detector
   * - 0x24
     - clock edges
     - bits 9:0, last trial's forwarded word-clock edges
   * - 0x25
     - errors
     - bits 8:0, last trial's PRBS errors, or those of the last coarse
       strobe code
   * - 0x26
     - trial
     - bits 4:0 words checked, 6:5 overlap flags (data, clock), 8:7
       alternation flags (data, clock)

Operating conditions
--------------------

The lane is specified at 0.7 V ±5 %, from -20 to 100 °C, with ideal passives
that spread by ±10 %. Every device carries 15 mV (one sigma) of threshold
mismatch in the mismatch benches, and each local net carries 0.15 fF. The
specification's corners are below. ``cc_scale`` scales the electrode
coupling capacitor, ``c_scale`` the other capacitors and ``r_scale`` the
resistors.

.. list-table:: Corners
   :header-rows: 1
   :widths: 12 14 14 16 14 14 14

   * - Corner
     - Process
     - Supply
     - Temperature
     - ``cc_scale``
     - ``c_scale``
     - ``r_scale``
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - 1.0
     - 1.0
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 100 °C
     - 0.9
     - 1.1
     - 1.1
   * - ff
     - ff
     - 0.735 V
     - -20 °C
     - 1.1
     - 0.9
     - 0.9

.. list-table:: Clocks
   :header-rows: 1
   :widths: 30 20 50

   * - Clock
     - Frequency
     - Use
   * - ``clk4g``
     - 4 GHz
     - TX serializer, forwarded at half rate
   * - ``ref_clk``
     - 500 MHz
     - RX logic, one 16-bit word a cycle
   * - line rate
     - 8 Gb/s
     - 125 ps a bit

Channel
-------

The channel is a capacitor network modelled by the project
(``benches/channel.spice``). The electrodes sit in a row A, data, B, clock,
C, where A, B and C are aggressor plates, each driven by a separate PRBS on
the lane's bit grid. Each electrode couples 21 fF to its RX node and carries
56 fF of electrode and ESD load on the TX side and 59 fF on the RX side, to
which the receivers add about 1 fF. Each neighbouring plate couples 1.5 fF
to the RX node.

.. list-table:: Channel loss (``pulse`` bench, run P, schematic)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Flat divider, settled step over the plate swing
     - 0.250 (-12.0 dB)
     - 0.214 (-13.4 dB)
     - 0.288 (-10.8 dB)
   * - Received peak over the plate swing
     - 0.192 (-14.3 dB)
     - 0.158 (-16.0 dB)
     - 0.227 (-12.9 dB)
   * - Received peak, one plate edge
     - 134 mV
     - 105 mV
     - 167 mV
   * - RX node load, electrode, ESD and receivers
     - 60.1 fF
     - 66.0 fF
     - 54.3 fF
   * - Receiver input capacitance, bias and detector pair
     - 1.14 fF
     - 1.10 fF
     - 1.21 fF

The capacitances are read by an AC analysis at 40 GHz, where the bias line's
hold capacitor no longer shows through the hold path.

.. figure:: img/channel_pulse.png

   The RX data node after one plate edge at tt (``pulse`` bench, run P).

Results
-------

Every figure names the run that made it. Transient lanes of about 300 bits
prove no low error rate, and ngspice's devices are silent in transient, so
the only error rate given is the model's estimate.

.. list-table:: Runs
   :header-rows: 1
   :widths: 6 54 40

   * - Run
     - Command
     - Cells
   * - U
     - ``.ci/run`` on a clean clone of commit 0fc9fc1, a sign-off run
       (every bench at every corner of its rows, and all four faults), which
       ended ``SIGNOFF PASS``
     - as in this tree
   * - T
     - ``.ci/run`` on a clean clone of commit 774f83b (every bench at every
       corner of its rows)
     - as in this tree, before the confirming trial's retry
   * - S
     - ``.ci/run`` on a clean clone of commit f913e6d
     - before the graded tap trees and the training's start-up wait
   * - P
     - ``signoff sim signoff/clune.toml pulse --corner C``
     - before the bias hold went from 2 to 8 pF, the falling detector's local
       supply and the pulse stretchers
   * - B
     - ``signoff sim`` of the ``tx`` and ``delay`` benches at each corner,
       and of ``tx`` at ss and -20 °C
     - the cells these benches use have not changed since
   * - C
     - ``make code-change`` at ss and ff
     - the cells this bench uses have not changed since
   * - E
     - ``signoff sim signoff/clune.toml lane --corner C`` at tt, ss and ff,
       with ``MODEL_WORKERS=1`` and ``CLUNE_SPICE_STORE=off``
     - as in this tree

Specification rows
~~~~~~~~~~~~~~~~~~

"Not read" marks a figure that its run made but that was not read from it,
and "not recorded" a row whose figure no recorded run gives. Rows without
a corner in their limit hold at all three corners.

.. list-table::
   :header-rows: 1
   :widths: 26 18 12 12 12 10 10

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - PRBS7 errors after training, both aggressors switching
     - 0 bits
     - 0
     - 0
     - 0
     - schematic
     - T
   * - Bits compared
     - at least 254
     - 304
     - 304
     - 304
     - schematic
     - T
   * - Eye width at the sampler input
     - at least 0.55 UI at ss
     - 0.934 UI
     - 0.861 UI
     - 0.951 UI
     - schematic
     - T
   * - Eye agreement, model against transistors
     - at most 20 %
     - 3.3 %
     - 0.9 %
     - 1.5 %
     - both
     - T
   * - Lane energy, IP supplies
     - at most 0.8 pJ/bit at tt (0.5 stretch)
     - 0.139 pJ/bit
     - 0.109 pJ/bit
     - 0.186 pJ/bit
     - schematic
     - T
   * - Sampling margin, strobe edge to the nearest data crossing
     - at least 31.25 ps
     - 53.9 ps
     - 49.6 ps
     - 56.1 ps
     - schematic
     - T
   * - Lowest threshold at or above 0 mV
     - at most 30 mV
     - 10.6 mV
     - 12.8 mV
     - 10.7 mV
     - schematic
     - T
   * - Highest threshold, the lower of the pair
     - at least 90 mV
     - 246.0 mV
     - 214.1 mV
     - 264.3 mV
     - schematic
     - T
   * - Largest threshold step, 30 to 90 mV
     - at most 8 mV
     - 6.0 mV
     - 5.4 mV
     - 6.5 mV
     - schematic
     - T
   * - Threshold monotonic, and toggles missed against pulses
     - 1, and 0
     - 1, and 0
     - 1, and 0
     - 1, and 0
     - schematic
     - S
   * - Residual after trim to 60 mV, 20 seeds
     - at most 15 mV
     - 1.96 mV
     - 2.14 mV
     - 1.68 mV
     - schematic
     - T
   * - Largest step under mismatch, swept seeds
     - at most 8 mV
     - 5.98 mV
     - 5.70 mV
     - 7.03 mV
     - schematic
     - T
   * - Monotonic under mismatch, swept seeds
     - 1
     - 1
     - 1
     - 1
     - schematic
     - S
   * - Span margin against the model's need, worst seed
     - at least 0 mV
     - 4.90 mV
     - 0.27 mV
     - 11.8 mV
     - schematic
     - T
   * - Span margin with the chain three sigma weak or strong
     - at least 0 mV at ss and ff
     - not run
     - 3.05 mV
     - 4.01 mV
     - schematic
     - T
   * - Strobe step
     - at most 5 ps at ss
     - 3.6 ps
     - 3.9 ps
     - 4.1 ps
     - schematic
     - B, S
   * - Strobe range, codes 0 to 127
     - at least 125 ps at ff
     - 301 ps
     - 385 ps
     - 255 ps
     - schematic
     - B, S
   * - Plate edge, 10 to 90 %
     - at most 15 ps at ss
     - 8.7 ps
     - 12.6 ps
     - 6.4 ps
     - schematic
     - B, S
   * - Every die trained, nominal and 8 with offsets
     - 1
     - 1
     - 1
     - 1
     - model
     - S
   * - Longest training, every die
     - at most 2,048 word clocks
     - 1,520
     - 1,584
     - 1,552
     - model
     - T, final_model_ff at ff
   * - Least margin at the trained codes, every die
     - at least 25 mV
     - 37.4 mV
     - 26.9 mV
     - 52.5 mV
     - model
     - T, final_model_ff at ff
   * - Received step of 28 mV ends in ``TIMEOUT``
     - 1
     - 1
     - 1
     - 1
     - model
     - S

The TX also ran at ss and -20 °C with no error at the plate (run S). The
strobe and plate rows at tt are from run B, and those at ss and ff from run
S, on the same cells.

The training margin holds at tt, ss and ff. At ss the worst of the 8 offset
dies keeps 26.9 mV at its trained codes (die 5), and the nominal die
28.6 mV against 29.2 mV at its best codes, because the graded tap trees
step the codes next to each detector's rest-firing edge by about 2.4 to
3 mV (runs T and U). At ff every die keeps at least 52.5 mV (run U, and
run ``final_model_ff`` before it). In run U the bias hold fault took the
row to 21.74 mV at tt and -2.24 mV at ss, where the nominal die ended in
``TIMEOUT``, so the fault is caught. The
model's offset dies shift the nominal threshold table in
millivolts, and a real die's rest-firing edge moves in code, so this figure
can be optimistic for a real die (``signoff/pending``).

The logic bench's rows (failures, cases and unknown outputs after reset, held
at tt) are not recorded in a result table. Run retry_logic gave 149 cases,
no failure and no unknown output after reset, and the most word clocks that
a training took is 1,840, in the recheck case, with the start-up wait of 160
(``doc/training.rst``). The cases below cover the start-up wait, the
confirming trial and its retry, and the strobe retests (run retry_logic,
Icarus on the RTL against the model's window files). A confirming trial that
fails is run once more, and only a second failure stops training with
cause 13.

.. list-table:: Logic bench cases of the start-up and the confirming trials
   :header-rows: 1
   :widths: 46 34 20

   * - Case
     - Result
     - Word clocks
   * - ss windows 16 codes up at reset, settling like the bias hold
     - trains on the settled centres
     - 1,552
   * - data rise adds a pulse at its centre code 21 (tt)
     - ``TIMEOUT``, step 10, cause 13, pair named, after the retry
     - 1,530
   * - clock fall misses a pulse at its centre code 25 (tt)
     - ``TIMEOUT``, step 10, cause 13, pair named, after the retry
     - 1,530
   * - data fall misses a pulse at its centre code 21 (ss)
     - ``TIMEOUT``, step 10, cause 13, pair named, after the retry
     - 1,562
   * - 16 word clocks of missed toggle pulses on the confirming trial (tt)
     - first trial fails, the retry passes, trains on the centres
     - 1,531
   * - the same at ss
     - first trial fails, the retry passes, trains on the centres
     - 1,563
   * - the same at ff
     - first trial fails, the retry passes, trains on the centres
     - 1,522
   * - 16 word clocks of errors at the ff strobe window's lower edge
     - trains on the centre
     - 1,712
   * - 16 word clocks of errors in the ff strobe window's middle
     - trains on the centre
     - 1,776

The power-up case of the ``detector`` bench gave 117 word clocks at ss in
run T, with the graded tap trees, under the 160 of the wait.

Both logic tops pass the stock OpenROAD flow on ASAP7 with every flow row
met (run retry_flow, the flow's final reports on the routed layout). The
worst setup slack is 0.026 ns (``rx_logic``), on the half-cycle path from a
partner sample to its alternation flag, and the worst hold slack 0.019 ns
(``rx_logic``), both over the slow and fast libraries with the 5 % derate,
and detailed route ends with no violation. ``rx_logic`` has 21,278 cells
after routing, without fill and taps, and ``tx_logic`` 224.

Lane and model
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 36 15 15 15 10 9

   * - Figure
     - tt
     - ss
     - ff
     - Source
     - Run
   * - Trained codes: data rise, data fall, clock rise, clock fall, strobe
     - 21, 26, 20, 25, 54
     - 15, 21, 15, 20, 37
     - 24, 33, 23, 32, 69
     - model
     - S
   * - Capture margin at 2 GHz and at 1 GHz
     - 111, 239 ps
     - 102, 233 ps
     - 114, 242 ps
     - schematic
     - S
   * - Model eye at the trained codes
     - 0.902 UI
     - 0.845 UI
     - 0.938 UI
     - model
     - S
   * - Model sampling margin at the trained codes
     - 53.0 ps
     - 47.5 ps
     - 55.9 ps
     - model
     - S
   * - Nominal die, margin at the trained and at the best codes
     - 36.7, 43.1 mV
     - 24.0, 29.0 mV
     - 49.2, 59.1 mV
     - model
     - S
   * - Rise and fall detector delay at an 85 mV pulse
     - 17.8, 13.7 ps
     - 23.4, 18.7 ps
     - 13.8, 10.2 ps
     - schematic
     - S
   * - Node time constant
     - 31.9 ps
     - 39.1 ps
     - 26.2 ps
     - schematic
     - S
   * - Strobe line duty error
     - 2.9 ps
     - 4.8 ps
     - 2.6 ps
     - schematic
     - B
   * - Divider slips, strobe stepped one code a word clock
     -
     - 0
     - 0
     - schematic
     - C
   * - Divider slips, strobe dropped from 127 to 0 in one word
     -
     - 2
     - 0
     - schematic
     - C

The lane's sampling margin is taken from the raw strobe edge, and the
model's from the sampler's decision point, 7 to 9 ps after it. At tt, run S
gives a model BER estimate of 10^-281, with 230 µV rms of voltage noise from
a ``.noise`` run of the front end and an assumed 1 ps rms of random jitter on
each of the data and clock paths. An earlier model run, before training, the
wander bound and the 8 pF hold, estimated 10^-246 at ss and 10^-311 at ff.

With both neighbours switching against every data edge at ss, the data
detectors ran clean on transistors one code above the model's upper window
edges, so the model's upper edges are 0.5 to 3.8 mV on the safe side there
(``doc/aligned_aggressors.rst``).

.. figure:: img/eye_tt.png

   The eye at the sampler input at tt over 172 UI, folded on the strobe
   edges. It was drawn from a lane run at tt before the training logic set
   the codes, not from run S.

.. figure:: img/training_tt.png

   The training trace at tt on the nominal die's windows: the five codes and
   each trial's counts against word clocks. It was drawn from an earlier
   model run at tt, and its 61 trials end near 1,780 word clocks, against
   1,518 for the nominal die in run S.

Energy
~~~~~~

Each block group of the lane draws its supply through its own port of
``tx_lane`` or ``rx_lane``, and the lane bench feeds every port through a
0 V source from the TX or RX supply. The bench prints each group's energy per
bit over the compared bits as ``energy_GROUP_pj`` beside the lane's
``energy_pj``, which still counts both IP supplies whole. It fails when the
groups and the two supplies differ by more than 1 %. The bench's own sources
(aggressor drivers, data, clock, reset and code sources) are left out of both.

The pulse stretchers, buffers and dividers that turn each detector pulse into
a toggle for the training counters are fed on their own port (``vdd_count``)
and printed as their own figure. They serve only the detectors' count path,
so they are charged to the detectors' line of the budget. They toggle on
every detector pulse in data mode too.

.. list-table:: Energy by block group (``lane`` bench, run E, schematic)
   :header-rows: 1
   :widths: 31 19 14 12 12 12

   * - Block group
     - Figure
     - Budget at tt
     - tt
     - ss
     - ff
   * - TX clock buffers, dividers and 8:1 tree
     - ``energy_tree_pj``
     - 0.25 pJ/bit
     - 0.0076 pJ/bit
     - 0.0067 pJ/bit
     - 0.0094 pJ/bit
   * - Data and clock plate drivers
     - ``energy_plate_pj``
     - 0.06 pJ/bit
     - 0.0495 pJ/bit
     - 0.0446 pJ/bit
     - 0.0570 pJ/bit
   * - Two bias cells and four detectors
     - ``energy_det_pj``
     - 0.10 pJ/bit with the toggles
     - 0.0139 pJ/bit
     - 0.0112 pJ/bit
     - 0.0181 pJ/bit
   * - Detector toggles
     - ``energy_count_pj``
     - in the line above
     - 0.0077 pJ/bit
     - 0.0069 pJ/bit
     - 0.0092 pJ/bit
   * - NRZ latches, samplers, SR latches and retiming latch
     - ``energy_latch_pj``
     - 0.06 pJ/bit
     - 0.0027 pJ/bit
     - 0.0023 pJ/bit
     - 0.0032 pJ/bit
   * - Strobe delay line and its buffer
     - ``energy_strobe_pj``
     - 0.08 pJ/bit
     - 0.0562 pJ/bit
     - 0.0358 pJ/bit
     - 0.0872 pJ/bit
   * - RX word-clock dividers and demultiplexer
     - ``energy_demux_pj``
     - 0.15 pJ/bit
     - 0.0012 pJ/bit
     - 0.0011 pJ/bit
     - 0.0014 pJ/bit
   * - Reserve
     -
     - 0.10 pJ/bit
     -
     -
     -
   * - Lane, both IP supplies
     - ``energy_pj``
     - 0.80 pJ/bit
     - 0.1389 pJ/bit
     - 0.1085 pJ/bit
     - 0.1855 pJ/bit

At every corner the groups add up to the IP supplies to better than 0.01 %.
The plate drivers and the strobe line take most of the lane's energy, and
both stay inside their lines at tt. The strobe line moves more with the
corner than the other groups, and at ff it draws more than its tt line. Its
switched loads follow the trained strobe code, which was 37 at ss, 54 at tt
and 69 at ff. On its own bench the line without its buffer drew 0.061 pJ/bit
at tt, averaged over all 128 codes (run B).

Trim yield
~~~~~~~~~~

The ``trim`` bench draws 15 mV of threshold offset on every device of the RX
front end for each of 20 fixed seeds, trims each detector to the code nearest
60 mV and sweeps all 64 codes on the first 3 seeds. The yield figures give
the worst seed beside the mean less 4 sigma over the seeds.

.. list-table:: Trim yield (run S, schematic)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, worst seed (mean less 4 sigma)
     - tt
     - ss
     - ff
   * - Residual after trim to 60 mV, at most 15 mV
     - 1.52 mV
     - 1.33 mV
     - 1.61 mV
   * - Step margin, 8 mV less the largest step, at least 0 mV
     - 2.43 (2.11) mV
     - 2.61 (1.28) mV
     - 0.80 (-0.10) mV
   * - Span margin against the need, at least 0 mV
     - 33.7 (-69.1) mV
     - 0.03 (-95.8) mV
     - 42.3 (-86.8) mV
   * - Offset sigma at the RX node, rise and fall
     - 12.8, 13.2 mV
     - 10.5, 13.0 mV
     - 14.4, 13.7 mV
   * - Worst offset at the RX node
     - 42.9 mV
     - 33.1 mV
     - 50.8 mV
   * - Span margin with the chain three sigma weak or strong
     - not run
     - 2.56 mV
     - 7.15 mV

The step margin's sigma comes from 3 swept seeds, so it is a rough one, and
at ff its mean less 4 sigma is just below zero. The span margin's spread is
mostly that of code 0, which lies anywhere from about 20 mV to below the
largest opposite pulse, so its 4-sigma figure lies far below the worst seed
and says little about the yield. At ss the worst seed clears the need by only
0.03 mV (code 0 of the rising detector of seed 13 at 19.9 mV).

Doubled wire loads
------------------

No analog layout exists, so every wire load of the detector pair's local
nets (``rx_bias``, ``det_rise``, ``det_fall`` and ``nrz_latch``, 90 loads)
is doubled in its place with ``--at wire_scale_det=2``.
``doc/doubled_loads.rst`` gives every figure with its run. The main moves
are below, all from the schematic unless marked as the model's.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - 1x
     - 2x
     - Run
   * - Threshold step in 30 to 90 mV at ss (at most 8 mV)
     - 5.2 mV
     - 10.0 mV
     - ``detector``, ``wire_detector_*_ss``
   * - Rising and falling delay at ss
     - 23.8, 18.8 ps (23.4, 18.7 ps in run S)
     - 28.6, 22.6 ps
     - ``detector``, ``wire_detector_*_ss``
   * - Nominal die's margin at its trained codes, ss (model)
     - 24.0 mV
     - 19.9 mV
     - ``model``, sign-off run and ``wire_model_2x_ss_b``
   * - Lane at ss on its trained codes: errors, eye width
     - 0 in 304 bits, 0.861 UI
     - 0 in 296 bits, 0.765 UI
     - ``lane`` and ``lane_wire2x``, run U
   * - Trim at tt and ff: worst residual and step on the swept seeds
     - 1.52, 5.57 mV; 1.61, 7.20 mV
     - 2.92, 6.72 mV; 2.06, 7.78 mV
     - ``trim``, run S, ``wire2x_trim_tt`` and ``wire2x_trim_ff``
   * - Trim at ss: worst residual, step and span margin
     - 1.33, 5.39, 0.03 mV
     - 1.34, 38.3, -11.0 mV
     - ``trim``, run S and ``wire2x_trim_ss``
   * - Least training margin of 9 dies at ff (model)
     - 46.1 mV
     - 43.6 mV
     - ``model``, ``wire2x_model_ff_1x`` and ``wire2x_model_ff``

The lane's eye with doubled loads meets the stretch row's 0.45 UI. The
threshold step at ss does not meet 8 mV with doubled loads, because every
threshold moves away from zero and the gap next to the last code that fires
at rest widens into the 30 to 90 mV range. The trim at ss with doubled loads
misses its step and span rows, and its rising detector's offset sigma grows
to 29.3 mV, which has not been explained. The 2x runs at tt and ff and the
detector and model runs at ss came before the falling detector's local
supply, and the 2x trim at ss after it.

Supply step
-----------

The falling detector's input, its bias copy and its string feed sit on a
local supply behind 1 kohm and an 8 pF MOS capacitor, about 31 mV below the
RX supply at ss, and its gate follows the bias copy through 50 kohm. A supply
step therefore reaches the input's source and its gate bias alike. The
``detector`` bench steps the RX supply by 35 mV with a 100 ps edge, with each
data detector at its trained code, and reads the threshold 1, 5 and 20 ns
later (``doc/supply_step.rst``). At ss, with the data codes 15 and 21 (run
``supply_a2``, schematic), the largest shift of either detector is 2.77 mV,
and no step fires a detector. At ss and -20 degC it is 2.27 mV (run
``supply_a2_cold``). In run S, with the pulse stretchers and the new overlap
flag as well, it is 2.56 mV at ss, and no step fires a detector. Before the local supply, the falling detector moved by
+39.6 mV 1 ns after a step down at ss, and a step up fired it with no pulse.

Power-up
--------

``rx_bias`` charges its bias line, the 8 pF hold, through 30 kohm against
its 12-fin diode, and both detectors take their string current from that
line, so every threshold moves until the hold has settled. Training starts at
reset release with the coarse codes 0, 4, 8 and 12. At ss the ``detector``
bench therefore starts its own fixture (plate driver, channel, ``rx_bias``,
both detectors and the NRZ latch) with every node at 0 V and the supply
rising in 1 ns, and takes the end of that edge as reset release. Each
detector is followed at the first coarse code that training can pass, which
is the lowest code of 0, 4, 8 and so on that is quiet at rest once settled
(a code that fires at rest has a negative threshold). The bench records the
bias line and reads the threshold off it through threshold searches with the
line held at ten offsets from +1 to -16 mV of its rest value. The figure is
the time after which the threshold stays within 1 mV of its settled value, in
word clocks of 2 ns, rounded up.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (schematic)
     - ss
     - ss, -20 degC
   * - First coarse code quiet at rest, rise and fall
     - 4, 12
     - 8, 12
   * - Rising detector settled (``powerup_rise_words``)
     - 125 word clocks (249 ns)
     - 108 word clocks (215 ns)
   * - Falling detector settled (``powerup_fall_words``)
     - 110 word clocks (220 ns)
     - 95 word clocks (189 ns)
   * - Later of the two (``powerup_words``)
     - 125 word clocks
     - 108 word clocks

The figures are from runs ``powerup_det_ss`` and ``powerup_det_ss_cold``
(``signoff sim signoff/clune.toml detector --corner ss`` with
``CLUNE_SPICE_STORE=off``, the second with ``--at temp=-20``). The wait that
training needs after reset must cover the later figure, and 160 word clocks
cover both, by 35 word clocks at ss. The rising detector settles last at
both, because at ss its threshold moves by about 1.25 mV for each millivolt
of bias line, against 0.5 mV for the falling one. The searches step by
about 0.25 mV, so each figure is known to about 2 word clocks. The threshold
is read as a function of the bias line alone, because every other node that
sets it settles within about 10 ns, while the line's last millivolts have a
time constant of about 30 ns. The case adds about 3.3 CPU-minutes to the
bench at ss, 141 s for the run from power-up and 58 s for the 20 held
searches, which take 2.4 minutes on the bench's 2 workers. The whole bench took 13.3 CPU-minutes in
``powerup_det_ss``, against 10.2 in ``powerup_before_ss`` on the same tree
without the case.

BIST margin map
---------------

The BIST mode sweeps the data threshold pair (an offset from -16 to +14
codes in steps of 2, applied to both data codes) against the strobe code
(0 to 120 in steps of 8), and stores a 4-bit error count for each of the
256 points (``doc/training.rst``). The ``margin_map`` bench evaluates the
same grid on the model around the trained point at every corner
(``make margin-map``, ``doc/margin_map.rst``).

.. figure:: img/margin_map_ss.png

   The model's margin map at ss, from ``make margin-map``.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure (model)
     - tt
     - ss
     - ff
   * - Passing points of 256
     - 183
     - 109
     - 222
   * - Passing strobe codes through the trained point
     - 36 to 72
     - 24 to 50
     - 47 to 91

A point passes when its voltage margin is positive and its timing margin is
at least 2.4 ps, the largest difference between the model and the
transistor lane in eye width and sampling margin together (the lane benches
of the ``.ci/run`` of commit d93daa6). These figures come from the model, in
the ``margin_map`` bench's runs ``mapguard_map_tt``, ``mapguard_map_ss`` and
``mapguard_map_ff``. A transistor cross-check at ss ran the lane at five
points of the map for 144 bits each (run ``mapguard_check_ss``, schematic).
It made errors only at strobe code 51 (4 errors), which the map fails, and
ran clean at offset +10, which the map fails on voltage. The lower edges of
the map and the corners tt and ff have no transistor check.

The ``logic`` bench runs the BIST mode against the ss map as well
(``bist_margin_map_ss``). Its lane stand-in errs at exactly the points that
the map fails, and the error-count map read back through the registers must
be zero at the 109 passing points and non-zero at the others (run
``bistmap_logic``, 140 cases, no failure). The tt and ff maps have no such
case.

Crossed corners
---------------

With the string trim, the detector, model and lane benches ran at all four
crossings of the specification's ranges: ss at -20 degC, ff at 100 degC and
0.665 V, and each process corner with the passives at the opposite end. The
detector met every row at each (runs ``cross_detector_slow_cold3``,
``cross_detector_fast_hot_low``, ``detector_slow_fast_passives`` and
``detector_fast_slow_passives``). The model trained every die at each, and
its least margin at the trained codes was 20.7 mV at ss and -20 degC
(``cross_model_slow_cold``, with the offset dies drawn at the earlier
23.3 mV falling sigma), 34.6 mV at ff, 100 degC and 0.665 V, and
36.0 and 30.0 mV at the two passives crossings. The transistor lane trained
its own codes at each crossing and counted no error in 304 bits, with eyes
of 0.894 to 0.935 UI and sampling margins of 51.2 to 54.3 ps (runs
``lane_slow_cold``, ``lane_fast_hot_low``, ``lane_slow_fast_passives`` and
``lane_fast_slow_passives``, schematic). What failed at the crossings is the
training margin at ss and -20 degC and the falling detector's supply-step
shift. Those runs came before the falling detector's local supply, the pulse
stretchers, the overlap flag's new stack and the graded tap trees.
``README.md`` gives the crossing table.

What was not run
----------------

No layout exists, so no figure comes from an extracted netlist. The trim
bench with doubled wire loads ran at tt and ff before the falling detector's
local supply, and at ss after it (``doc/doubled_loads.rst``). The supply-step case runs at
ss only in CI, and has figures at the two crossings that start from ss and
at ff, 100 degC and 0.665 V, all of them before the local supply. With the
local supply it has run at ss and at ss and -20 degC. The margin map
bench is not part of CI (``make margin-map``). ``make retrain`` has not
run with the 8 pF hold (with the 2 pF hold, codes trained at -20 °C left
12.5 mV at 100 °C, and codes trained at 0.735 V left 20.6 mV at 0.665 V).
The code change bench has not run at tt. The power-up case runs at ss only,
and has a figure at ss and -20 degC. No slower supply edge than 1 ns has
been run, nor a power-up at tt or ff.

The rows and parts below stay open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Status
   * - ``training_margin_slow_cold``
     - at ss and -20 degC it failed (20.7 mV against 25 mV,
       ``cross_model_slow_cold``) in a run that predates the local supply,
       the pulse stretchers and the graded tap trees. It has not been run on
       the present circuit.
   * - ``fall_offset``
     - on the graded tap trees the falling detector's offset sigma is still
       the larger at ss, by 2.9 mV, and at tt, by 1.4 mV
   * - ``review_top_jump``
     - with the chain at three sigma, code 55 can fall inside 30 to 90 mV at
       ss, so the jump into the last segment lands in the step window
   * - ``doubled_loads_step``, ``doubled_loads_training``,
       ``doubled_loads_trim``
     - with doubled loads the threshold step at ss is 10.0 mV, an offset die
       timed out at ss, and the trim bench at ss misses its step (38.3 mV)
       and span (-11.0 mV) rows
   * - ``review_gate_tail``
     - the falling detector's gate, behind 50 kohm, lags the RX node by about
       4 mV at ss after a rising edge, and the model does not carry it
   * - ``review_offset_die_shape``
     - the model's offset dies shift the nominal threshold table in mV,
       while a real die's rest-firing edge moves in code
   * - ``review_stores``
     - the ngspice run store and the flow's report store are still in place
   * - ``review_crossing_fixtures``
     - the crossing figures predate the local supply, the stretchers and the
       graded tap trees
   * - ``ci_time``
     - the whole ``.ci/run`` takes 123.4 minutes and 839 CPU-minutes on
       8 cores, against an aim of 30 minutes and about 200 CPU-minutes

# CLUNE

CLUNE is an 8 Gb/s capacitively coupled die-to-die data lane for a stacked
image sensor, designed at transistor level on the ASAP7 predictive FinFET kit
(0.7 V ±5 %, −20 to 100 °C). The pixel readout tier sits face to face on its
processing die, and each lane carries its data across one 25 × 25 µm pad
electrode pair at 1 µm oxide, with no via or bump. A half-rate clock is
forwarded on its own electrode pair through a matched path.

The receiver is the current-mirror threshold receiver of "Low-Power Receivers
for Wireless Capacitive Coupling Transmission in 3-D-Integrated Massively
Parallel CMOS Imager" (Section II.B), built as a pair: one detector for rising
edges and one for falling edges, setting and resetting a latch that restores
NRZ. Each detector's threshold is n·UT·ln(X) for a mirror ratio X set by a
6-bit code. The code moves the load mirror's gate against its diode's gate
along a resistor string that carries the bias copy's current: the load's
gate sits on one of 8 coarse taps, and the diode's gate on one of 8 fine
taps of one of two trees. The uniform tree steps the diode's gate one unit
a code. The graded tree serves the coarse segment where the detector first
stops firing at rest (codes 0 to 7 of the rising detector, 8 to 15 of the
falling one), and its taps shrink toward that edge, so the threshold steps
there are about 2.4 to 3 mV at ss instead of 5 to 10 mV. A window that
starts at that edge is then centred in codes within about half a step of its
centre in millivolts. Every code adds gate offset, so the threshold rises
with the code on every die (resistors carry no mismatch, and the taps draw
no current). Each device that sets the threshold (input, load, diode, the
string's feed, and the falling detector's bias copy and reference diode) is
split into 8 to 10 one-fin devices with their own mismatch draws, so each
contributes 15/√8 = 5.3 mV or less, and the bias line's diode is split into
12. The lowest codes fire at rest, which leaves room for an offset of either
sign. The last coarse segment is 3.6 segments long on the rising detector
and 7 on the falling one, so codes 56 to 63 reach about 200 mV and more at
every corner for dies with a large negative offset, with a jump from code 55
to 56 above the 30 to 90 mV window of the trimmed threshold
(`detector` bench).

Each detector output also drives a toggle stage, a `clk_buffer` and a `div2`
reset with the RX dividers, whose output changes state once a detector pulse.
The training logic counts both edges of each toggle, because a detector pulse
of a few tens of picoseconds is no clock for a standard flop. The `detector`
bench drives one front end with these stages through 16 weak pulses of each
direction and counts toggles against pulses.

## Block diagram

```
 TX tier                                                      RX tier
 d0..d7 ──► 8:4 ─► 4:2 ─► 2:1 ─► plate ══╡├══ rx_data ─► det_rise/det_fall ─► nrz_latch ─┬► StrongARM even ─► retime ─┐
 1 Gb/s     ser2 cells (1, 2, 4 GHz)     driver  data pads      ▲ rx_bias   ▲ thr codes              └► StrongARM odd ────────┴► 1:8 demux ─► w0..w7
 clk4g ─► clk_buffer ─► div2 ─► div2                                                                      ▲ strobe          ▲ 2 GHz, 1 GHz
          └──────────► replica ser2 ─► plate ══╡├══ rx_clk ─► det_rise/det_fall ─► nrz_latch ─► strobe delay line ─► clk_buffer ─► div2 ─► div2
                                       driver  clock pads                                       ▲ strobe code
```

| Block | Cell | Function |
|---|---|---|
| Clock buffer | `clk_buffer` | true and complement clock |
| Divider | `div2` | divide by two with reset |
| Serializer | `ser2` | latch-and-mux 2:1, inputs captured at the clock's falling edge |
| Plate driver | `plate_driver` | inverter chain into the TX electrode |
| RX bias | `rx_bias` | bias line and node hold, sets the node time constant |
| Rising detector | `det_rise` | NMOS current-mirror threshold detector |
| Falling detector | `det_fall` | PMOS complement, AC-coupled, on a filtered local supply |
| Pulse stretcher | `pulse_stretch` | widens each detector pulse for its toggle divider |
| NRZ latch | `nrz_latch` | set/reset latch with a sticky overlap flag |
| Delay stage | `delay_stage` | one stage of the 14-stage strobe line, 7-bit code |
| StrongARM | `strongarm` | sampler |
| SR latch | `sr_latch` | holds each sample |
| Retiming latch | `latch_d` | retimes the even stream |
| Demux cell | `demux2` | 1:2 with both outputs launched on the falling edge |

Leaf cells are xschem schematics in `circuits/`. The levels above are
hand-written SPICE in `netlist/`, and the channel fixture is
`benches/channel.spice`.

## Results

Every figure below comes from the schematic (no layout exists) unless it is
marked as the model's, and names its bench in the last column. Each table
says which run made it: the sign-off run of `.ci/run` on a clean clone of
this tree, or `signoff sim signoff/clune.toml BENCH --corner C` on the same
netlists. A transient run of about 300 bits proves no low error rate, and
ngspice's devices are silent in transient.

### Lane

The lane bench measures the model's blocks at the corner, trains the logic
of `rtl/` in Icarus on the model's windows of the nominal die, and runs the
whole transistor lane with the five trained codes, both aggressors
switching. The model evaluates the same codes beside it.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, both aggressors switching | 0 | 0 | 0 | 0 | `lane` |
| Bits compared | 304 | 304 | 304 | at least 254 | `lane` |
| Eye width at the sampler input | 0.934 UI | 0.861 UI | 0.951 UI | at least 0.55 UI at ss | `lane` |
| Eye width with the detector pair's wire loads doubled | | 0.765 UI | | at least 0.45 UI at ss (stretch) | `lane_wire2x` |
| Sampling margin, strobe edge to the nearest data crossing | 53.9 ps | 49.6 ps | 56.1 ps | at least 31.25 ps | `lane` |
| Model's sampling margin at the same codes | 52.5 ps | 46.9 ps | 55.9 ps | | `lane`, model |
| Model eye at the same codes | 0.903 UI | 0.854 UI | 0.938 UI | | `lane`, model |
| Eye agreement, model against transistors | 3.3 % | 0.9 % | 1.5 % | at most 20 % | `lane` |
| Lane energy, IP supplies | 0.139 pJ/bit | 0.109 pJ/bit | 0.186 pJ/bit | at most 0.8 pJ/bit at tt | `lane` |
| Capture margin at 2 GHz | 111 ps | 100 ps | 114 ps | at least 60 ps | `lane` |
| Capture margin at 1 GHz | 239 ps | 232 ps | 242 ps | | `lane` |
| Trained codes: data rise, data fall, clock rise, clock fall, strobe | 22, 26, 19, 24, 54 | 15, 21, 14, 19, 37 | 26, 32, 24, 29, 69 | | `lane`, logic |

Every column is from the lane benches of the `.ci/run` on a clean clone of
commit 0fc9fc1 (run U), with the graded tap trees, the training's start-up
wait and the confirming trial's retry; run T (commit 774f83b) gave the same
figures. The lane's energy by block group is in the datasheet. The
doubled-load lane of run U at ss trained to codes 11, 18, 11, 17 and 37 and
counted 0 errors in 296 bits, with an eye of 0.765 UI, 44.7 ps of sampling
margin and 0.110 pJ/bit; the model gave 0.828 UI and 23.8 mV at the same
codes. The lane's sampling margin is taken from the raw strobe edge, and the model's
from the sampler's decision point, 7 to 9 ps after it.

### Training on the model

The model bench trains the logic on the nominal die's windows, on 8 dies
with drawn detector offsets (14.4 mV rise and 14.2 mV fall sigma, the
larger of the trim bench's ss and ff figures on the graded tap trees) and
on a received step of 28 mV. The row figures are the worst over the nominal
die and the 8 dies.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Every die trained, nominal and 8 with offsets | 1 | 1 | 1 | 1 | `model` |
| Longest training, every die | 1520 word clocks | 1584 word clocks | 1552 word clocks | at most 2048 | `model` |
| Least margin at the trained codes, every die | 37.4 mV (die 3) | 26.9 mV (die 5) | 52.5 mV (nominal die and die 7) | at least 25 mV | `model` |
| Nominal die: training time | 1520 word clocks | 1552 word clocks | 1520 word clocks | | `model` |
| Nominal die: margin at the trained and at the best codes | 38.5, 43.6 mV | 28.6, 29.2 mV | 52.5, 58.5 mV | | `model` |
| Nominal die: sampling margin at the trained strobe code | 52.5 ps | 46.9 ps | 55.9 ps | | `model` |
| Weak step of 28 mV ends in `TIMEOUT` | 1 | 1 | 1 | 1 | `model` |

Every figure is from the model benches of the `.ci/run` on a clean clone
of commit 0fc9fc1 (run U), from the model. Training now starts its first
coarse trial 160 word clocks after reset, which covers the bias hold's
settling from power-up (117 word clocks at ss in run T, 108 at ss and
-20 degC in run `powerup_det_ss_cold`), confirms the trained detector codes
with a full trial, and retests a coarse strobe code that bounds a window.

Training centres each window in codes. The graded tap tree of each detector
steps the codes next to its rest-firing edge by about 2.4 to 3 mV at ss, so
the centre in codes lies within about one code of the centre in millivolts:
the nominal die keeps 28.6 mV at its trained codes against 29.2 mV at its
best at ss, where it kept 24.0 against 29.0 mV with the uniform trees. The
model's offset dies shift the nominal table by one offset in mV, while a
real die's rest-firing edge moves in code, so the figure for a real die can
be lower (`signoff/pending`, `review_offset_die_shape`). `make retrain`
trains at ss and -20 degC and at 0.735 V and gives the margin those codes
leave at the corner; it has not been run since the 2 pF hold, which is why
the user must retrain after a change of temperature or supply
(`doc/training.rst`).

The training trace at typical, from the nominal die of the model bench at tt
in run T (`make training-trace` draws it from a model run):

![Training trace at typical](doc/img/training_tt.png)

### Blocks

| Figure | tt | ss | ff | Limit or budget | Run |
|---|---|---|---|---|---|
| Lowest threshold at or above 0 mV | 10.6 mV | 12.8 mV | 10.7 mV | at most 30 mV | `detector` |
| Lowest code's threshold, rise and fall | -71.5, -124.1 mV | -62.7 mV, below -300 mV | -94.9, -155.7 mV | | `detector` |
| Highest threshold, the lower of the pair | 246.0 mV | 214.1 mV | 264.3 mV | at least 90 mV | `detector` |
| Largest threshold step, 30 to 90 mV | 6.0 mV | 5.4 mV | 6.5 mV | at most 8 mV | `detector` |
| Rise and fall detector delay at an 85 mV pulse | 17.8, 13.6 ps | 23.5, 18.7 ps | 13.8, 10.5 ps | within 8 ps of each other | `detector` |
| Node time constant | 31.9 ps | 39.1 ps | 26.2 ps | 25 to 45 ps | `detector` |
| Bias and one detector pair, supply current | 68 uA | 58 uA | 81 uA | | `detector` |
| Strobe step | 3.6 ps | 3.9 ps | 4.1 ps | at most 5 ps at ss | `delay` |
| Strobe range, codes 0 to 127 | 301 ps | 385 ps | 255 ps | at least 125 ps at ff | `delay` |
| Strobe line duty error | 2.9 ps | 4.8 ps | 2.6 ps | at most 5 ps | `delay` |
| Strobe line energy | 0.061 pJ/bit | 0.050 pJ/bit | 0.080 pJ/bit | 0.08 pJ/bit at tt | `delay` |
| Plate edge, 10 to 90 % | 8.7 ps | 12.6 ps | 6.4 ps | at most 15 ps at ss | `tx` |
| Received peak, one plate edge | 134 mV | 105 mV | 167 mV | | `pulse` |
| Peak over the plate swing | 0.192 | 0.158 | 0.227 | | `pulse` |
| Flat divider, settled step over the swing | 0.250 | 0.214 | 0.288 | about 0.25 | `pulse` |
| RX node load, electrode, ESD and receivers | 60.1 fF | 66.0 fF | 54.3 fF | 60 fF ±10 % | `pulse` |
| Receiver input capacitance, bias and pair | 1.14 fF | 1.10 fF | 1.21 fF | at most 4 fF a detector | `pulse` |

The detector rows are from the detector benches of run T, with the graded
tap trees. The delay rows at ss and ff and the plate edge at ss are from the
benches of the `.ci/run` on a clean clone of commit f913e6d. The other delay
and TX figures come from earlier runs of the same cells. The
pulse rows are from `signoff sim
signoff/clune.toml pulse --corner C` before the falling detector's local
supply and the pulse stretchers, and were not run again.

The pulse bench reads the capacitances by an AC analysis of the real cells at
40 GHz, where the bias line's 8 pF no longer shows through the hold path.

### Threshold trim under mismatch

The `trim` bench draws 15 mV of threshold offset on every device of the RX
front end (bias, both detectors, NRZ latch) for each of 20 fixed seeds,
trims each detector to the code nearest 60 mV with the channel's own pulse,
and sweeps all 64 codes on the first 3 seeds. `make trim-sweep` sweeps all
64 codes on every seed. The draws repeat with their seed and differ between
seeds and between instances (15.1 mV sigma over the draw check). It also
stresses the chain that sets the string current (the bias line's diode, the
string's feed and, on the falling detector, its bias copy and reference
diode) at the chain's own three-sigma point. Each group alone is shifted by
one sigma of its mean to measure its sensitivity, then all groups move
together, each by its share of three sigma weighted by its sensitivity, weak
for code 63 and strong for code 0. The margin with every group at three
sigma of its own mean at once, about a six-sigma event, is printed for
information only. The chain stress runs at ss and ff, the corners of its
row, and is left out at tt. To chase one die, `TRIM_ONLY_SEEDS=19` trims
only the listed seeds and leaves out the chain stress, so its `seeds` figure
fails the row.

The figures below are from the trim benches of run T (`.ci/run` on a clean
clone of commit 774f83b), with the needs taken from the model with the
wander bound. The chain stress does not run at tt.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Seeds completed, of 20 | 20 | 20 | 20 | at least 20 |
| Worst residual after trim to 60 mV | 1.96 mV | 2.14 mV | 1.68 mV | at most 15 mV |
| Worst step, 30 to 90 mV, 3 swept seeds | 5.98 mV | 5.70 mV | 7.03 mV | at most 8 mV |
| Step margin, mean less 4 sigma over the swept seeds | 0.91 mV | 1.51 mV | 0.20 mV | |
| Monotonic on the swept seeds | yes | yes | yes | yes |
| Need, largest unwanted and weakest wanted excursion (model) | 21.0, 108.4 mV | 19.9, 79.7 mV | 21.3, 140.9 mV | |
| Span margin against the need, worst seed | 4.90 mV | 0.27 mV | 11.8 mV | at least 0 mV |
| Span margin, mean less 4 sigma over 20 seeds | -66.9 mV | -103.8 mV | -41.6 mV | |
| Chain weak: code 63, rise and fall | | 142.0, 168.0 mV | 155.3, 144.9 mV | |
| Chain strong: code 0, rise and fall | | 16.8, -154.6 mV | -30.4, -58.7 mV | |
| Span margin with the chain three sigma weak or strong | | 3.05 mV | 4.01 mV | at least 0 mV at ss and ff |
| Offset sigma at the RX node, rise and fall | 12.8, 14.2 mV | 10.5, 13.4 mV | 14.4, 14.2 mV | about 15 mV |
| Worst offset at the RX node | 42.9 mV | 32.5 mV | 50.7 mV | |

The span row's worst seed at ss clears its need by 0.27 mV, so a small
change of the front end can move it either way. With every chain group at three sigma of its own mean at once, the
margin is 22.1 mV at ss and -62.5 mV at ff, printed for information only.

The need comes from the model in the same run. The bench measures the edge
responses at the RX node, the nominal die's thresholds at all 64 codes and
the detectors' shape fits, as the `model` bench does, and takes the data
pair's largest unwanted excursion and weakest wanted excursion with the
wander bound, the worse of the two detectors. Both are equivalent peaks of the model's detector
response, so they read in the units of a threshold, the peak of the
channel's own pulse. The span and step margins are also given as the mean
less 4 sigma over the seeds, each seed at its worse detector. The step
margin is 8 mV less the largest step, and it comes from the swept seeds
only, so its sigma is a rough one. The span margin's spread is mostly that
of code 0, which lies anywhere from about 20 mV to below the largest
opposite pulse, so its 4-sigma figure lies far below the worst seed. A code
that stays on through the largest opposite pulse (about 390 mV at tt) reads
as below it, and one that no pulse fires as above the largest pulse. Such
codes lie at the ends of the range, and their order among themselves is not
measured.

The offset at the RX node is the spread of the threshold at the nominal
die's trim code. With the falling detector's bias copy as 4 two-fin
devices, the falling detector's offset was 1.6 to 1.9 times the rising
one's (19.5 to 23.3 mV over tt, ss and ff), because its input, load, diode
and feed each move its threshold by 8 to 9 mV per sigma of their 8-device
mean (fixture runs at tt on an earlier sizing). With the copy split into 8
one-fin devices it is 13.0 mV at ss against the rising detector's 10.5 mV.
The added devices move every later draw, so these are other dies than
before (`signoff/pending`).

### Model

The peak-distortion model (`clune/model.py`) reads the blocks that the
`model` bench measures at the corner: the edge responses of the wanted and
an aggressor plate at the RX node, each detector's threshold at all 64 codes
with two pulse shapes, its delay against overdrive, the NRZ latch and
sampler timing, the strobe delay against code, and the TX clock-to-data skew.
It superposes the edge responses over six UIs of data history and two of
each aggressor with the worst signs, bounds what older edges add from a 40 ns
record of the same responses (the bias line's hold returns over about 5 ns at
tt), and passes the node waveform through a first-order detector
response whose time constant is fitted to thresholds taken with the plate
driver's edge and with an ideal 11 ps ramp. That is how it accounts for the
wanted edge carrying aggressor edges and the previous edge's tail. The BER
figure is an estimate: Gaussian voltage noise from a `.noise` run of the
front end, and a stated 1 ps rms of random jitter on each of the data and
clock paths.

| Figure, model | tt | ss | ff | Run |
|---|---|---|---|---|
| Weakest wanted excursion, both aggressors at full swing | 109.1 mV | 79.7 mV | 141.3 mV | `model` |
| Largest unwanted excursion | 20.8 mV | 19.9 mV | 21.2 mV | `model` |
| Wander bound, data pair | 1.3 mV | 1.0 mV | 1.4 mV | `model` |
| Voltage margin at the best codes, worst detector | 43.1 mV | 29.0 mV | 59.1 mV | `model` |
| Data detector windows, rise and fall | 29, 30 codes | 22, 19 codes | 36, 43 codes | `model` |
| Eye at the sampler input, trained codes | 0.902 UI | 0.845 UI | 0.938 UI | `model` |
| Strobe window | 101 codes | 94 codes | 109 codes | `model` |
| Timing margin | 50.5 ps | 47.1 ps | 53.5 ps | `model` |
| Noise at the RX node | 230 uV rms | 249 uV rms | 219 uV rms | `model` |
| BER estimate, log10 | -279 | -243 | -312 | `model` |
| Shape fit, rms error of the rising detector | 0.008 | 0.125 | 0.012 | `model` |

The table above is from the model benches of the `.ci/run` on a clean clone
of commit f913e6d.

The shape fit is poor at ss: the ratio of ramp to driver threshold there
changes with the code (from about 0.85 at 25 mV to 1.09), which one time
constant can't follow. The data detector windows hold fewer codes than with
the earlier trim, because the string trim's steps are larger (about 3 mV a
code across 30 to 90 mV against about 2 mV), while the voltage margins are
the same. The model bench writes the pass window of every
detector and strobe code, as `$readmemh` files with a CSV beside each, into
its run folder.

### Crossed corners

The crossings of the specification's ranges are slow and cold (ss at
-20 degC), fast and hot at low supply (ff at 100 degC and 0.665 V), and two
passives crossings that take the opposite passive spread to the
transistors. `make crossings` runs the tx, pulse, delay, detector, model and
lane benches at each of them with `signoff sim signoff/clune.toml BENCH
--corner C --at ...`, each into its own folder. The lane trains its own
codes on the model's windows at the crossing.

The detector, model and lane figures below are from the string trim, in the
runs named under the table. The tx, pulse and delay figures are from earlier
runs at the crossings, made with the binary-DAC trim in the detectors (the tx
and delay benches hold no detector). The detector runs at the passives
crossings give the search pulses a 1.5 ps largest step, as CI does, and those
at slow and cold and at fast, hot and low supply the 1 ps step of the time.
Every figure is from the schematic.

| Figure | slow, cold | fast, hot, 0.665 V | slow, fast passives | fast, slow passives | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at the TX plate | 0 | 0 | 0 | 0 | `tx` |
| Plate edge, 10 to 90 % | 10.5 ps | 8.1 ps | 11.7 ps | 7.1 ps | `tx` |
| Received peak | 109.8 mV | 145.2 mV | 137.1 mV | 127.7 mV | `pulse` |
| Strobe step and range | 3.3 ps, 304 ps | 5.0 ps, 324 ps | 4.5 ps, 383 ps | 3.5 ps, 256 ps | `delay` |
| Lowest and highest threshold | 10.5, 214.9 mV | 6.6, 248.4 mV | 12.2, 216.1 mV | 11.8, 269.5 mV | `detector` |
| Largest threshold step, 30 to 90 mV | 4.2 mV | 5.2 mV | 4.9 mV | 5.8 mV | `detector` |
| Rise and fall delay at 85 mV | 21.2, 16.1 ps | 17.1, 13.0 ps | 21.5, 16.6 ps | 15.5, 11.7 ps | `detector` |
| Node time constant | 39.0 ps | 27.6 ps | 31.2 ps | 34.2 ps | `detector` |
| Missed toggles | 0 | 0 | 0 | 0 | `detector` |
| Supply step, largest threshold shift | 47.9 mV, falling detector fires | 37.6 mV | 55.3 mV, falling detector fires | not run (ff) | `detector` |
| Model eye, and voltage margin at the best codes | 0.860 UI, 30.3 mV | 0.921 UI, 50.4 mV | 0.896 UI, 47.8 mV | 0.908 UI, 36.0 mV | `model` |
| Trained, and word clocks | 1, 1550 | 1, 1518 | 1, 1648 | 1, 1616 | `model` |
| Training margin, worst die | 20.7 mV (die 2), missed (at least 25) | 34.6 mV (die 2) | 36.0 mV (die 2) | 30.0 mV (die 1) | `model` |
| Lane errors in bits compared | 0 in 304 | 0 in 304 | 0 in 304 | 0 in 304 | `lane` |
| Lane eye, and sampling margin | 0.894 UI, 51.2 ps | 0.929 UI, 53.1 ps | 0.903 UI, 51.9 ps | 0.935 UI, 54.3 ps | `lane` |
| Lane energy, and eye agreement with the model | 0.104 pJ/bit, 3.8 % | 0.141 pJ/bit, 0.8 % | 0.106 pJ/bit, 0.8 % | 0.183 pJ/bit, 2.9 % | `lane` |

| Crossing | Detector run | Model run | Lane run |
|---|---|---|---|
| slow, cold | `cross_detector_slow_cold3` | `cross_model_slow_cold` | `lane_slow_cold` |
| fast, hot, 0.665 V | `cross_detector_fast_hot_low` | `cross_model_fast_hot_low` | `lane_fast_hot_low` |
| slow, fast passives | `detector_slow_fast_passives` | `model_slow_fast_passives` | `lane_slow_fast_passives` |
| fast, slow passives | `detector_fast_slow_passives` | `model_fast_slow_passives` | `lane_fast_slow_passives` |

At slow and cold the detector bench now measures every code and gives all
its rows, because each fixture and each code's rest point is solved on its
own, without the search's 1 Tohm shunt where it fails with it. The detector
met its rows at every crossing run, and the model trained every die at each.
The lane trained its own codes on the model's windows at every crossing (at slow and cold codes
19, 24, 18, 23 and strobe 49, and at fast, hot and low supply 22, 28, 21,
27 and 51, each in 1648 word clocks), and met every lane row at all four. At slow and cold its delay fixture found its operating point only with
the shunt added.

What failed at the crossings: the training margin at slow and cold (20.7 mV
on die 2 against 25 mV) and the falling detector's supply-step shift at
every crossing run (`doc/supply_step.rst`). Every other row run at
a crossing was met.

The crossing runs above came before the falling detector's local supply,
the pulse stretchers, the overlap flag's new stack and the graded tap
trees, and have not been repeated since, except the detector bench at slow
and cold, where the largest supply-step shift is now 2.27 mV and nothing
fires (run `supply_a2_cold`, schematic).

The TX bench found no operating point at slow and cold until it was made to
start from power-up, and that case is now the project row
`tx_errors_slow_cold`. The pulse bench's capacitance fixtures, the model's
shape fixtures and the lane's front-end operating point found no solution at
some crossings until their starting points were mended (`doc/failures.rst`).
Note that the strobe step at fast, hot and 0.665 V (4.97 ps) sits at the 5 ps
that the specification holds at ss.

### Logic through the OpenROAD flow

The TX and RX logic sit on different dies, so each top goes through the stock
OpenROAD-flow-scripts flow on ASAP7 on its own. Each top has its settings in
`flow/TOP/config.mk` and its constraints in `flow/TOP/constraint.sdc`, and
`flow/common.mk` holds what they share. Synthesis maps with the slow library.
Every later stage times and repairs the slow and fast libraries together, with
hold repaired to 20 ps. After the clock tree, the constraints are read again
(`flow/post_cts.tcl`) so that the port delays count from the mean clock arrival
at the registers, and only then is timing repaired. Every timing repair is
given an iteration limit of 1,000 (`flow/bounded_repair.tcl`). `rx_logic`
leaves its adders to ABC (`ADDER_MAP_FILE` empty), because the kit's adder map
builds the toggle counts' increments from half-adder chains that take longer
than the toggle period. `rx_logic` is placed at 35 % core utilization with a
placement density of 0.45, so its cells spread over the whole core instead of
packing at the default 0.6.

The constraints are in ps and fF. Every top has a 5 % derate on cell and net
delays, early and late, and every output drives 2 fF.

| Top | Clock | Period | Port delays |
|---|---|---|---|
| `tx_logic` | `tx_clk` | 1,000 ps | `data_in` 30 % of the 2,000 ps word period, outputs 30 % |
| `rx_logic` | `ref_clk` | 2,000 ps | register bus and every output 30 % |
| `rx_logic` | `rx_clk` | 1,000 ps | `rx_byte` 20 % after the falling edge |
| `rx_logic` | `tog_data_rise`, `tog_data_fall`, `tog_clk_rise`, `tog_clk_fall` | 500 ps | none |

A toggle changes once a detector pulse, at most once every two UI, so its
period is 500 ps. The asynchronous inputs (`rst_n`, `data_mode`,
`overlap_data`, `overlap_clk`) keep a setup bound of 70 % of the period and
have no hold check, because each goes to a synchroniser. Each crossing between
two clocks is bounded by the faster clock's period with the clock tree left
out, and has no hold check.

Run both tops into `build/flow/tx_logic` and `build/flow/rx_logic` with:

```
make flow
```

The `flow` bench runs the same script into its own run folder and reads each
top's own reports: the worst setup and hold slack over both libraries from the
final metrics, the violation count after the last detailed-route iteration,
and the derate from the constraints that the flow wrote for its final report.
After a top has been read whole, its three reports are kept in
`build/flow_store` under a key of its inputs (the RTL, the flow files, the
top's settings and constraints, `FLOW_HOME` and the versions of OpenROAD and
Yosys). A later run whose top has the same key takes the reports from there,
so a copy of the project with one top's constraints changed reruns only that
top. `make clean` empties the store.

The last run of the bench is `signoff sim signoff/clune.toml flow --out
/work/runs/retry_flow`, held at tt, on 3 threads pinned to 3 cores
(`NUM_CORES=3` passed to make in `MAKEFLAGS`, against the 8 of
`flow/common.mk`) beside other runs, with the two tops side by side. It took
28.8 minutes and 71 CPU-minutes (user and system, summed over the flow's
stages). `tx_logic` finished in 140 s and `rx_logic` in 1,729 s: synthesis
1 minute, floorplan 0.7, placement 2.9, clock tree 0.8, global route 2.7 and
detailed route 19.3 (pin access 1.5, then four iterations with 4,824, 475,
223 and 0 violations), and the final report 1.1. The figures below are from
the flow's final reports on the routed layout of that run.

| Figure | `tx_logic` | `rx_logic` |
|---|---|---|
| Cells after synthesis | 160 | 19,778 |
| Cells after routing, without fill and taps | 224 | 21,278 |
| Standard-cell area after routing | 31.4 µm² | 2,860.8 µm² |
| Worst setup slack, slow and fast libraries | 0.257 ns | 0.026 ns |
| Worst hold slack, slow and fast libraries | 0.024 ns | 0.019 ns |
| Detailed-route violations | 0 | 0 |
| Derate as applied | 5.00 % | 5.00 % |

`rx_byte` is launched on the falling edge and arrives 200 ps later, so the
gearbox takes it into a register (`byte_held`) on the next rising edge, and
the 16-way slip shifter behind that register has a whole period up to the
FIFO's slot registers. The FIFO's slots take the shifted word without a
register in the gearbox, so a byte reaches its slot on the same edge as
before and the words in flight are unchanged. The worst setup path of
`rx_logic` is the half-cycle path from the falling-edge partner sample to
the rising clock detector's alternation flag (25.8 ps, slow library). The
worst hold path is the second stage of a toggle count's synchroniser
(19.4 ps, fast library), just under the 20 ps to which hold is repaired,
because the routed parasitics replace the placement estimate. The BIST
map's 1,024 flip-flops have no reset. `signoff/pending` lists the open rows.

The `flow_constraints_cell_derate` fault sets the TX derate on cell delays
only. Net delays then keep a factor of 1, so `flow_derate` reads 0 %.

### Strobe code changes

The `code_change` bench runs the strobe line, the strobe buffer, the samplers
and the RX dividers while the strobe code steps one code per word clock
from 127 to 0 and back, as training moves it. It runs outside CI
(`make code-change`, 35 to 45 minutes a corner).

| Figure | ss | ff | Run |
|---|---|---|---|
| Divider slips and lost edges, one code per word clock | 0 | 0 | `code_change` |
| Shortest strobe pulse, one code per word clock | 80.0 ps | 74.6 ps | `code_change` |
| Divider slips, a drop from 127 to 0 in one word | 2 | 0 | `code_change` |
| Shortest strobe pulse after that drop | 14.6 ps | 16.3 ps | `code_change` |

The channel pulse at the RX data node (`pulse` bench, tt):

![Channel pulse](doc/img/channel_pulse.png)

The eye at the sampler input (`lane` bench, tt), folded on the strobe edges:

![Eye at typical](doc/img/eye_tt.png)

The model's margin map at ss over the BIST grid of data threshold offset
against strobe code (`make margin-map`, `doc/margin_map.rst`), with the
trained point marked:

![Margin map at ss](doc/img/margin_map_ss.png)

A point passes when its voltage margin is positive and its timing margin is
at least 2.4 ps, the largest difference between the model and the
transistor lane in eye width and sampling margin together. The map passes
183, 109 and 222 of its 256 points at tt, ss and ff, with the trained point
passing at each (model, `margin_map` runs `mapguard_map_tt`,
`mapguard_map_ss` and `mapguard_map_ff`). On transistors at ss the lane
agreed with the map at four of five points and made no error at a point
that the map passes (run `mapguard_check_ss`, schematic).

The doubled-load study is in `doc/doubled_loads.rst`, and `signoff/pending`
lists every open row.

## Getting started

You need the ASAP7 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with
`venv`, and `signoff`, the sign-off command that judges every figure of the
project against the specification's limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`. The release run, `signoff run
signoff/clune.toml --release`, allows nothing open and also plants the bias
hold fault (see Faults). It was run once, on a clean clone of commit af67f9c
(before the graded tap trees) with the shared lock beside it, on 8 cores
shared with other simulations. It ended `SIGNOFF FAIL` with exit 1 after
80.4 minutes (356 CPU-minutes, user and system, under `/usr/bin/time`). The
lock comparison passed, 33 of 34 spec items passed with `training_margin` at
ss failing at 21.43 mV against 25 mV, and 3 of 4 faults were caught. The bias
hold fault was not, because its row failed without it. Both misses were then
rows of `signoff/pending`, which a release does not accept. The release run
has not been repeated since; `signoff/pending` still holds open rows.

Run the lane at the typical corner. This builds the netlists and a local
Python environment, prints the lane's figures and draws its eye:

```
make lane
```

Run every test and the whole sign-off:

```
make check
```

`make plots` draws the channel pulse and the eye at typical into `doc/img/`.
A single bench runs at one corner with
`signoff sim signoff/clune.toml BENCH --corner tt`, and at a crossing of the
specification's ranges with `--at temp=-20`, `--at vdd=0.665` and the like.

`make logic-windows MODEL_RUN=FOLDER` copies the model's pass windows of
each corner from a model run into `tests/cases/windows` for the logic bench
(a `%` in `FOLDER` stands for the corner).

Eight runs are too long for CI and run as make targets, each into its own
folder under `build/sweeps`:

| Target | What it runs | Time |
|---|---|---|
| `make trim-sweep` | the trim bench with all 64 codes on every seed, at tt, ss and ff | about 70 CPU-minutes a corner |
| `make code-change` | the code change bench at ss and ff | 35 to 45 minutes a corner |
| `make crossings` | the tx, pulse, delay, detector, model and lane benches at four crossings | about 100 minutes a crossing on 2 cores, half of it the lane |
| `make training-trace` | the model bench at tt, then the training trace into `doc/img/training_tt.png` | about 15 minutes |
| `make retrain` | the model bench at ss, with training at -20 degC and at 0.735 V and the margins those codes leave at the corner | about 35 minutes on 4 cores |
| `make aligned` | the model bench at ss, then the lane at ss with plates A and B against every data edge and the data detectors at and above the model's upper window edges (`doc/aligned_aggressors.rst`) | about 20 minutes, then about 70 on 2 cores |
| `make margin-map` | the margin map bench at ss, tt and ff, then the ss map into `doc/img/margin_map_ss.png` | about 15 minutes a corner on 3 workers |
| `make margin-check` | the margin map bench at ss if `make margin-map` has not run, then the lane at five points of its margin map (`doc/margin_map.rst`) | about 40 minutes on 2 cores after the map run |

### CI time

CI aims at 30 minutes on 8 cores and about 200 CPU-minutes, and is far from
both (`ci_time` in `signoff/pending`). The last whole `.ci/run` on a clean
clone (commit f6512cb, with an empty HOME, on 8 cores and nothing else
running) ended `SIGNOFF PASS`, exit 0, after 123.4 minutes and 839
CPU-minutes (user and system, under `/usr/bin/time`). Its specification
check took 5,897 s, with each of the three lane corners taking about an
hour, and its fault check took 1,434 s. The same circuits and benches took
60.7 minutes and 391 CPU-minutes on an earlier machine (run U, commit
0fc9fc1), and the cause of the difference has not been found. `signoff run`
starts 8 bench corners at once and plants the faults after every other
check. The bias hold fault adds three model benches at the end.

These cuts were made after the run that did not finish:

| Bench | What was cut | Cost after |
|---|---|---|
| `trim`, `detector` | The search pulses take a 1.5 ps largest step in place of 1 ps. Over 31 searches at ss the thresholds moved by 0.06 mV typically and 0.4 mV at most, and every trim figure at ss stayed within 0.2 mV. | trim at ss 72 CPU-minutes under load (run s18 trim_ss), about 100 before |
| `detector` | The supply step runs at ss only, where its figure is held. | 9 CPU-minutes at ff (run detector_fast_slow_passives), about 31 before |
| `model` | The margin map moved to its own bench, which `make margin-map` runs, and the offset dies and the weak step train side by side. | 2 to 7 minutes a corner in the run of d93daa6, 8 to 10 before |
| `logic` | The case groups run in four Icarus runs side by side. | 7 minutes of wall time (run s18 logic), 15 before |
| `flow` | The two tops run side by side, and the RX top's detailed route on every core. | 33 minutes in the run of d93daa6, 28.8 on 3 cores beside other runs (run retry_flow) |
| faults | The bias hold fault was planted only at a release while its row was open; it is planted in every run again since the row holds. | 13.6 minutes in run U with all four faults, 5.5 minutes with three in the run of d93daa6 |

In a CI run the store measures each shared block once a corner, whichever
bench asks first, and the other benches wait for it or copy it. What
remains is mostly what rows need: the trim bench's 20 seeds, the lane's
transistor run (one thread of about 25 CPU-minutes a corner under load),
the doubled-load lane and the flow.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `tx` | TX with the channel, PRBS7 on 73 bits | errors, plate edge, clock skew, duty error, energy |
| `pulse` | one plate edge into the channel and the RX front end, and an AC analysis of the node | peak, peak over the swing, flat divider, node and receiver capacitance, width |
| `detector` | threshold of all 64 codes of each detector with the channel's pulse, signed below 0 mV, the delays at the weakest slow-corner pulse, the toggle stages through a train at 0.6 of the received step, and at ss each data detector at its trained code after a 35 mV step of the RX supply (`doc/supply_step.rst`) | threshold range, step, monotonic, delays, missed toggles, toggle charge and load, threshold shift after a supply step |
| `trim` | 20 fixed seeds of 15 mV mismatch on the RX front end, each trimmed to 60 mV | residual, seeds, step and monotonic under mismatch, span against the model's need, chain stress, 4-sigma margins, offsets |
| `delay` | strobe line over all 128 codes, in four runs of 32 codes | step, range, insertion delay, duty error, energy |
| `code_change` | strobe line and RX back end while the code steps one code per word clock, and a whole-range drop | slips, lost edges, shortest pulse |
| `model` | the block measurements of the model, the model, and the training logic on the windows of the nominal die, 8 dies with offsets and a 28 mV step | excursions, margins, windows, eye, BER estimate, trained, training time and margin, weak time-out |
| `lane` | the model's blocks and training on the nominal windows, then the whole lane on transistors at the trained codes with both aggressors switching, beside the model at the same codes | bits, errors, eye width, sampling margin, energy, capture margins, eye agreement |
| `logic` | the training logic and its BIST mode in Icarus, closed around the model's pass windows of tt, ss and ff in `tests/cases/windows` | failed cases, cases, unknown outputs after reset, most word clocks of a case that trained |
| `flow` | both logic tops through the stock OpenROAD flow on ASAP7, slow and fast libraries in one run | worst setup and hold slack, detailed-route violations, derate as applied, and each top's cells and slacks |
| `aligned` | the whole lane on transistors at ss with plates A and B as the complement of the data, the data detectors at three codes from the model's upper window edges | errors at the latch and after the demux, detector misses, eye, weakest wanted excursions |
| `margin_map` | the model's blocks and the nominal die's training, then the model on the 256 points of the BIST grid around the trained codes | passing points and pass widths of the map |
| `margin_check` | the whole lane on transistors at five points of a margin map run, 176 bits each | bits and errors at each point, beside the model's pass or fail |
| `lane_wire2x` | the lane bench with every wire load of the detector pair doubled (`wire_scale_det=2`), from the model's blocks and training to the transistor lane | as `lane`, with `eye_ui` held by a stretch row at ss |

The lane bench sets its codes by running the training logic of `rtl/` in
Icarus on the model's windows of the nominal die at the corner.

### Stored runs

Every ngspice run of the benches goes through a store in `build/spice_store`.
A run is keyed by its deck with each `.include` replaced by the text of its
file, the subckts that no instance reaches and all comments left out, and by
the ngspice binary and start-up file. When a deck with the same key has
already passed, it is not simulated again: its log and the files it wrote
are copied into the asking bench's own run folder, and the bench prints
`taken from the store`. A bench that asks for a key while another bench is
simulating it waits for that run. Only a run that passed is stored, and an
entry is read only once it is complete. A deck that reads a file other than
through `.include`, or whose include cannot be found, is run as before and
not stored.

In a CI run the store shares these runs at each corner:

| Runs | Benches |
|---|---|
| nominal thresholds of both detectors at all 64 codes | `detector`, `model`, `lane`, `trim` |
| edge responses, shape fits and tails of the nominal die | `model`, `lane`, `trim` |
| sampler, strobe line, node noise, TX skew and detector delays of the model | `model`, `lane` |

A clean clone starts with an empty store, and `make clean` empties it.
`CLUNE_SPICE_STORE=off` runs every deck afresh, and `CLUNE_SPICE_STORE=DIR`
keeps the store in `DIR`. The key holds the text of the circuit, not its
path, so a copy of the project with a changed cell or deck gets new keys for
every run that the change reaches.

## Faults

Each `[[fault]]` of `signoff/clune.toml` is a slip that a designer could
make, planted in a copy of the tree by its patch. `signoff run` reruns the
row that the fault names in that copy, at every corner of the row, once the
other checks have ended. Each was run by hand as below before it was listed.

| Fault | Patch | Row that must fail | Run by hand |
|---|---|---|---|
| Bias hold capacitor of `rx_bias` typed as 0.8 pF in place of 8 pF | `tests/faults/bias_hold_0p8.patch` | `training_margin` (model) | at tt 21.74 mV, missed (at least 25), against 37.39 mV on the clean tree (fault runs of run T and run U); at ss -2.24 mV, missed, with the nominal die in `TIMEOUT` (run `bias_hold_fault_ss`, a patched copy of the tree, and run U's fault run), against 26.92 mV; at ff it keeps 34.19 mV (run U) |
| Plate driver's final pull-up entered with 136 fins in place of 236 | `tests/faults/plate_pullup_fins.patch` | `plate_edge` (tx) | at ss 18.98 ps, missed (at most 15), against 12.63 ps on the clean tree (runs `cross_fault_tx_patched` and `cross_fault_tx_clean`) |
| BIST rows all swept in the same direction | `tests/faults/bist_row_direction.patch` | `logic_bench` | 4 failed cases against 0 (runs `bist_fault_logic` and `bist_logic_1`) |
| TX derate written on cell delays only | `tests/faults/flow_constraints_cell_derate.patch` | `flow_derate` (flow) | the flow on a patched copy of `tx_logic` wrote the derate on cell delays only, and the bench's reader gave 0 % against 5.00 % (run `flow_fault_copy`) |

The layout fault of the specification is the flow constraints fault, because
nothing analog is drawn. The bias hold fault is planted in every `signoff
run`, now that `training_margin` holds at tt, ss and ff on the clean tree.
It reruns three model benches, whose runs that the patch does not reach come
from the store of ngspice runs, and the flow fault reroutes only the TX top,
whose constraints it changes, and takes the RX top's reports from the flow
store.

## Documents

- [`doc/datasheet.rst`](doc/datasheet.rst): the datasheet, with the lane's
  use, ports, registers, operating conditions and results at every corner.
- `doc/design_review.rst`: the review findings and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/training.rst`: the training logic, its registers, sequence and pass rules.
- `doc/aligned_aggressors.rst`: the lane at ss with both neighbours against every data edge, against the model's window edges.
- `doc/margin_map.rst`: the model's margin map over the BIST grid and its cross-check on the transistor lane.
- `doc/supply_step.rst`: the detectors' thresholds after a step of the RX supply.
- `doc/doubled_loads.rst`: how the detector pair's margins move when its wire loads double.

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
6-bit code. The code offsets the load mirror's gate from its diode by a
binary-weighted current through a resistor, so X grows by the same ratio at
every code. The threshold moves by about 1.7 to 2.2 mV a code over most of
the range, and the largest step across 30 to 90 mV is 4.3 mV, at ff
(`detector` bench, schematic).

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
| Falling detector | `det_fall` | PMOS complement, AC-coupled |
| NRZ latch | `nrz_latch` | set/reset latch with a sticky overlap flag |
| Delay stage | `delay_stage` | one stage of the 8-stage strobe line |
| StrongARM | `strongarm` | sampler |
| SR latch | `sr_latch` | holds each sample |
| Retiming latch | `latch_d` | retimes the even stream |
| Demux cell | `demux2` | 1:2 with both outputs launched on the falling edge |

Leaf cells are xschem schematics in `circuits/`. The levels above are
hand-written SPICE in `netlist/`, and the channel fixture is
`benches/channel.spice`.

## Results

Every figure below comes from the schematic (no layout exists), simulated in
ngspice by `signoff run signoff/clune.toml`, with the bench named in the last
column. Figures at a corner where no row holds that bench (the strobe line at
tt, the TX at tt and ff, and the pulse) come from
`signoff sim signoff/clune.toml BENCH --corner C` on the same netlists. The
lane's codes come from measurement at each corner, not from the training
logic, which is not built. A transient run of 304 bits proves no
low error rate, and ngspice's devices are silent in transient.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, both aggressors switching | 0 | 0 | 0 | 0 | `lane` |
| Bits compared | 304 | 304 | 304 | at least 254 | `lane` |
| Eye width at the sampler input | 0.957 UI | 0.923 UI | 0.971 UI | at least 0.55 UI at ss | `lane` |
| Lane energy, IP supplies | 0.141 pJ/bit | 0.114 pJ/bit | 0.145 pJ/bit | at most 0.8 pJ/bit at tt | `lane` |
| Capture margin at 2 GHz | 107 ps | 101 ps | 112 ps | at least 60 ps | `lane` |
| Capture margin at 1 GHz | 239 ps | 233 ps | 242 ps | | `lane` |
| Weakest wanted peak at the RX data node | 128 mV | 99 mV | 162 mV | | `lane` pre-run |
| Largest unwanted excursion | 22.6 mV | 20.9 mV | 23.5 mV | | `lane` pre-run |
| Lowest threshold code | 11.6 mV | 15.8 mV | 10.3 mV | at most 30 mV | `detector` |
| Highest threshold code | 127.9 mV | 114.3 mV | 139.6 mV | at least 90 mV | `detector` |
| Largest threshold step, 30 to 90 mV | 3.0 mV | 3.4 mV | 4.3 mV | at most 8 mV | `detector` |
| Rise and fall detector delay at an 85 mV pulse | 18.0, 15.3 ps | 23.8, 20.2 ps | 13.9, 12.1 ps | within 8 ps of each other | `detector` |
| Strobe step | 3.9 ps | 4.25 ps | 3.9 ps | at most 5 ps at ss | `delay` |
| Strobe range | 167 ps | 215 ps | 141 ps | at least 125 ps at ff | `delay` |
| Plate edge, 10 to 90 % | 8.7 ps | 12.6 ps | 6.4 ps | | `tx` |
| Received pulse peak, one plate edge | 138 mV | 108 mV | 172 mV | | `pulse` |

The channel pulse at the RX data node (`pulse` bench, tt):

![Channel pulse](doc/img/channel_pulse.png)

The eye at the sampler input (`lane` bench, tt), folded on the strobe edges:

![Eye at typical](doc/img/eye_tt.png)

The training logic, the peak-distortion model, the trim bench with mismatch,
the doubled-load study, the BIST margin map, the OpenROAD flow and the
datasheet are not built yet. `signoff/pending` lists them with every open
row. Note that every figure above is without device mismatch. A review of
the threshold trim with 15 mV of mismatch found the DAC non-monotonic and the
falling detector's offset wider than its trim span
(`doc/design_review.rst`), so the trim is not yet fit for silicon.

## Getting started

You need the ASAP7 kit under `$PDK_ROOT`, ngspice 45, xschem, Python 3 with
`venv`, and `signoff`, the sign-off command that judges every figure of the
project against the specification's limits. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending`.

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
`signoff sim signoff/clune.toml BENCH --corner tt`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `tx` | TX with the channel, PRBS7 on 73 bits | errors, plate edge, clock skew, duty error, energy |
| `pulse` | one plate edge into the channel and the RX front end | peak, divider, width |
| `detector` | threshold of 34 codes of each detector with the channel's pulse, and the delays at the weakest slow-corner pulse | threshold range, step, monotonic, delays |
| `delay` | strobe line over all 64 codes | step, range, insertion delay, duty error |
| `lane` | the whole lane on transistors with both aggressors switching | bits, errors, eye width, energy, capture margins |

The lane bench sets its codes from measurement at the corner: a threshold
table of each detector kind, then a short pre-run of the lane for the channel
peaks and the strobe position. The training logic that will set the codes is
not built yet, and neither is the model. `signoff/pending` lists every row and
part that is open.

## Documents

- `doc/design_review.rst`: the review findings and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/training.rst`: the training sequence to be built.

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
edges and one for falling edges, each with a 6-bit threshold trim, setting
and resetting a latch that restores NRZ.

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

RESULTS_TABLE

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

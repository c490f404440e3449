# Quasip

Quasip is the core clock PLL of a many-core accelerator on the ASAP7 predictive PDK. It multiplies a 250 MHz reference by N = 10, 12, 14, 16 or 18 to give 2.5 to 4.5 GHz at 0.7 V. The loop is self-biased in the manner of Maneatis: a second, identical charge pump drives the bias generator's mirror diodes, so the filter resistor is the bias generator's 1/gm and the bandwidth follows the reference. The oscillator is a four-stage differential delay-interpolation ring whose fast and slow paths share one symmetric load, so the swing stays fixed while the control voltage steers current between them. A 3-bit band code scales the band current through seven thermometer slices in the bias generator.

This is a pre-layout design. Every figure below comes from the schematic, simulated with the kit's BSIM-CMG models in ngspice, with 0.15 fF on every net.

```
            +-----+ up/dn  +-----+        +-----+ vcp/vcn +---------+ vbn_fast/vbn_slow +-----+ ring +--------+ clkp/clkn
 ref ------>| pfd |---+--->| cp  |------->| lpf |-------->| biasgen |------------------>| vco |--+-->| outbuf |---> spine 2 x 40 fF
            +-----+   |    +-----+        +-----+         |         |<------------+     +-----+  |   +--------+
               ^      +--->| cp  |--- into the mirror diodes ---->| startup   |                 |
               |           +-----+                        +---------+ band[2:0] --+              |
               |     +----------+      +---------+                                               |
               +-----| tspc_div |<-----| div2    |<----------------------------------------------+
           fb        +----------+      +---------+
                      nsel[2:0]
```

## Set-up and use

The project needs the tools of this machine image: ngspice 45 with the OSDI BSIM-CMG model, xschem, Tcl 8.6, the ASAP7 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification from the project's benches. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine two commands do all set-up:

| Command | What it does |
|---|---|
| `make loop` | Exports the leaf netlists and runs the main job: the whole transistor loop at the typical corner with N = 18 |
| `make test` | Runs the unit tests, then the whole `signoff run` over tt, ss and ff, and prints `signoff/pending` |

`make vco` runs the oscillator bench at tt alone. Every run writes its decks and logs under `build/signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | Leaf schematics (xschem), one block a file, with the reason for each size beside the device |
| `cells/symbols/` | The project's own `nfet`, `pfet`, `cap` and `resistor` symbols |
| `spice/` | The levels above the leaves: `vco.spice` and `quasip_pll.spice` |
| `benches/` | `quasip.tcl`, the command benches that `signoff` runs, and the block testbenches |
| `tcl/` | Measurement library (edges, frequency, swing, lock, power) |
| `scripts/` | `export_cells.tcl`, which netlists the leaves and adds the wire load |
| `signoff/` | Configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |

## Results

Every figure comes from the schematic (exported leaves with 0.15 fF on every net), from one `signoff run` of the committed design on a clean clone at tt (0.70 V, 25 C), ss (0.665 V, 125 C, capacitors +20 %) and ff (0.735 V, -40 C, capacitors -20 %). Each loop run took 20 to 23 minutes of one core.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest band bottom (`output_low`) | at most 2.5 GHz | 2.26 GHz | 3.29 GHz (missed) | 1.91 GHz | `vco` |
| Highest band top (`output_high`) | at least 4.5 GHz | 6.05 GHz | 5.29 GHz | 6.09 GHz | `vco` |
| Least band overlap (`band_overlap`) | at least 10 % | 65.8 % | 55.9 % | 73.6 % | `vco` |
| Swing variation, 2.5 to 4.5 GHz (`swing_variation`) | at most 10 % | 23.2 % (missed) | 5.4 % | 38.3 % (missed) | `vco` |
| Lock, N = 18 (`lock_typical`, `lock`) | 1 | 0 (missed) | 0 (missed) | no value (missed) | `loop` |
| Lock, N = 10 (`lock_typical`) | 1 | 0 (missed) | | | `loop` |
| Static phase error, N = 18 (`static_phase`) | at most 20 ps | 2.0 ps | -163 ps (missed, not settled) | no value | `loop` |
| Whole-loop power, N = 18 (`power`) | at most 20 mW | 0.92 mW | | | `loop` |

The loop bench presets the band and control voltage from short oscillator runs at its own corner, settles the pumps for 40 ns with the detector held off, and then starts the reference 100 ps ahead of a divider edge and runs 60 reference cycles. It reports `locked = 1` only if the feedback and reference counts are equal over the last 20 cycles and the phase offsets there spread by at most 4 ps. At tt with N = 18 the offset falls from +98 ps through -28 ps (cycle 22) to about +3 ps from cycle 52 on, so the loop tracks but the last 20 cycles still spread 7 ps. With N = 10 it was still moving (-71 to -61 ps) at cycle 60, at ss it was at -135 ps and settling, and at ff the divider gave no edge in the probe run. These rows are not met and stand in `signoff/pending`.

## Known gaps

Rows that are not met and parts that are not built stand in `signoff/pending` with their reasons, and `make test` prints that list. The band current is set by a beta multiplier with an ideal resistor, because the kit has no resistor, and the resistor's own spread is not modelled.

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

RESULTS_TABLE

## Known gaps

Rows that are not met and parts that are not built stand in `signoff/pending` with their reasons, and `make test` prints that list. The band current is set by a beta multiplier with an ideal resistor, because the kit has no resistor, and the resistor's own spread is not modelled.

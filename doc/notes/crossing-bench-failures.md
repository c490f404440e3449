# Bench failures at the crossings

The first `make crossings` run (commit a0b3904, schematic) stopped or failed three benches for reasons of the bench, not of the block. Each was mended in the bench alone, and none of the mends changes a figure where the bench ran before, because each acts only where the run would otherwise have stopped or failed.

## Divider failed at the top of band 7
**What failed.** `div2_block` failed the ring-driven case at band 7 with Vd = +0.12 V at ff_hot (ring at 8.44 GHz) and at ff_rc_high (9.19 GHz), although each of its 31 and 35 divider periods held exactly 2 ring periods.
**Cause.** The check for a silent divider counted the ring edges from the start of the measured window up to the first divider edge, and took that edge from 0.1 ns after the start, as the period counts do. At 8.44 GHz 0.1 ns is 0.84 of a ring period, and the divider's first edge fell 0.099 ns after the start, so it was skipped and three ring edges were counted before the next one.
**Fix.** The first divider edge is looked for from the start itself (`div2_lead`), which gives one ring edge before it in both cases. The period counts keep their 0.1 ns skip.

## Oscillator bench stopped on band 0 at ff_rc_high
**What failed.** `vco` stopped at its first point, band 0 with Vd = -0.12 V, with "needs at least 3 rising crossings of 0.0 after 1e-9, found 2".
**Cause.** With ff transistors and capacitors and resistors at +20 %, the ring runs at about 1.13 GHz there, and a window of 2 ns after the settling time holds only two rising edges. At the three corners the slowest point gives at least three.
**Fix.** A point that shows fewer than three rising edges in 2 ns runs again for 4 ns (`vco_point`).

## One mismatch seed started with the filter at 0 V
**What failed.** At ff_rc_high seed 1204 of `pfdcp` gave an offset of +428 ps, while the other 29 seeds stayed within 21 ps, so offset_ps read 249.7 ps.
**Cause.** The operating point of that seed's deck failed (gmin and source stepping), and ngspice fell back on a transient operating point, which drops the `.ic` of the filter nodes. The filter then started at 3 mV in place of the common-mode reference of 0.493 V, and its common mode was still at 0.2 V when the charges were taken.
**Fix.** `pfdcp_run` checks that both filter nodes start within 1 mV of their `.ic` and otherwise runs the deck again from `uic`, which starts every other node at 0 V, as it is anyway at the start of the supply ramp. From `uic` the same seed starts at 0.4928 V, its common mode stays within 0.2 mV of it, and its offset is +2.7 ps. The pfdcp bench's charge runs and pump current runs go through `pfdcp_run`.

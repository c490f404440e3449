# Drift split that does not close

## What failed
The drift page (`make drift`, bench_drift) splits each band's frequency ratio between two temperatures into a current, a swing and a capacitance term of stage 0's two nodes, from probed copies of stage 0 and the bias generator. No split closes within 2 % in every band. The figures below come from `make drift` on commit 4dd4cec (tt, 0.70 V, zero control, schematic, probed ring).

| Split | Agrees within 2 % | Largest miss |
|---|---|---|
| Buffer node alone (`Ntc`, `bufn`) | 3 of 6 ratios | +14.5 % (band 7, 125 C against -40 C) |
| Output node alone (`Ntf` and `Nts`, `ph0n`) | 0 of 6 | -26.9 % (band 0, 125 C against -40 C) |
| Both nodes, weighted by the buffer's share of the stage delay | 3 of 6 | +14.4 % (band 7, 125 C against -40 C) |

Two other splits were worked out from the same runs' tables and not kept. The sum of both nodes' charges against the sum of the three tails misses by -7.6 % (band 0) to +8.1 % (band 7) at 125 C against -40 C. The buffer node with the replica's DC swing in place of the swing at speed misses by -10.9 % (band 0) to +1.6 % (band 7).

## Cause
The swing term is the largest in every band (1.21 from -40 to 125 C). The replica's DC swing falls by only 6.5 % over that range, while the buffer's swing at speed falls by 17 to 18 %. At 125 C the buffer node no longer reaches its DC swing within a half period (0.228 V against 0.320 V at band 7), so the charge that it moves follows the shorter period instead of setting it, and the split counts part of the speed-up twice. In bands 4 and 7 at 125 C the output also crosses before the buffer does (the buffer's share is 1.006 and 1.069), so the slow path no longer sets the output's crossing. A development run of the probed deck at band 7 with the pair drains on `ph0n` metered apart showed the slow pair `Ns1` moving only 556 uA of its 668 uA tail over a period at 125 C, while at -40 C it steered its whole tail.

## Fix
None in the measurement. The page states the closure that it reaches and the largest term. A split that closes needs a term for the share of each tail that charges its node within its edge, which a large-signal model of the interpolating stage would have to give. A weighting fitted to these runs would not be a measurement, so none is used.

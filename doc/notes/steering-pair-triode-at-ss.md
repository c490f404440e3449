# Steering pair in triode at ss

## What failed
The loop's damping spread from 0.81 (ff, N = 10) to 3.66 (ss, N = 18) in the model bench of the clean-clone run of commit 2a55141. The split of that spread into its terms (`scripts/damping_terms.py`, doc/results/damping-terms.md) put 84 % of the ss-over-ff ratio at N = 18 on the steering slope dK/dVd = gm_s / 2 Ib, which was 0.76 /V at ss against 4.82 /V at ff. Weak inversion alone would explain a factor of 1.7 between -40 C and 125 C, not 6.3.

## Cause
The PMOS diodes that turn the fast and slow shares around (Npdf and Npds, 40 fins at about 260 uA) dropped 0.40 V at ss. With the pair's gates at the 0.479 V common mode and its source at 0.204 V, that left the pair 58 mV of drain voltage against a saturation voltage of 150 mV (operating point of band 7 at ss with the control held at the lock point). In triode the pair's output conductance (3.1 to 3.7 mS) exceeded its transconductance (2.5 mS), and every rise of a share pulled its own drain down through the diode, so the pair steered a quarter of what it steers in saturation. At tt the pair sat at the edge of saturation (85 mV against 113 mV) and at ff inside it.

## Fix
The turnaround diodes and every mirror on their gates (the shares into the mirror diodes, the slow offsets, the buffer bias, both pump biases and the boost copies) have three times their fins, so the ratios stay and the diodes drop about 0.27 V at ss. The pair then has 120 mV at ss, and dK/dVd at the lock point rose to 3.5 /V at ss, N = 18 (4.7 at tt and 5.5 at ff). The damping then spans 0.96 to 2.05 over the corners and both N, with Icp1 at 0.85 and Icp2 at 0.9 of their earlier values (model bench, `signoff sim` runs at tt, ss and ff on commit ae0c048).

Two side effects were measured. The mirrors' higher drain voltage against their diode raised the ring current by 2 to 4 %, so the bands moved up by 2.2 % (ff) to 4.8 % (ss) at band 4, and 2.5 GHz at ss now falls in band 0. Because the pair now steers fully at ss, its bands span 2.0 to 1.9 times (they spanned 1.2 to 1.4), and the lower bands reach above 4 GHz at the top of the control range, where the swing is lowest, so the oscillator bench's swing variation at ss rose from 6.5 % to 9.9 % (limit 10 %).

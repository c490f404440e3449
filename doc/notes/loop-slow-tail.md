# Loop judged on its overdamped tail

## What failed
The first run of the loop with the pump ratios set from the model locked at tt with N = 18, but at tt with N = 10 it ended with `locked = 0`. A 50 ps step settled to -3.0 ps by cycle 19 and then crept back toward -1 ps, so the last 20 of 44 cycles drifted by 1.37 ps against the 1 ps bound, although they spread only 1.32 ps.

## Cause
The damping is 1.6 to 1.7 at tt, because the pump ratios must hold 0.95 at ff while the steering pair's gm spreads about 4.5 times between ss and ff. An overdamped loop leaves a slow tail whose time constant is 50 to 70 reference cycles. The run length was planned from the first model window that met the bounds, which at tt was a window centred on the undershoot. Its least-squares drift is near zero there, so the plan ended the run while the tail was still recovering.

## Fix
The run length is now the fewest cycles after which the model's last 20 offsets all lie within 2 ps of zero and drift by at most 0.5 ps. The step is 30 ps, and the probe corrects the control until the ring is within 0.1 MHz of the target, because a residual frequency error of 0.25 MHz alone adds up to 50 cycles of tail. The damping spread itself is the steering pair's, and is listed in `signoff/pending`.

## Runs at ss and ff with this plan
With this plan and the chopped sources' first swapped node, before the pumps' static offset went into the model, the loop at ss with N = 18 locked in 41 cycles with a static phase of -5.2 ps, and at ff it did not lock in 78 cycles: its last 20 cycles drifted +1.24 ps, and it differed from the model by 25 % of the step (schematic, loop bench). The model then did not know the offset that the chopped sources leave, and the run at ff took about 43 minutes.

# Supply pushing without the tail servo

## What failed
Before the tail servo, the `push` bench gave 0.33 %/% at tt (band 5), 0.76 %/% at ss (band 7) and 0.12 %/% at ff (band 4) near 4.5 GHz, against the specification's 0.2 %/%.

## Cause
At ss, band 7, a supply step of +1 % raised the swing (vdd minus `vlowref`) by 0.63 % and the ring and bias current by 1.2 %. The unit current and the swing rise together and cancel in the delay, but the ring current rose about 0.6 %/% more than Iu. The excess comes from drain voltages that follow the supply along the mirror chain, such as the ring tails (their common source rose 11 mV against 2 mV on the tail line) and the PMOS mirrors into the tail diodes. No run separated these shares. Wider tails (16 fins) only took the ss figure to 0.68 %/%, and a steering pair of 32 fins to 0.73 %/%, so no single mirror dominates.

## Fix
Not fixed. A tail servo was built and run but not kept. In it the steered share flowed into a servo input, through a fully on input device into a replica of a ring tail, and an amplifier on each tail line held that input at `vlowref`, the ring's low level, so the replica tail sat near the ring's tail voltage and carried exactly the share. The second pump would then add its current at the servo inputs. In scratch runs at ss, band 7, it took the pushing from 0.75 to 0.35 %/%, and at tt it gave 0.16 %/%. The rest at ss came from the swing replica, whose 4-fin input device is twice as dense as half a 16-fin ring pair. At 8 fins the ss pushing fell to 0.17 %/%, and at 6 fins it was 0.22 %/% at ss and 0.20 %/% at tt.

The servo was left out because it made the swing vary more with the band. With the servo and the 4-fin replica input, the `vco` bench gave swing variations of 13.2, 11.6 and 13.8 % at tt, ss and ff, against 8.0, 5.9 and 15.4 % without it, and with the 8-fin input 16.7, 17.5 and 14.2 %. The denser replica input had been offsetting the swing lost at speed in the upper bands. The servo needs its own correction of the swing over the bands before it can hold pushing, and it moves the second pump's outputs from the tail diodes to the servo inputs near `vlowref`.

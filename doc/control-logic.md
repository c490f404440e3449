# Control logic

The control logic is not built yet. This page holds the rules that its design and its bench must follow, so that the rows that depend on it can be checked when it lands.

## Start-up and band search

The sequencer runs on the reference clock. It holds the PFD disabled, both clock outputs low and the filter preset closed, waits for the bias to start, and then searches the band with the differential control preset to zero.

| Rule | Value |
|---|---|
| Counting window | 64 reference cycles, feedback edges counted through a Gray-coded counter of at least 9 bits |
| Search | three binary steps, then a fourth window on the next band up |
| Acceptance | the band whose count is nearer 64, if that count lies within 64 +- 7 |
| Failure | `search_fail` if no band is accepted, if a count does not fall by half a band step when the band falls, or if no edges arrive |
| Lock | the running difference of feedback edges and reference cycles stays within one of a fixed value for 1024 cycles |
| Loss of lock | any move of two |
| Lock timeout | `search_fail` if lock is not reached within 8192 cycles |

The window of 64 +- 7 (not 64 +- 5) is needed because a band step of 1.2 puts adjacent band centres about 6 counts either side of 64. The logic bench must hold a case with the target midway between two bands 1.2 apart.

## Duty-cycle reading

After lock the SAR reads the duty-cycle sensor once with `swap` high and once with `swap` low and stores the offset. It then keeps converting with `swap` low, subtracts the stored offset and updates DUTY after every conversion, so that DUTY follows the output as the part warms up. The logic bench must change the duty cycle after lock and check that DUTY follows.

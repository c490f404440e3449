# Counter start states did not reach the transient

## What failed
The first start-state run of the counter set q0 to q4 of each of 32 counters with `.ic` and stopped in the operating point: gmin stepping failed with a singular matrix at the output nodes of the flip-flops, and no transient ran.

## Cause
With the clock low, q0 to q4 are dynamic nodes with no path to either rail, and holding them with `.ic` while the solver looks for a DC solution leaves the held node and the device that would drive it without a consistent solution.

## Fix
The start-state runs skip the operating point (`uic`). Because every node that is not set then starts at 0 V, the testbench also sets the clock-low levels that would otherwise upset the state in the first picoseconds: the precharged nodes b0 to b4 at the supply, the counter clock at 0 V and the clock driver's inner node at the supply. The counter supply is a constant source, so the states are held from the first time step.

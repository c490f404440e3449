# Dump holder out of range under mismatch at -40 C

## What failed
With the new toggle, seed 1119 at ff still gave +173 ps. The holder of tail B left `dumpp` at 0.02 V for the whole run, so the tail sat in deep triode between pulses.

## Cause
The holder sources the idle tail current from an eight-times PMOS mirror of one side of its input pair. Its tail (1 fin) and mirror input (1 fin) ran in weak inversion at -40 C, where a 20 mV threshold offset moves a current by about a factor of two, and its nominal capacity was only about four times the pump tail current after the pump ratios were changed. A seed that draws the holder low and the pump tail high leaves the holder short of current, and the dump node then falls until the tail current matches what the holder can give.

## Fix
The holder tail and mirror input have 4 fins, the output 32 fins and the input pair 4 fins. Its capacity is then about 17 times the idle tail current at band 4, and a 3-sigma draw still leaves several times the current needed. Because the holder gives the tail current by unbalancing its pair, the dump nodes sit some tens of millivolts above the filter nodes (about 70 mV at ff). Both holders share that offset, so it cancels between the up and dn tails, but its random part still moves charge from the tail node at each switch, about 0.2 ps for every millivolt of difference between the two holders. The pair's larger fins keep that part small.

# Model bench stopped by a failed band search

## What failed
Once the benches took their band from the control logic, the sign-off run's planted fault of the second pump (its bias mirror with twice its fins) no longer counted as caught. Under the fault the ring runs slower at ss, the logic's search counts 43, 51 and 53 edges in bands 4, 6 and 7 for 4.5 GHz and ends in `search_fail`, and the model bench stopped with an error. The sign-off tool counts a bench that stops as a row with no value, not as a row that went from pass to fail.

## Cause
`operating_point` raised the search's failure in every bench, although only the loop bench needs a band that the sequencer would actually hand over. The model and pushing benches judge the loop's dynamics and the supply sensitivity, which still have a meaning where the loop would rail.

## Fix
The search's failure carries the bands it visited. The loop bench still stops on it, so its lock rows fail. The model and pushing benches go on in the visited band whose count lies nearest 64, log the search's failure and the band they take, and the model bench prints `search_fail_n10` and `search_fail_n18`. Under the fault the model bench at ss now gives a bandwidth of 13.4 MHz at N = 18, and the fault is caught at every corner (13.4 to 18.7 MHz, clean-clone sign-off run of commit dc94831, model fed by the schematic). In the runs of the design itself every search keeps a band, and both figures read 0.

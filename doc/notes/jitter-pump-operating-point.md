# Operating point of the pump noise deck at ff

## What failed
The first model bench run with the jitter estimate at ff stopped in the pump noise deck: its DC operating point failed through gmin and source stepping, and ngspice went on to `.noise` with every node at nan. The same deck had converged at tt and ss, and it also converged at ff when run by hand with the project's own spiceinit.

## Cause
The deck holds two bias generators with their start-up circuits and two copies of the first pump with idle switches, whose dump nodes see only off devices. Newton's method from zero has a poor start there, and whether it converges depended on the run's settings: under the sign-off tool's spiceinit (which adds `norefvalue`) it failed, under the project's it passed. A `.nodeset` from the state that a 30 ns supply ramp settles to was not enough under the sign-off's settings.

## Fix
Every jitter noise deck now carries `.option rshunt=1e12 itl1=400`, and the pump deck is also given a `.nodeset` of every node from the end of a supply-ramp transient of the same deck. The shunt's thermal noise (about 1.7e-32 A²/Hz) is nine orders below the devices' noise. With either option alone the failing deck converged under the sign-off's settings, to the same bias (vbn_fast 0.2773 V, vbn_slow 0.3195 V) as the transient.

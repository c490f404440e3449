# Lock point shifted by the second pump's own balance

## What failed
At ss with N = 18 the transistor loop, started at what the bench took for its lock point, fell from +46.6 ps to +14.0 ps, below the pumps' static offset of +16.3 ps, and was still climbing back at about 0.15 ps a cycle when its 39 planned cycles ended (`loop-ss-undershoot.md`).

## Cause
The bench set the ring below the target by the frequency that the second pump's pulses add in lock, df/dI times Icp2 times the offset over the reference period. That takes the second pump as balanced at zero phase. It is not: in the pump bench at ss (band 7, control +0.0446 V, schematic) it moves -3.54e-16 C beyond its idle current over two cycles with the feedback edge 20 ps early and +4.52e-16 C with it 20 ps late, so it balances at -1.9 ps. At the offset of +16.3 ps it moves 47 nA beyond idle, and the ring sits 3.54 MHz below the target in lock, not 3.17 MHz. The 0.37 MHz left over is removed by the integral path, which is slow at ss (damping 3.6), and until then the proportional path holds the phase about 2 ps low: the undershoot that was seen. This is also most of what the short-pulse check in `loop-ss-undershoot.md` found (pulses moving the ring about 10 % more than the held measurement said).

The settling run with the behavioural oscillator showed it first (scratch runs at ss, transistor detector, pumps, filter and bias): with the old shift it reached +13.4 ps after 40 cycles, 2.9 ps below the offset, and with the measured one +15.6 ps, 0.7 ps below it, still falling by 0.9 ps over its last 20 cycles; what is left there is not explained yet.

## Fix
The pump bench's offset runs now record the current that the second pump moves between the diodes, beyond what it moves with the detector held in reset (as when the oscillator's tuning curve is measured). The loop bench takes the lock point's shift as df/dI times that current at the offset, and gives the model the phase at which its second pump, with Icp2, moves the same current (`balance2_s`). The model's tests check that a start at that lock point stays there, and that the same start with the balance at zero or mirrored does not.

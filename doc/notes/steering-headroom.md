# Band current starved by the PMOS steering pair

## What failed
With a PMOS steering pair whose gates sat at the filter's 0.28 V common mode, band 7 gave only 1.2 times the frequency of band 0 at tt, against 2.4 times by design.

## Cause
The pair's source sat at 0.57 to 0.64 V, which left the band current's PMOS slices 60 to 100 mV of drain voltage. The upper slices went into triode, so the band code no longer scaled the current.

## Fix
The steering pair is NMOS, with its gates at a 0.47 V common mode and 16 fins a side at low density, and the band current comes from NMOS slices with series NMOS switches on the true band bits. The shares are turned around through PMOS diodes into the NMOS mirror diodes. The pump compliance then sits around 0.35 to 0.6 V, which the pump's PMOS sources reach.

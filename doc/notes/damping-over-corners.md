# Damping over the corners

## What failed
With the steering pair saturated at ss (doc/notes/steering-pair-triode-at-ss.md) the model's damping still spans about 2 to 1 over the corners and both N, against the 0.95 to 1.6 window (1.68 to 1). The bandwidth at ff, N = 18 was 13.5 MHz, above 12.5.

## Cause
The split of the remaining spread (doc/results/damping-terms.md) has no single large term. Between ss at N = 10 and ff at N = 10 the filter capacitance gives 1.22 (cscale 1.2 against 0.8), the steering slope 1.20 (the pair's gm over Ib in weak inversion goes as 1 / T, 125 C against -40 C), the band slope df/dK 1.18 (the lock point's place in its band), and the first pump's current 1.27, because Icp1 is a fixed share of Ib, which the resistor-referred unit current makes 1 / rscale and which is larger in the band that ff needs. A damping that holds needs Icp1 to follow C Ib / gm_s, a current proportional to both the capacitance and the absolute temperature, which the bias generator cannot make from its resistor-referred unit current.

## Attempts
Each figure comes from the model bench (model estimate fed by schematic runs), `signoff sim` at the corner named.

1. Turnaround diodes and their mirrors at three times their fins (kept). The damping went from 0.81 to 3.66 to 1.03 to 2.12 over tt, ss and ff at both N, with the pump currents as before. The oscillator bench's swing variation at ss rose from 6.5 % to 9.9 % (limit 10 %), because the low bands now reach 4.3 GHz at the top of the control range, where the swing is lowest.
2. The same at two and at two and a half times. At ss, two times gave zeta 2.15 and 1.97 (N = 10 and 18) and a swing variation of 9.1 %; two and a half times gave 1.78 and 1.82, but 2.5 GHz then locked below the middle of band 1, where df/dK is low, and the bandwidth at N = 10 fell to 6.08 MHz (limit 6.25). Three times was kept for its damping, and its swing variation is stated as a thin margin.
3. The slow offset at three quarters of each share instead of half, which caps the fast share at 0.57 and adds 17 % to the ring current. At ss, N = 10 the lock point moved below the middle of band 0 and the bandwidth fell to 5.54 MHz. Not kept.
4. Pump currents set with the model's `design` command over the six parameter files: Icp1 at 0.85 and Icp2 at 0.9 of their values gave zeta 0.96 to 2.05, bandwidths 6.99 to 11.78 MHz and peaking at most 1.39 dB (commit ae0c048). The pump bench's static offset at tt then rose from 18.1 to 20.5 ps (limit 20), because much of the offset is fixed charge over Icp1. The filter capacitors therefore went from 15 to 17.6 pF per side with Icp1 back at its value, which gives the loop the same integral gain (kept, commit 1514724).

## Fix
Not found within this work. The remaining cure is a first-pump current that follows C Ib / gm_s, for example one taken from a capacitor switched at the reference and charged to a voltage proportional to temperature, which needs the reference clock in the bias generator. The design keeps attempts 1 and 4 and lists the damping window as unmet.

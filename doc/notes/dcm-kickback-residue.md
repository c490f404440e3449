# Duty-cycle sensor readings move with the strobe width

## What failed
At ff, seed 2101, 60 %, both readings came out about one LSB high, so their mean missed the duty cycle of `clkp` by +0.97 % and the offset between the swap states was 0 LSB against 1.5 LSB at tt. With the strobe held high for 2 ns in place of the bench's 0.8 ns at the time the error was +0.90 %, and with 0.3 ns it was -0.59 % (dcm bench development runs, one case each). The row is still met, but the readings depend on the logic's strobe timing by up to about one LSB.

## Cause
The latch comparator's input pair takes its drains from vdd to ground at each decision and back at reset, and couples a charge through its gate-drain capacitance onto both inputs. The DAC side recovers through the ladder's 40 kohm within 0.3 ns, but the clock side recovers through its RC sections, whose slowest time constant is 1.3 ns at ff and 2.9 ns at ss. The two opposite kicks therefore leave a residue on the clock side at the next decision that the DAC side does not have. It enters both swap states with the same sign, so swap does not cancel it, and its size follows the strobe's width.

## Attempt
A resistor-loaded NMOS preamplifier (20 kohm loads, gain about 3) between the swap gates and the latch kept the kickback off the clock side: the ff case above gave +0.51 % with the 0.8 ns strobe and +0.12 % with the 2 ns strobe. At 40 % its inputs sit near 0.25 V, where the pair has little headroom, and at ss seed 2203 at 40 % moved from -0.10 % to -1.66 %, and at tt seed 2101 at 50 % from +0.04 % to +0.83 % (signoff sim development runs). It also raised the sensor's power from about 7 to 27 uW at tt. It was taken out.

## State
The sensor stands without the preamplifier, and its figures hold for the bench's timing (now the code eight clock periods, 1.78 ns, before the strobe and the strobe high for three, 0.67 ns). A preamplifier with a PMOS input pair, or larger capacitors on both sides with a lower-resistance ladder, would take the residue down; the first needs a level shift into the latch and the second slows every decision.

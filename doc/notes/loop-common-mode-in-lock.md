# Filter common mode still moving in lock at ss

## What failed
With the lock point's shift measured (`loop-second-pump-balance.md`), the transistor loop at ss with N = 18 reached the offset by cycle 19 and then climbed past it, from +16.2 ps to +17.9 ps over its last 20 cycles (schematic, loop bench): a drift of +1.63 ps against the 1 ps bound, so `locked = 0`. The control voltage stayed within 1 uV from 50 ns on, while the filter's common mode rose from 0.4802 V to 0.4810 V over the run.

## Cause
The bench started the filter at the common mode that the pump bench's power-up run settles to, with the feedback edge on the reference edge and the control at zero. In lock the feedback edge sits at the static offset (+16 ps at ss) and the control at +45 mV, and the pumps' common-mode loop settles to a different value: in a run of the pump bench's blocks held in that state (scratch, ss, band 7) the common mode rose from 0.4793 V to 0.4829 V over 800 ns and was still rising by 0.4 mV every 180 ns. At ss that loop settles with a time constant of about 750 ns, some 190 reference cycles. The ring's frequency moves with the common mode, so over the run the loop tracked a slowly rising frequency and its phase error drifted.

## Fix
The loop bench now runs the pump bench's blocks in lock for 800 ns (the feedback edge at the static offset, the filter at the lock's control), extrapolates the common mode's final value from three samples 180 ns apart at the end (Aitken's rule, with a test on known exponentials and a failure on a ramp or a turn), and starts the filter there; at ss that gives 0.4845 V against the 0.4799 V of the power-up run. This replaces the power-up run that the loop bench made before, so it costs no more time. Because the ring moves with the common mode, the probes then find the lock at another control voltage (+47.6 mV at ss), where the chopped sources' leak gives another static offset, so the lock point is taken again at the first probe's control and common mode, and again whenever a probe moves the control by more than 0.5 mV.

The slow common-mode loop itself is listed in `signoff/pending` (the sequencer's wait); the start-up sequencer must allow for it.

# Pump released from EN low

The first settling runs held the pump off with EN low and raised EN at release. With EN low the pump's up-source bias floats and its replica and dummy amplifiers are off, so after release they took tens of nanoseconds to settle while pulses were already arriving, and VTUNE fell from 0.60 to about 0.3 V in 60 ns on a -300 ps error. The sequencer enables the pump at start-up and parks it with FRC while VTUNE is forced, so both runs of bench loop now tie EN_CP high, start with FRC asserted (VTUNE forced to VDD/2, pump parked) and release FRC, as the sequencer does.

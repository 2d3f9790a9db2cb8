# Bench model's pulse deck found no operating point at ss with code 53

Bench model at ss_1v14_125c (`signoff sim` of the project's configuration, bench model alone) stopped in its pulse deck (refbuf, pfd, cp, lpf and bias, which gives the pump's charge against the edge error) once its curve points stopped at 6 ns: the trim rule then chose pump code 53 where it had chosen 54, and with code 53 ngspice's plain newton start took the bias block's HBT self-heating to NaN ("The temperature limiting function received NaN"), after which gmin stepping, source stepping and the transient operating point all failed. The same deck with code 53 reaches its operating point with noopiter (straight to gmin stepping) or with a 10 Gohm shunt on every node. The loop's settling deck, with the same blocks, already starts with noopiter for this reason, and the pulse deck now does too.

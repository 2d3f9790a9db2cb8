# Whole-deck operating point did not converge

After the blocks' second versions were in, the transistor run stopped before its first time point: gmin stepping, source stepping and ngspice's transient fallback all failed on the operating point of the whole deck. With the pump disabled or parked, VCP, VTUNE and the filter's inner node are held only by junction leakage and gmin, so the Newton iteration wandered over the filter nodes while the rest of the deck settled. A plain operating point of the same deck converged once those three nodes had a starting value. The transistor run then gave them an initial condition at the forced value VDD/2, which the force ladder also held, and the operating point converged by dynamic gmin stepping. It now starts them at the lock voltage with FRC low (see Transistor run started off lock). The same held for the oscillator fit at ss_1v14_125c once VTUNE was fed through the loop filter, which now starts VCP, the C2 node and VTUNE at the forced value. When the pump's dummy buffer and replica amplifier became folded stages, the settling run at ss_1v14_125c lost its operating point as well, and it now starts its filter nodes at the forced value and finds the operating point by gmin stepping alone (noopiter). In the transistor run, an initial condition on the pump's 1 us copy of VCP left every node at NaN at tt_1v20_25c with that pump, so only VTUNE, VCP and the C2 node are set, and the copy follows VCP at the operating point.

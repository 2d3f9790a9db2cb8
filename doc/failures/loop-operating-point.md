# Whole-deck operating point did not converge

After the blocks' second versions were in, the transistor run stopped before its first time point: gmin stepping, source stepping and ngspice's transient fallback all failed on the operating point of the whole deck. With the pump disabled or parked, VCP, VTUNE and the filter's inner node are held only by junction leakage and gmin, so the Newton iteration wandered over the filter nodes while the rest of the deck settled. A plain operating point of the same deck converged once those three nodes had a starting value. The transistor run now gives them an initial condition at the forced value VDD/2, which the force ladder also holds, and the operating point converges by dynamic gmin stepping.

# Synthesis of the logic mapped for a period of zero

The platform takes ABC's delay target from the first `-period` value in the SDC, read as text. The flow's SDC gives the period through a Tcl variable, so the target read was 0 ps and ABC mapped for the shortest delay it could find. The flow now sets ABC_CLOCK_PERIOD_IN_PS to 5000, the FDIVL period, in flow/config.mk. Synthesis gave the same 1,836 cells with the target set, so the slip had not yet cost anything.

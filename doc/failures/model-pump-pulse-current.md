# Pump current in pulses below its DC value

The first loop model took the pump's charge packets from its DC up and down currents, and against bench loop's settling run at tt_1v20_25c (schematic refbuf, pfd, cp, lpf and bias around the behavioural oscillator of band 49, code 39, 190 ps start) it corrected the edge error too fast, with a largest cycle-by-cycle difference of 27% of the run's largest error against the 20% allowed. Its VTUNE fell 64 mV in the first cycle where the run's fell 45 mV. Pulse runs of the transistor refbuf, pfd, cp and lpf at code 39 with FDIV 185 ps early, 65 ps early, 5 ps early and 56 ps late then gave slopes of 218 to 272 uA of charge per second of edge error, where the DC bench gives 407 uA, so the pump delivers about 0.6 of its DC current while it switches. The model now fits the up and down currents of the pulses and the charge beside them from a pulse bench at every corner (0.63 and 0.62 of DC at tt, 0.65 and 0.67 at ss, 0.56 and 0.56 at ff), and its difference from the same settling run fell to 8.7%. With these currents the logic's trim with K = 2000 leaves the closed-loop bandwidth at 4.7 to 4.9 MHz at all three corners in both bins (bench model, schematic blocks, oscillator of 16:44), below the 6 MHz floor of row bandwidth. A trim constant of 3080 to 3250 puts it at the nominal 7.6 MHz, and the constant is a parameter of the RTL. Not mended here: either K moves to about 3150 in the RTL or the pump is made to deliver its DC current in its pulses.

# Oscillator bench over its CPU budget

Once the bench measured the 6.2 GHz band at all five gain points, bench osc took 1046 CPU s for its nine runs (`signoff sim` at tt_1v20_25c, ss_1v14_125c and ff_1v26_m40c, each at -40, 25 and 125 C, schematic, three runs at a time on the shared 8-core machine) against a budget of about 13 CPU minutes. It simulated 202 points at 4.5 to 5.7 CPU s each. With the machine less loaded, one point (band 42 at 0.6 V, tt_1v20_25c) took 3.4 CPU s, about 0.7 s of it netlist parsing, 0.5 s the operating point and 2.2 s the 4 ns transient. The transient cannot be shortened because the amplitude takes up to 3 ns to settle within 1% at ss_1v14_125c and 125 C. Larger steps do not serve either, because the corrected frequency of band 0 at 0.9 V and ff_1v26_m40c, -40 C moved by 1.9 MHz between 5 and 7 ps. The bench no longer measures the neighbours of the bands in use (four points a run), since the band sweep of osc.sweep records every pair, and its point deck now goes straight to gmin stepping (`.options noopiter`), which saves 100 of about 3100 Newton iterations a point and gave the same figures to six digits at the three points compared. The same nine runs then took 849 CPU s for 166 points, and 687 CPU s when repeated with the machine less loaded.

# Whole transistor deck too slow for one settling run

A 20 ns run of the whole transistor deck with the pump held off took 522 CPU seconds at typical, 26 CPU seconds a simulated nanosecond, with 6735 time points at the 3 ps step. Device evaluation takes 20 of every 23 seconds (ngspice's rusage report), and the deck holds about 1700 PSP transistors, of which fcount's flip-flops and the sixteen strobe-path load flip-flops are two thirds. A settling run of 300 ns or more would take over two hours a corner, against the 30 minutes that the single-run form allows. The loop therefore runs in its two-run form: a settling run with a behavioural oscillator and divider chain fitted at the corner around the transistor pfd, cp, lpf, bias and refbuf, and ten reference cycles of the whole transistor deck started in lock.

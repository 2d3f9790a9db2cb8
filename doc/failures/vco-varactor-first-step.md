# Oscillator runs stopping at their first time point

Some oscillator runs stopped at once with "Timestep too small; time = 3e-14 ... trouble with node vtune". The trigger is the exact bias of an rfmode=1 varactor slice, which the kit models with pspnqs103va. A single 10 um slice with its gate at 1.2 V through 20 kohm and 90 fF and its source and drain at 0.300 V fails this way at tt_1v20_25c, while 0.299 V, 0.301 V, a 1 fF gate capacitor or rfmode=0 all run. In the slice sweeps of benches/vco_sweep.py a few points in a hundred failed, and in the osc bench's deck (`python3 -m osc.bench --corner ff_1v26_m40c --temp -40`) one version of the slices failed at every point at 0.3 V, six of 21. Gear integration and changes of gmin, reltol, trtol, vntol and itl4 do not help, but another first step does. benches/vco_sweep.py now reruns a point that failed at its first time point with a print step of 1 ps and then 2 ps, the maximum step staying 3 ps, and a point that runs with either first step reads the same frequency and amplitude to six digits with both. The osc bench needs the same rerun, because it can meet this failure with the oscillator in spice/vco.sp.

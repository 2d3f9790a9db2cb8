# The logic flow over its CPU aim

The flow of the logic (`python3 -m flow.run`, about 2,000 cells) is meant to stay below 5 CPU minutes in CI. It takes about 7.5 CPU minutes on one thread and about 9 on two, and the detailed router is more than half of it. Its first pass alone costs about 1.4 CPU minutes, and the 400 to 600 violations that it leaves, most of them Metal2 spacing and shorts beside cell pins, take two or three more passes of about a minute each.

Every figure below comes from a whole run on the shared 8-core machine, whose load changed the CPU time of a run by up to about 20%. ABC's script is the delay one or the area one, pins lie on all four edges or on the top and bottom only, and the router either computes its own pin access or reuses that of global routing.

| Utilization, density | Free sites | ABC | Pins | Router pin access | Threads | CPU s | Wall s | Router CPU s | Violations after the first pass |
|---|---|---|---|---|---|---|---|---|---|
| 35%, 0.60 | 0 | delay | all edges | own | 2 | 1071 | 626 | 717 | 590 |
| 55%, 0.70 | 0 | area | all edges | own | 2 | 862 | 532 | 482 | 460 |
| 40%, 0.50 | 1 | area | all edges | reused | 1 | 431 | 431 | 236 | 439 |
| 40%, 0.50 | 2 | area | all edges | reused | 1 | 426 | 425 | 230 | 374 |
| 40%, 0.50, up to Metal4 | 2 | area | all edges | own | 1 | 426 | 424 | 229 | 400 |
| 40%, 0.50 | 2 | area | all edges | own | 1 | 442 | 440 | 243 | 374 |
| 30%, 0.40 | 2 | area | all edges | reused | 1 | | | 581 | |
| 40%, 0.50 | 2 | delay | all edges | own | 2 | 872 | 510 | 617 | 494 |
| 40%, 0.50 | 2 | delay | top and bottom | own | 2 | 635 | 409 | 372 | 590 |
| 40%, 0.50 | 2 | delay | top and bottom | own | 1 | 526 | 528 | 320 | 590 |
| 50%, 0.60 | 2 | delay | top and bottom | own | 1 | 803 | 808 | 565 | 714 |
| 50%, 0.60 | 2 | area | top and bottom | own | 1 | 930 | 933 | 721 | 783 |
| 30%, 0.40 | 2 | delay | top and bottom | own | 1 | 466 | 465 | 245 | 510 |
| 35%, 0.45 (as built) | 2 | delay | top and bottom | own | 1 | 448 | 447 | 251 | 482 |
| 35%, 0.45 (as built) | 2 | delay | top and bottom | own | 2 | 536 | 330 | 333 | 482 |

The total of the 30% run with reused pin access was not recorded. That run, the first run and the run with the delay script and pins on all edges each spent ten or more passes on one last violation. In the first run and the last it was the FDIVL pin beside the core ring, and the other was not looked into. Reused pin access saves about 30 CPU s but cannot stay: when the router leaves an antenna violation, the flow inserts a diode and routes again, and the diode has no access points, so one such run stopped with DRT-0218. Two threads gave the same layout as one in about three quarters of the wall time, for about 1.2 times the CPU time.

No setting tried brings the router's first pass under a minute or leaves it few enough violations to finish in one more pass. The flow therefore stays above the aim, at about 7.5 CPU minutes on one thread.

# Pin access of the logic flow took minutes

Pin access of the placed logic (1,836 cells after synthesis, cells abutted) took 732 CPU s on one thread with the platform's track grid. The platform lays Metal1 at 0.48 um in y and Metal2 at 0.42 um in x, which misses the cells' grid (site 0.48 um wide, rows 3.78 um high), so the router's grid held many more points than the cells can use. With tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the same placement took 108 CPU s, still paid twice because global and detailed routing each run it.

The tracks of Metal1 to Metal5 are now laid again on the cells' grid (flow/make_tracks.tcl). Most of the remaining time went on rows of abutted cells, which the router solves together (1,055 groups). Two free sites beside every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT) turned them into about 2,100 single-cell groups, and pin access fell to about 30 CPU s a stage. The same padding cut the violations after the detailed router's first pass from 439 to 374 at 40% utilization.

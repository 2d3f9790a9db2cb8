"""Edge errors and VTUNE of benches/cp_loop.sp, one line every third cycle."""

import sys

import numpy as np

from base import bench, kit, measure


def main():
    if bench.main(["benches/cp_loop.sp"] + sys.argv[1:]) != 0:
        return 1
    corner = sys.argv[sys.argv.index("--corner") + 1] if "--corner" in sys.argv else "tt_1v20_25c"
    tag = ("_" + sys.argv[sys.argv.index("--tag") + 1]) if "--tag" in sys.argv else ""
    data = np.loadtxt(kit.ROOT / "build" / "run" / f"cp_loop_{corner}{tag}" / "cp_loop.txt")
    time, refck, fdiv, vtune = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ref_edges = measure.edges(time, refck, 0.6)
    ref_edges = ref_edges[(ref_edges > 11e-9) & (ref_edges < time[-1] - 2.5e-9)]
    errors = measure.pair_errors(ref_edges, measure.edges(time, fdiv, 0.6), 5e-9)
    print("cycle  error_ps  vtune_mean_v")
    for index in range(0, errors.size, 3):
        start = ref_edges[index]
        window = (time > start) & (time < start + 5e-9)
        print(f"{index:5d} {errors[index] * 1e12:9.1f} {vtune[window].mean():8.4f}")
    print(f"deviation over the last 20 cycles {measure.settled_deviation(errors) * 1e12:.2f} ps, "
          f"offset {measure.static_offset(errors) * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())

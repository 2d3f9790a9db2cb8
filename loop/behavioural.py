"""Run the behavioural loop bench and print its settling figures."""

import sys

import numpy as np

from base import bench, kit, measure


def main():
    if bench.main(["benches/loop_behavioural.sp"]) != 0:
        return 1
    data = np.loadtxt(kit.ROOT / "build/run/loop_behavioural_tt_1v20_25c/loop_behavioural.txt")
    time, ref, fdiv, vtune = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    ref_edges = measure.edges(time, ref, 0.6)
    fdiv_edges = measure.edges(time, fdiv, 0.6)
    errors = measure.pair_errors(ref_edges, fdiv_edges, 5e-9)
    print("cycle  error_ps  vtune_v")
    for index in list(range(0, 10)) + list(range(10, errors.size, 10)):
        vt = np.interp(ref_edges[index], time, vtune)
        print(f"{index:5d} {errors[index] * 1e12:9.2f} {vt:8.4f}")
    print(f"phase_error_ps = {measure.settled_deviation(errors) * 1e12:.3f}")
    print(f"offset_ps = {measure.static_offset(errors) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

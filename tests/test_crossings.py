import pytest

from crossings import criteria
from crossings.criteria import CrossingError

CORNER = dict(name="ss_1v14_m40c", process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs")


def pump_text(mismatches):
    """cp_current lines with the given mismatch (%) at code 39, 0.3 V and code 50, 0.9 V."""
    lines = []
    for code in (25, 35, 39, 50, 63):
        lines.append(f"code {code} disabled pump current max_na 0.2 supply_na 39600")
        for vcp in (0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.57):
            mismatch = mismatches.get((code, vcp), 0.1)
            lines.append(f"code {code} vcp {vcp} iup 0.0003 idn 0.0003 mismatch_pct {mismatch} "
                         "both_on_net 1e-07 up_dev_pct 0.1 dn_dev_pct 0.1")
    return "\n".join(lines) + "\n"


def test_printed_reads_measures_and_prints():
    text = ("lclk_period         =  1.00000e-08\n"
            "refck_rise_time     =  4.042468e-11 targ=  2.112763e-08 trig=  2.108721e-08\n"
            "power[0] = 6.530972e-04\n"
            "dd                  =   failed\n"
            "Total analysis time (seconds) = 17.0542\n")
    found = criteria.printed(text)
    assert found["lclk_period"] == [1e-8]
    assert found["refck_rise_time"] == [pytest.approx(4.042468e-11)]
    assert found["power"] == [pytest.approx(6.530972e-4)]
    assert "dd" not in found
    assert "total" not in found


def test_a_missing_or_repeated_figure_fails():
    with pytest.raises(CrossingError):
        criteria.one({}, "f_out")
    with pytest.raises(CrossingError):
        criteria.one({"f_out": [1.6e9, 1.6e9]}, "f_out")


def test_divider_off_by_one_edge_fails():
    passed = criteria.div2_divide("f_out = 1.6e9\nduty = 0.5\nswing_min = -0.3\nswing_max = 0.3\n", CORNER)
    assert passed.passed
    slipped = criteria.div2_divide("f_out = 1.45e9\nduty = 0.5\nswing_min = -0.3\nswing_max = 0.3\n", CORNER)
    assert not slipped.passed


def test_pump_worst_is_the_largest_magnitude_in_both_orders():
    first = criteria.cp_current(pump_text({(39, 0.3): 0.8, (50, 0.9): -1.2}), CORNER)
    second = criteria.cp_current(pump_text({(39, 0.3): -1.2, (50, 0.9): 0.8}), CORNER)
    assert first.passed and second.passed
    assert "-1.20% (code 50, 0.90 V)" in first.figures[0]
    assert "-1.20% (code 39, 0.30 V)" in second.figures[0]


def test_pump_outside_its_range_or_code_is_not_judged_but_inside_fails():
    assert criteria.cp_current(pump_text({(39, 0.25): 3.0, (63, 0.6): 3.0}), CORNER).passed
    assert not criteria.cp_current(pump_text({(35, 0.7): -1.6}), CORNER).passed


def test_pump_missing_point_or_garbled_line_fails():
    text = pump_text({})
    with pytest.raises(CrossingError):
        criteria.cp_current(text.replace("code 39 vcp 0.9 ", "code 39 vcp 0.91 "), CORNER)
    with pytest.raises(CrossingError):
        criteria.cp_current(text.replace("code 39 vcp 0.5 iup 0.0003", "code 39 vcp 0.5 iup nan"), CORNER)
    with pytest.raises(CrossingError):
        criteria.cp_current(text.replace("mismatch_pct 0.1 both_on_net", "0.1 both_on_net", 1), CORNER)


def test_force_worst_in_both_orders_and_missing_select():
    def text(first, second):
        return (f"fsel 00 target 0.57 vcp_dev_mv {first} 0.01 vtune_dev_mv 0 0 dummy_dev_mv 0\n"
                f"fsel 01 target 0.4275 vcp_dev_mv -0.01 {second} vtune_dev_mv 0 0 dummy_dev_mv 0\n"
                "fsel 10 target 0.7125 vcp_dev_mv -0.01 0.01 vtune_dev_mv 0 0 dummy_dev_mv 0\n")
    assert "-6.000" in criteria.cp_force(text(-6.0, 2.0), CORNER).figures[0]
    assert "+6.000" in criteria.cp_force(text(-2.0, 6.0), CORNER).figures[0]
    assert not criteria.cp_force(text(-2.0, 6.0), CORNER).passed
    assert criteria.cp_force(text(-2.0, 4.9), CORNER).passed
    with pytest.raises(CrossingError):
        criteria.cp_force(text(0, 0).replace("fsel 10", "fsel 11"), CORNER)


def count_text(count, cleared=0, vdd=1.14, stuck=None):
    lines = []
    for prefix, value in (("count", count), ("cleared", cleared)):
        for bit in range(14):
            level = vdd if (value >> bit) & 1 else 5e-8
            if stuck == (prefix, bit):
                level = 0.5 * vdd
            lines.append(f"{prefix}_bit{bit} = {level}")
    return "\n".join(lines) + "\n"


def test_counter_reads_its_bits():
    assert criteria.fcount_count(count_text(32), CORNER).passed
    assert not criteria.fcount_count(count_text(16), CORNER).passed
    assert not criteria.fcount_count(count_text(32, cleared=1), CORNER).passed
    with pytest.raises(CrossingError):
        criteria.fcount_count(count_text(32, stuck=("count", 3)), CORNER)


def test_bias_takes_the_row_of_its_own_temperature_and_supply():
    text = ("row -40 1.14 17.0 76.7 25.7 76.7 0.29\n"
            "row -40 1.20 17.5 78.8 25.9 78.8 0.31\n"
            "row 125 1.14 45.0 210.0 30.9 210.0 0.50\n")
    assert criteria.bias_dc(text, CORNER).passed
    assert not criteria.bias_dc(text, dict(CORNER, temp=125)).passed
    with pytest.raises(CrossingError):
        criteria.bias_dc(text, dict(CORNER, vdd=1.26))


def test_filter_scale_against_typical():
    typical = dict(r2=15e3, c2=16e-12, c1=0.6e-12, r3=5e3, c3=0.1e-12)
    wide = dict(typical, r2=15e3 * 1.1, r3=5e3 * 1.1)
    assert criteria.lpf(wide, 0.001, typical).passed
    too_wide = {name: value * 1.12 for name, value in typical.items()}
    verdict = criteria.lpf(too_wide, 0.001, typical)
    assert not verdict.passed
    assert "x1.254" in verdict.figures[0]


def test_sim_passes_only_when_every_row_is_met():
    rows = ["tuning_low", "tuning_high"]
    head = "osc ss_1v14_m40c temp=-40.0: f_low_ghz=5.52, f_high_ghz=6.54\n"
    met = ("row tuning_low, met on the schematic: 5.52 GHz (at most 6.15) at ss_1v14_m40c temp=-40.0\n"
           "row tuning_high, met on the schematic: 6.54 GHz (at least 6.45) at ss_1v14_m40c temp=-40.0\n")
    assert criteria.sim(head + met, "osc", rows, CORNER, 0).passed
    assert not criteria.sim(head + met, "osc", rows, CORNER, 1).passed
    assert not criteria.sim(head + met.replace("tuning_high, met", "tuning_high, missed"), "osc", rows, CORNER, 0).passed
    assert not criteria.sim(head + met.splitlines()[0] + "\n", "osc", rows, CORNER, 0).passed
    with pytest.raises(CrossingError):
        criteria.sim(met, "osc", rows, CORNER, 0)


def startup_text(off=0.001, again=27.6):
    rows = {"1.9u": (22.5, 101.1, 27.6, 101.1), "2.5u": (off, off, off, off), "3.9u": (22.5, 101.1, again, 101.1)}
    lines = [f"row {moment} " + " ".join(str(value) for value in values) + " 324.2"
             for moment, values in rows.items()]
    lines.append("settle 27.6 31.39 1.24e-07 3.142e-06")
    return "\n".join(lines) + "\n"


def test_bias_start_up_reads_settling_and_the_disabled_outputs():
    verdict = criteria.bias_startup(startup_text(), CORNER)
    assert verdict.passed
    assert "24 ns after the ramp" in verdict.figures[0]
    assert "122 ns after EN" in verdict.figures[1]
    assert not criteria.bias_startup(startup_text(off=0.3), CORNER).passed
    assert not criteria.bias_startup(startup_text(again=28.0), CORNER).passed
    with pytest.raises(CrossingError):
        criteria.bias_startup(startup_text().replace("row 2.5u", "row 2.6u"), CORNER)

import math

import pytest

from base.measure import MeasurementError
from pump import bench, measure

DC_TEXT = """note: something before
dc 25 400 400
dc 39 390 410
dc 50 500 500
dc 57 560 560
dc 63 650 650
match_pct = 0.91171
disabled_na = 0.691538
"""


def pulse_text(rows):
    return "\n".join(f"pulse {code} {offset} {charge}" for code, offset, charge in rows) + "\n"


def symmetric(charges_fc):
    """Rows at -100 and +100 ps with +-charge per code."""
    rows = []
    for code, charge in charges_fc.items():
        rows += [(code, -100, -charge), (code, 100, charge)]
    return rows


def gain_of(dc_text, rows):
    return measure.pulse_gain(measure.parse_dc(dc_text), measure.parse_pulse(pulse_text(rows)))


def test_known_answer():
    # 400 uA over 200 ps is 80 fC; 72 fC of it is 0.9
    result = gain_of(DC_TEXT, symmetric({25: 36, 39: 36, 63: 58.5}))
    assert result["per_code"][25]["gain"] == pytest.approx(0.9, rel=1e-12)
    assert result["per_code"][25]["dc_ua"] == pytest.approx(400)
    assert result["per_code"][25]["secant_ua"] == pytest.approx(360)
    assert result["per_code"][39]["gain"] == pytest.approx(0.9, rel=1e-12)
    assert result["per_code"][63]["gain"] == pytest.approx(117 / 130, rel=1e-12)
    assert result["least"] == pytest.approx(0.9, rel=1e-12)


def test_factor_of_two_shows():
    full = gain_of(DC_TEXT, symmetric({25: 36, 39: 36, 63: 58.5}))["per_code"][25]["gain"]
    half = gain_of(DC_TEXT, symmetric({25: 18, 39: 36, 63: 58.5}))
    assert full == pytest.approx(0.9)
    assert half["per_code"][25]["gain"] == pytest.approx(0.45)
    assert half["least"] == pytest.approx(0.45)
    assert half["least_code"] == 25


def test_mean_of_up_and_down():
    # code 39: 390 and 410 uA mean 400 uA
    result = gain_of(DC_TEXT, symmetric({25: 36, 39: 36, 63: 58.5}))
    assert result["per_code"][39]["dc_ua"] == pytest.approx(400)


def test_swapped_offsets_give_a_negative_gain():
    # a swapped sign reads as a negative gain, which the row's minimum catches
    rows = symmetric({25: 36, 39: 36, 63: 58.5})
    rows = [(code, -offset, charge) if code == 39 else (code, offset, charge)
            for code, offset, charge in rows]
    result = gain_of(DC_TEXT, rows)
    assert result["per_code"][39]["gain"] == pytest.approx(-0.9)
    assert result["least"] == pytest.approx(-0.9)
    assert result["least_code"] == 39


def test_flat_charge_gives_zero_gain():
    # a pump that sinks a steady current whatever the error delivers no pulse gain
    rows = [(25, -100, -107.4), (25, 100, -107.4)] + symmetric({39: 36, 63: 58.5})
    result = gain_of(DC_TEXT, rows)
    assert result["per_code"][25]["gain"] == pytest.approx(0.0, abs=1e-9)
    assert result["least_code"] == 25


@pytest.mark.parametrize("order", [(25, 39, 63), (63, 39, 25), (39, 63, 25)])
def test_least_in_any_order(order):
    charges = {25: 30, 39: 36, 63: 52}   # gains 0.75, 0.9, 0.8
    rows = symmetric({code: charges[code] for code in order})
    result = gain_of(DC_TEXT, rows)
    assert result["least"] == pytest.approx(0.75)
    assert result["least_code"] == 25
    result = measure.pulse_gain(measure.parse_dc(DC_TEXT), measure.parse_pulse(pulse_text(rows)),
                                codes=tuple(reversed(order)))
    assert result["least"] == pytest.approx(0.75)


def test_least_elsewhere():
    result = gain_of(DC_TEXT, symmetric({25: 36, 39: 32, 63: 58.5}))
    assert result["least"] == pytest.approx(0.8)
    assert result["least_code"] == 39


def test_missing_code_fails():
    with pytest.raises(MeasurementError, match="code 63"):
        gain_of(DC_TEXT, symmetric({25: 36, 39: 36}))


@pytest.mark.parametrize("offset", [-100, 100])
def test_missing_offset_fails(offset):
    rows = [row for row in symmetric({25: 36, 39: 36, 63: 58.5}) if row[:2] != (39, offset)]
    with pytest.raises(MeasurementError, match="code 39"):
        gain_of(DC_TEXT, rows)


def test_missing_dc_line_fails():
    text = DC_TEXT.replace("dc 63 650 650\n", "")
    with pytest.raises(MeasurementError, match="code 63: no dc line"):
        gain_of(text, symmetric({25: 36, 39: 36, 63: 58.5}))


@pytest.mark.parametrize("line", ["pulse 25 -100", "pulse 25 -100 1.0 2.0", "pulse 25 x 1.0",
                                  "pulse 25.5 -100 1.0", "pulse 25 -100 1.0fC"])
def test_garbled_pulse_line_fails(line):
    with pytest.raises(MeasurementError, match="does not parse"):
        measure.parse_pulse(pulse_text(symmetric({25: 36})) + line + "\n")


@pytest.mark.parametrize("line", ["dc 25 400", "dc 25 400 400 400", "dc x 400 400", "dc 25 4OO 400"])
def test_garbled_dc_line_fails(line):
    with pytest.raises(MeasurementError, match="does not parse"):
        measure.parse_dc(DC_TEXT + line + "\n")


def test_other_lines_ignored():
    # ngspice's node tables start lines with net names
    text = "dcbias 0.6\npulsed 1.2\nnote: dc 25 is fine\n" + DC_TEXT
    assert set(measure.parse_dc(text)) == {25, 39, 50, 57, 63}


def test_duplicate_lines_fail():
    with pytest.raises(MeasurementError, match="twice"):
        measure.parse_dc(DC_TEXT + "dc 25 400 400\n")
    rows = symmetric({25: 36, 39: 36, 63: 58.5})
    with pytest.raises(MeasurementError, match="twice"):
        measure.parse_pulse(pulse_text(rows + [(39, 100, 36)]))


@pytest.mark.parametrize("up, down", [(0, 400), (400, 0), (-400, 400)])
def test_non_positive_dc_fails(up, down):
    with pytest.raises(MeasurementError, match="not positive"):
        measure.parse_dc(DC_TEXT.replace("dc 25 400 400", f"dc 25 {up} {down}"))
    with pytest.raises(MeasurementError, match="not positive"):
        measure.pulse_gain({25: (up, down), 39: (400, 400), 63: (650, 650)},
                           measure.parse_pulse(pulse_text(symmetric({25: 36, 39: 36, 63: 58.5}))))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_fails(word):
    with pytest.raises(MeasurementError, match="not finite"):
        measure.parse_dc(DC_TEXT.replace("dc 39 390 410", f"dc 39 {word} 410"))
    with pytest.raises(MeasurementError, match="not finite"):
        measure.parse_pulse(f"pulse 25 100 {word}\n")
    with pytest.raises(MeasurementError, match="not finite"):
        measure.pulse_gain({25: (math.nan, 400), 39: (400, 400), 63: (650, 650)},
                           measure.parse_pulse(pulse_text(symmetric({25: 36, 39: 36, 63: 58.5}))))


def test_lines_as_list():
    lines = pulse_text(symmetric({25: 36, 39: 36, 63: 58.5})).splitlines()
    result = measure.pulse_gain(measure.parse_dc(DC_TEXT.splitlines()), measure.parse_pulse(lines))
    assert result["least"] == pytest.approx(0.9)


def test_static_figures_reprinted_as_printed():
    assert measure.figure(DC_TEXT, "match_pct") == "0.91171"
    assert measure.figure(DC_TEXT, "disabled_na") == "0.691538"
    with pytest.raises(MeasurementError, match="2 times"):
        measure.figure(DC_TEXT + "match_pct = 1.0\n", "match_pct")
    with pytest.raises(MeasurementError, match="0 times"):
        measure.figure("note: nothing\n", "match_pct")
    with pytest.raises(MeasurementError, match="not finite"):
        measure.figure("match_pct = nan\n", "match_pct")


def test_deck_includes_follow_the_title():
    text = "pump title line\n.options method=trap\nvdd vdd 0 {vdd}\n.end\n"
    lines = bench.deck_text(text, ["/h/header.spice", "/n/cells.spice", "/c/bench_cells.spice"]).splitlines()
    assert lines[0] == "pump title line"
    assert lines[1] == ".include /h/header.spice"
    assert lines[2] == ".include /n/cells.spice"
    assert lines[3] == ".include /c/bench_cells.spice"
    assert lines[4:] == text.splitlines()[1:]


@pytest.mark.parametrize("path", sorted(bench.DECKS.values()))
def test_real_decks_get_includes_after_title(path):
    source = (bench.kit.ROOT / path).read_text()
    assert ".include" not in source
    lines = bench.deck_text(source, ["HEADER", "NETLIST"]).splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1:3] == [".include HEADER", ".include NETLIST"]


def test_missing_block_is_reported(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cp a b\n.ends\n.SUBCKT lpf a b c\n.ends\n")
    with pytest.raises(RuntimeError, match="pfd"):
        bench.check_blocks(netlist)
    netlist.write_text(netlist.read_text() + ".subckt pfd a\n.ends\n")
    bench.check_blocks(netlist)


SUPPLY_TEXT = """note: something before
supply 35 low 0.3 0.5
supply 63 low 0.3 0.6
supply 35 mid 0.6 0.4
supply 63 mid 0.6 0.45
supply 35 high 0.9 0.3
supply 63 high 0.9 0.35
"""


def supply_of(text, vdd=1.2, codes=measure.SUPPLY_CODES):
    return measure.disabled_supply(measure.parse_supply(text), vdd, codes)


def test_supply_known_answer():
    result = supply_of(SUPPLY_TEXT)
    assert result["worst"] == pytest.approx(0.6, rel=1e-12)
    assert (result["worst_code"], result["worst_place"]) == (63, "low")
    assert result["mid"] == pytest.approx(0.45, rel=1e-12)


def test_supply_factor_of_two_shows():
    doubled = SUPPLY_TEXT.replace("supply 63 low 0.3 0.6", "supply 63 low 0.3 1.2")
    assert supply_of(doubled)["worst"] == pytest.approx(1.2)


@pytest.mark.parametrize("first, second", [(0.7, 0.2), (0.2, 0.7)])
def test_supply_worst_in_both_orders(first, second):
    # the larger of two unequal currents wins whichever code or place holds it
    text = (SUPPLY_TEXT.replace("supply 35 high 0.9 0.3", f"supply 35 high 0.9 {first}")
            .replace("supply 63 mid 0.6 0.45", f"supply 63 mid 0.6 {second}"))
    result = supply_of(text)
    assert result["worst"] == pytest.approx(0.7)
    assert (result["worst_code"], result["worst_place"]) == ((35, "high") if first > second else (63, "mid"))
    reversed_result = supply_of(text, codes=tuple(reversed(measure.SUPPLY_CODES)))
    assert reversed_result["worst"] == pytest.approx(0.7)


def test_supply_mid_follows_vdd():
    text = SUPPLY_TEXT.replace("mid 0.6", "mid 0.57")
    assert supply_of(text, vdd=1.14)["worst"] == pytest.approx(0.6)
    with pytest.raises(MeasurementError, match="VCP mid"):
        supply_of(text, vdd=1.2)


def test_supply_swapped_vcp_fails():
    text = SUPPLY_TEXT.replace("supply 35 low 0.3", "supply 35 low 0.9")
    with pytest.raises(MeasurementError, match="code 35: VCP low"):
        supply_of(text)


@pytest.mark.parametrize("place", ["low", "mid", "high"])
def test_supply_missing_place_fails(place):
    text = "".join(line + "\n" for line in SUPPLY_TEXT.splitlines() if not line.startswith(f"supply 63 {place}"))
    with pytest.raises(MeasurementError, match=f"code 63: no supply line at VCP {place}"):
        supply_of(text)


def test_supply_missing_deck_output_fails():
    with pytest.raises(MeasurementError, match="no supply line"):
        supply_of("note: ngspice printed nothing\n")
    with pytest.raises(MeasurementError, match="no code"):
        supply_of(SUPPLY_TEXT, codes=())


@pytest.mark.parametrize("line", ["supply 35 low 0.3", "supply 35 low 0.3 0.5 0.5", "supply x low 0.3 0.5",
                                  "supply 35 middle 0.6 0.5", "supply 35 low 0.3 0.5uA", "supply 35.0 low 0.3 0.5"])
def test_garbled_supply_line_fails(line):
    with pytest.raises(MeasurementError, match="does not parse"):
        measure.parse_supply(SUPPLY_TEXT + line + "\n")


@pytest.mark.parametrize("value", ["0", "-0.6", "-1e-3"])
def test_supply_not_positive_fails(value):
    # a current out of the supply pin is a sign or pin slip, never a quiet pump
    text = SUPPLY_TEXT.replace("supply 35 mid 0.6 0.4", f"supply 35 mid 0.6 {value}")
    with pytest.raises(MeasurementError, match="not positive"):
        supply_of(text)


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_supply_not_finite_fails(word):
    with pytest.raises(MeasurementError, match="not finite"):
        measure.parse_supply(SUPPLY_TEXT.replace("supply 63 high 0.9 0.35", f"supply 63 high 0.9 {word}"))
    with pytest.raises(MeasurementError, match="not finite"):
        measure.disabled_supply({(35, "low"): (0.3, math.nan)}, 1.2, codes=(35,))


def test_supply_duplicate_fails():
    with pytest.raises(MeasurementError, match="twice"):
        measure.parse_supply(SUPPLY_TEXT + "supply 35 low 0.3 0.5\n")


def test_supply_other_lines_ignored():
    text = "supplyvdd 1.2\nnote: supply 35 low 0.3 9\n" + SUPPLY_TEXT
    assert supply_of(text)["worst"] == pytest.approx(0.6)

import json

import pytest

from benches import comshift_bench
from trim import production_trim as trim
from trim import spice


class Table:
    """Phase against phase code, and |S31| in dB against gain code for each held phase code."""

    def __init__(self, phases, levels=None):
        self.table = phases
        self.level_table = levels if levels is not None else {code: -3.0 + 0.25 * (code - 16) for code in range(32)}
        self.held = []
        self.asked = []

    def phases(self, codes):
        self.asked += list(codes)
        return {code: self.table[code] for code in codes if code in self.table}

    def levels(self, code, codes):
        self.held.append(code)
        return {gain: self.level_table[gain] for gain in codes if gain in self.level_table}


def linear(step=6.0, mid=-40.0):
    return {code: mid + step * (code - 16) for code in range(32)}


def test_nearest_code_known_answer():
    result = trim.run_trim(Table(linear()), reference=-40.0 + 6.0 * 4.4)
    assert result.code == 20
    assert result.residual_deg == pytest.approx(2.4)


def test_sign_and_factor_of_two_are_caught():
    # A target 3 codes above the middle: a swapped sign would give 13, half the slope 22.
    result = trim.run_trim(Table(linear()), reference=-40.0 + 18.0)
    assert result.code == 19
    assert trim.run_trim(Table(linear(step=-6.0)), reference=-40.0 + 18.0).code == 13
    assert trim.run_trim(Table(linear(step=3.0)), reference=-40.0 + 18.0).code == 22


def test_phases_that_wrap_across_180():
    phases = {code: trim.wrap_deg(170.0 + 4.0 * code) for code in range(32)}
    result = trim.run_trim(Table(phases), reference=-178.0)
    assert result.code == 3
    assert result.residual_deg == pytest.approx(0.0, abs=1e-9)
    assert trim.distance_deg(179.0, -179.0) == pytest.approx(2.0)


def test_unequal_candidates_in_both_orders():
    assert trim.nearest_code({4: 10.0, 5: 13.0}, reference=12.0) == 5
    assert trim.nearest_code({5: 13.0, 4: 10.0}, reference=12.0) == 5
    assert trim.nearest_code({4: 13.0, 5: 10.0}, reference=12.0) == 4
    assert trim.nearest_code({5: 10.0, 4: 13.0}, reference=12.0) == 4


def test_end_codes_with_target_halfway_between():
    phases = linear()
    assert trim.run_trim(Table(phases), reference=phases[0] - 2.9).code == 0
    assert trim.run_trim(Table(phases), reference=phases[31] + 2.9).code == 31
    half = (phases[30] + phases[31]) / 2
    result = trim.run_trim(Table(phases), reference=half)
    assert result.code in (30, 31)
    assert result.residual_deg == pytest.approx(3.0)


def test_missing_or_bad_values_fail():
    partial = linear()
    del partial[7]
    with pytest.raises(trim.TrimError, match="codes \\[7\\]"):
        trim.run_trim(Table(partial), reference=0.0, full_sweep=True)
    # a coarse code, and a fine one next to the best coarse code (24 for a reference of 0)
    for missing in (8, 23):
        partial = linear()
        del partial[missing]
        with pytest.raises(trim.TrimError, match=f"codes \\[{missing}\\]"):
            trim.run_trim(Table(partial), reference=0.0)
    with pytest.raises(trim.TrimError):
        trim.nearest_code({1: float("nan")}, reference=0.0)
    with pytest.raises(trim.TrimError):
        trim.nearest_code({}, reference=0.0)
    with pytest.raises(trim.TrimError, match="reference"):
        trim.nearest_code({1: 0.0}, reference=None)


def test_step_table():
    result = trim.run_trim(Table(linear()), reference=-40.0, full_sweep=True)
    steps = result.steps_deg()
    assert len(steps) == 31
    assert all(step == pytest.approx(6.0) for step in steps.values())


@pytest.mark.parametrize("step", [6.0, -6.0, 3.0, -9.5, 0.7])
def test_search_picks_what_the_full_sweep_picks(step):
    for reference in [-40.0 + 1.3 * k for k in range(-140, 141, 7)]:
        searched = Table(linear(step=step))
        result = trim.run_trim(searched, reference=reference)
        full = trim.run_trim(Table(linear(step=step)), reference=reference, full_sweep=True)
        assert (result.code, result.gain) == (full.code, full.gain)
        assert result.residual_deg == pytest.approx(full.residual_deg)
        assert len(searched.asked) <= len(trim.COARSE_CODES) + 2 * trim.FINE_REACH


def test_search_across_the_wrap():
    phases = {code: trim.wrap_deg(170.0 + 4.0 * code) for code in range(32)}
    assert trim.run_trim(Table(phases), reference=-178.0).code == 3
    assert trim.run_trim(Table(phases), reference=-178.0, full_sweep=True).code == 3


def test_search_reads_each_code_once():
    searched = Table(linear())
    trim.run_trim(searched, reference=-40.0 + 6.0 * 29.6 - 6.0 * 16)
    assert len(searched.asked) == len(set(searched.asked))
    assert searched.asked[:len(trim.COARSE_CODES)] == list(trim.COARSE_CODES)


def test_records_parse_and_reject_garbage():
    text = (spice.ROOT / "tests" / "cases" / "trim_log_good.txt").read_text()
    rows = spice.records(text, "trimpoint", 3)
    assert rows[0] == (0.0, -61.5, -2.9)
    assert len(rows) == 3
    garbled = (spice.ROOT / "tests" / "cases" / "trim_log_garbled.txt").read_text()
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.records(garbled, "trimpoint", 3)


def test_backend_rejects_a_code_reported_twice(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    backend = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(spice, "run", lambda *args: "trimpoint 1 2 3\ntrimpoint 1 2 3\n")
    with pytest.raises(trim.TrimError, match="twice"):
        backend.phases([1])


def test_trim_conditions_replace_only_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss_mismatch\n.option seed=7\n.temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    deck = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path).deck([0, 1])
    assert ".temp 27" in deck and ".param vdd=1.2" in deck and ".param vddhv=3.3" in deck
    assert ".option seed=7" in deck and "mos_ss_mismatch" in deck
    assert ".temp 85" not in deck


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.param vddhv=3.3\n")
    with pytest.raises(spice.SpiceError):
        spice.read_header(header)


def test_model_backend_without_parameters_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no such parameter file"):
        trim.run_trim(trim.ModelBackend(tmp_path / "missing.params"), reference=0.0)


def decode(waves, vdd=1.2):
    """Sample SDI on each rising SCLK edge and apply the register's rules; returns (phase, gain)."""
    def points(text):
        values = [float(v) for v in text.split()]
        return list(zip(values[0::2], values[1::2]))

    def level(wave, time):
        value = wave[0][1]
        for t, v in wave:
            if t <= time:
                value = v
        return value

    sclk, sdi, supd = (points(waves[key]) for key in ("sclk_pwl", "sdi_pwl", "supd_pwl"))
    rises = [t for (t, v), (_, before) in zip(sclk[1:], sclk) if v > vdd / 2 and before < vdd / 2]
    shift, codes = 0, (16, 16)
    for rise in rises:
        if level(supd, rise) > vdd / 2:
            codes = (shift >> 5, shift & 31)
        else:
            shift = ((shift << 1) | int(level(sdi, rise) > vdd / 2)) & 1023
    return codes


@pytest.mark.parametrize("code, gain", [(0, 31), (1, 16), (16, 0), (19, 6), (30, 1), (31, 31)])
def test_serial_load_waveforms_carry_both_codes(code, gain):
    waves, end = comshift_bench.serial_load(code, gain)
    assert decode(waves) == (code, gain)
    assert end == pytest.approx(20e-9 + 11 * comshift_bench.SCLK_PERIOD)


def test_gain_step_known_answer_with_the_phase_code_held():
    # |S31| rises 0.25 dB a code from -7 dB at code 0, so -3 dB is code 16; a swapped sign
    # would pick 16 from the other end only by luck, so take a target off the middle.
    levels = {code: -7.0 + 0.25 * code for code in range(32)}
    backend = Table(linear(), levels)
    result = trim.run_trim(backend, reference=-40.0 + 18.0, target=-4.0)
    assert result.code == 19
    assert set(backend.held) == {19}
    assert result.gain == 12
    assert result.gain_error_db == pytest.approx(0.0)
    falling = {code: -1.0 - 0.25 * code for code in range(32)}
    assert trim.run_trim(Table(linear(), falling), reference=-40.0, target=-4.0).gain == 12
    halved = {code: -7.0 + 0.125 * code for code in range(32)}
    assert trim.run_trim(Table(linear(), halved), reference=-40.0, target=-4.0).gain == 24


def test_gain_step_default_target_is_minus_three_db():
    levels = {code: -8.0 + 0.3 * code for code in range(32)}
    result = trim.run_trim(Table(linear(), levels), reference=-40.0)
    assert result.gain == 17
    assert result.gain_error_db == pytest.approx(0.1)


def test_unequal_gain_candidates_in_both_orders():
    assert trim.nearest_gain({4: -3.5, 5: -2.8}, target=-3.0) == 5
    assert trim.nearest_gain({5: -2.8, 4: -3.5}, target=-3.0) == 5
    assert trim.nearest_gain({4: -2.8, 5: -3.5}, target=-3.0) == 4
    assert trim.nearest_gain({5: -3.5, 4: -2.8}, target=-3.0) == 4


def test_missing_or_bad_levels_fail():
    # a flat law ties at the middle code, a coarse one, and 17 is read next to it
    for missing in (16, 17):
        levels = {code: -3.0 for code in range(32)}
        del levels[missing]
        with pytest.raises(trim.TrimError, match=f"level for codes \\[{missing}\\]"):
            trim.run_trim(Table(linear(), levels), reference=0.0)
    with pytest.raises(trim.TrimError):
        trim.nearest_gain({3: float("inf")})
    with pytest.raises(trim.TrimError):
        trim.nearest_gain({})


def test_garbled_gain_log_fails():
    garbled = (spice.ROOT / "tests" / "cases" / "trim_gain_log_garbled.txt").read_text()
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.records(garbled, "trimpoint", 3)
    good = (spice.ROOT / "tests" / "cases" / "trim_gain_log_good.txt").read_text()
    assert spice.records(good, "trimpoint", 3)[1] == (1.0, -146.9, -3.42)


def test_gain_deck_holds_the_phase_code(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    deck = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path).deck([0, 1], swept="gain", held=23)
    assert ".param code=23" in deck and ".param gain=16" in deck
    assert "alter vgbit0 dc=1.2" in deck and "alter vbit0" not in deck


def key_inputs(tmp_path, header_text, cells_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text)
    return trim.NgspiceBackend(header, cells, tmp_path)


def test_trim_key_ignores_names_and_the_benches_own_vvar(tmp_path):
    base = ".lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n.param vddhv=3.3\n"
    first = key_inputs(tmp_path, "* tt vvar=0\n" + base + ".param vvar=0\n", "* The cells of bench ring\nxm1 a b c d nmos\n")
    key = comshift_bench.trim_key(first, False)
    second = key_inputs(tmp_path, "* tt\n" + base.replace(".temp 27", ".temp 85"), "* The cells of bench sp\nxm1 a b c d nmos\n")
    assert comshift_bench.trim_key(second, False) == key
    assert comshift_bench.trim_key(second, True) != key


@pytest.mark.parametrize("change", ["mos_ss", "seed=2", "w=2u"])
def test_trim_key_follows_models_seed_and_cells(tmp_path, change):
    base = ".lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=1.2\n.param vddhv=3.3\n"
    cells = "xm1 a b c d nmos w=1u\n"
    key = comshift_bench.trim_key(key_inputs(tmp_path, base, cells), False)
    moved = key_inputs(tmp_path, base.replace("mos_tt", change) if change == "mos_ss" else base.replace("seed=1", change),
                       cells.replace("w=1u", change) if change == "w=2u" else cells)
    assert comshift_bench.trim_key(moved, False) != key


def test_trim_record_round_trip():
    result = trim.run_trim(Table(linear()), reference=-40.0 + 6.0 * 4.4)
    again = trim.TrimResult.from_record(json.loads(json.dumps(result.record())))
    assert again == result

import shutil

import pytest

from benches import comshift_bench
from trim import production_trim as trim
from trim import spice


class Table:
    """Phase against phase code, and |S31| in dB against gain code for each held phase code.

    shift moves every phase by that many degrees for each gain code above the middle.
    """

    def __init__(self, phases, levels=None, shift=0.0):
        self.table = phases
        self.level_table = levels if levels is not None else {code: -3.0 + 0.25 * (code - 16) for code in range(32)}
        self.shift = shift
        self.held = []
        self.gains = []
        self.asked = []

    def phases(self, codes, gain=16):
        self.asked += [(code, gain) for code in codes]
        return {code: trim.wrap_deg(self.table[code] + self.shift * (gain - 16)) for code in codes if code in self.table}

    def levels(self, code, codes):
        self.held.append(code)
        self.gains += list(codes)
        return {gain: self.level_table[gain] for gain in codes if gain in self.level_table}

    def first_step(self):
        return [code for code, gain in self.asked if gain == 16]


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
        # the gain step lands on 20, so the last step reads at another gain code than the first
        levels = {code: -3.0 + 0.25 * (code - 20) for code in range(32)}
        searched = Table(linear(step=step), levels)
        result = trim.run_trim(searched, reference=reference)
        full = trim.run_trim(Table(linear(step=step), levels), reference=reference, full_sweep=True)
        assert (result.code, result.gain) == (full.code, full.gain)
        assert result.residual_deg == pytest.approx(full.residual_deg)
        assert len(searched.first_step()) <= len(trim.COARSE_CODES) + 4


def test_search_across_the_wrap():
    phases = {code: trim.wrap_deg(170.0 + 4.0 * code) for code in range(32)}
    assert trim.run_trim(Table(phases), reference=-178.0).code == 3
    assert trim.run_trim(Table(phases), reference=-178.0, full_sweep=True).code == 3


def test_search_reads_each_code_once():
    searched = Table(linear())
    trim.run_trim(searched, reference=-40.0 + 6.0 * 29.6 - 6.0 * 16)
    assert len(searched.asked) == len(set(searched.asked))
    assert searched.asked[:len(trim.COARSE_CODES)] == [(code, 16) for code in trim.COARSE_CODES]


def test_interval_across_the_target_is_halved():
    # target 3.4 codes above the middle: coarse 20 is best and 16 lies across, so 18 and then 19
    searched = Table(linear())
    trim.run_trim(searched, reference=-40.0 + 6.0 * 3.4)
    assert searched.first_step()[len(trim.COARSE_CODES):] == [18, 19]
    falling = Table(linear(step=-6.0))
    trim.run_trim(falling, reference=-40.0 - 6.0 * 3.4)
    assert falling.first_step()[len(trim.COARSE_CODES):] == [18, 19]


def test_gain_step_reads_every_eighth_code_then_halves():
    levels = {code: -10.0 + 0.25 * code for code in range(32)}
    backend = Table(linear(), levels)
    result = trim.run_trim(backend, reference=-40.0)
    # -3 dB lies at gain code 28: coarse 24 and 31 bracket it, and 27, 29 and 28 halve the interval
    assert backend.gains == [0, 8, 16, 24, 31, 27, 29, 28]
    assert result.gain == 28


def test_gain_target_beyond_the_top_reads_one_more_code():
    # the weakest die: |S31| stays below the target at every gain code
    levels = {code: -20.0 + 0.25 * code for code in range(32)}
    backend = Table(linear(), levels)
    result = trim.run_trim(backend, reference=-40.0)
    assert backend.gains == [0, 8, 16, 24, 31, 30]
    assert result.gain == 31


def test_last_step_follows_the_phase_moved_by_the_gain_code():
    # the gain step lands on 28, which moves every phase by +12 * 2.5 = 30 degrees, five codes down
    levels = {code: -10.0 + 0.25 * code for code in range(32)}
    backend = Table(linear(), levels, shift=2.5)
    result = trim.run_trim(backend, reference=-40.0 + 6.0 * 4.0)
    assert set(backend.held) == {20}
    assert result.gain == 28
    assert result.code == 15
    assert result.residual_deg == pytest.approx(0.0, abs=1e-9)
    assert result.phase_deg == pytest.approx(-16.0)
    assert [gain for _, gain in backend.asked[-4:]] == [28] * 4
    with_sign_swapped = trim.run_trim(Table(linear(), levels, shift=-2.5), reference=-40.0 + 6.0 * 4.0)
    assert with_sign_swapped.code == 25


def test_residual_is_read_with_both_held_codes():
    # The first step's table at gain code 16 puts code 20 on the reference; with the gain code held
    # at 28 the phase of code 20 sits 30 degrees off, and the nearest codes, 17 and 18, sit 6 off.
    levels = {code: -10.0 + 0.25 * code for code in range(32)}
    backend = Table(linear(step=12.0), levels, shift=2.5)
    result = trim.run_trim(backend, reference=-40.0 + 12.0 * 4.0)
    assert trim.distance_deg(result.phases[20], -40.0 + 12.0 * 4.0) == pytest.approx(0.0)
    assert result.gain == 28
    assert result.code == 17
    assert result.residual_deg == pytest.approx(6.0)
    assert result.residual_deg == pytest.approx(trim.distance_deg(result.held_phases[result.code], -40.0 + 48.0))
    # the first step's table at gain code 16 holds a code on the reference, which is not what is printed
    assert min(trim.distance_deg(phase, -40.0 + 48.0) for phase in result.phases.values()) == pytest.approx(0.0)
    assert result.residual_deg != pytest.approx(0.0)


def test_records_parse_and_reject_garbage():
    text = (spice.ROOT / "tests" / "cases" / "trim_log_good.txt").read_text()
    rows = spice.records(text, "trimpoint", 3)
    assert rows[0] == (0.0, -61.5, -2.9)
    assert len(rows) == 3
    garbled = (spice.ROOT / "tests" / "cases" / "trim_log_garbled.txt").read_text()
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.records(garbled, "trimpoint", 3)


class Reply:
    """Stands in for the ngspice session and answers every batch with the same text."""

    text = ""

    def __init__(self, *args):
        pass

    def ask(self, commands):
        return self.text


def test_backend_rejects_a_code_reported_twice(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    backend = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(spice, "Session", type("Twice", (Reply,), {"text": "trimpoint 1 16 2 3\ntrimpoint 1 16 2 3\n"}))
    with pytest.raises(trim.TrimError, match="twice"):
        backend.phases([1])


def test_backend_reads_a_pair_of_codes_once(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    backend = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path)
    asked = []

    class Counting(Reply):
        def ask(self, commands):
            points = [line.split('"')[1].split()[1:3] for line in commands if line.startswith("echo")]
            asked.extend(tuple(int(value) for value in point) for point in points)
            return "".join(f"trimpoint {code} {gain} {code + 0.5} {-gain}\n" for code, gain in
                           [tuple(int(value) for value in point) for point in points])

    monkeypatch.setattr(spice, "Session", Counting)
    assert backend.phases([3, 4], gain=16) == {3: 3.5, 4: 4.5}
    assert backend.levels(4, [16, 31]) == {16: -16.0, 31: -31.0}
    assert asked == [(3, 16), (4, 16), (4, 31)]


def test_backend_reports_a_code_left_out(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    backend = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path)
    monkeypatch.setattr(spice, "Session", type("Short", (Reply,), {"text": "trimpoint 1 16 2 3\n"}))
    assert backend.phases([1, 2]) == {1: 2.0}
    again = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path)
    with pytest.raises(trim.TrimError, match="no phase for codes \\[2\\]"):
        trim.ask(again.phases, [1, 2], {}, "phase")


def test_trim_conditions_replace_only_temperature_and_supplies(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss_mismatch\n.option seed=7\n.temp 85\n.param vdd=1.08\n.param vddhv=2.97\n")
    deck = trim.NgspiceBackend(header, tmp_path / "cells.spice", tmp_path).deck()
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


def test_each_point_sets_both_codes():
    # one process serves every step, so a point must not lean on the codes of the point before
    lines = trim.NgspiceBackend.point(23, 4)
    assert [line for line in lines if line.startswith("alter vbit")] == [
        "alter vbit0 dc=1.2", "alter vbit1 dc=1.2", "alter vbit2 dc=1.2", "alter vbit3 dc=0", "alter vbit4 dc=1.2"]
    assert [line for line in lines if line.startswith("alter vgbit")] == [
        "alter vgbit0 dc=0", "alter vgbit1 dc=0", "alter vgbit2 dc=1.2", "alter vgbit3 dc=0", "alter vgbit4 dc=0"]
    assert 'echo "trimpoint 23 4 $&phase $&level"' in lines


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_session_answers_each_batch_and_fails_on_an_error(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set ng_nomodcheck\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.end\n"
    with spice.Session(deck, tmp_path, "divider") as session:
        first = session.ask(["op", 'echo "node $&v(b)"'])
        assert spice.records(first, "node", 1) == [(0.75,)]
        second = session.ask(["alter v1 dc=2", "op", 'echo "node $&v(b)"'])
        assert spice.records(second, "node", 1) == [(1.5,)]
        with pytest.raises(spice.SpiceError, match="no such command"):
            session.ask(["frobnicate"])
    assert "node 1.5" in (tmp_path / "divider.log").read_text()


def test_logic_image_is_named_in_lowercase_from_the_run_folder(tmp_path, monkeypatch):
    # ngspice lowercases the deck, so an absolute path with a capital letter would not be found
    image = tmp_path / "Build" / "trim_ctrl"
    image.parent.mkdir()
    image.write_bytes(b"#! vvp image\n")
    monkeypatch.setattr(comshift_bench, "LOGIC_IMAGE", image)
    folder = tmp_path / "Run"
    folder.mkdir()
    comshift_bench.copy_logic_image(folder)
    bench = type("Bench", (), {"vdd": 1.2})()
    waves, _ = comshift_bench.logic_waves(bench, type("Held", (), {"code": 3, "gain": 4})())
    name = waves["logic_image"]
    assert name == name.lower() and "/" not in name
    assert (folder / name).read_bytes() == image.read_bytes()

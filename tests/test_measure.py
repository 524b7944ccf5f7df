import cmath
import math

import pytest

from benches import measure


def tone(frequency, phase_deg, amplitude=1.0, step=5e-12, stop=10e-9):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [amplitude * math.cos(2 * math.pi * frequency * t + math.radians(phase_deg)) for t in times]
    return times, values


def test_relative_phase_known_answer_and_sign():
    times, ref = tone(2.44e9, 0.0)
    _, late = tone(2.44e9, -60.0, amplitude=0.5)
    _, early = tone(2.44e9, 60.0, amplitude=2.0)
    assert measure.relative_phase_deg(times, ref, late, 2.44e9, 1e-9, 9e-9) == pytest.approx(-60.0, abs=0.2)
    assert measure.relative_phase_deg(times, ref, early, 2.44e9, 1e-9, 9e-9) == pytest.approx(60.0, abs=0.2)


def test_tone_amplitude_is_not_off_by_two():
    times, values = tone(2.44e9, 30.0, amplitude=0.25)
    phasor = measure.tone_phasor(times, values, 2.44e9, 1e-9, 9e-9)
    assert abs(phasor) == pytest.approx(0.25, rel=0.01)


def test_phase_across_the_wrap():
    times, ref = tone(2.44e9, 0.0)
    _, out = tone(2.44e9, 179.0)
    _, other = tone(2.44e9, -179.0)
    assert measure.relative_phase_deg(times, ref, out, 2.44e9, 1e-9, 9e-9) == pytest.approx(179.0, abs=0.3)
    assert measure.relative_phase_deg(times, ref, other, 2.44e9, 1e-9, 9e-9) == pytest.approx(-179.0, abs=0.3)


def test_short_or_sparse_window_fails():
    times, values = tone(2.44e9, 0.0, step=100e-12)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(times, values, 2.44e9, 1e-9, 9e-9)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(times, values, 2.44e9, 1e-9, 1.2e-9)


def test_phase_span_unwraps_both_directions():
    rising = [150.0, 170.0, -170.0, -150.0]
    falling = list(reversed(rising))
    assert measure.phase_span_deg(rising) == pytest.approx(60.0)
    assert measure.phase_span_deg(falling) == pytest.approx(60.0)
    assert measure.phase_span_deg([10.0, 100.0, 40.0]) == pytest.approx(90.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_span_deg([])


def test_rollett_matched_attenuator_and_oscillator():
    # A matched 6 dB pad: delta = -S12 S21, K = (1 + 1/16) / (2/4).
    k, delta = measure.rollett(0j, 0.5 + 0j, 0.5 + 0j, 0j)
    assert k == pytest.approx(2.125)
    assert delta == pytest.approx(0.25)
    # Gain both ways with reflections in phase gives K below 1.
    k_bad, _ = measure.rollett(0.5 + 0j, 0.9 + 0j, 0.9 + 0j, 0.5 + 0j)
    assert k_bad < 1.0
    k_swapped, _ = measure.rollett(0.5 + 0j, 0.9 + 0j, 0.9 + 0j, 0.5 + 0j)
    assert k_swapped == pytest.approx(k_bad)


def test_db20():
    assert measure.db20(0.5) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.db20(cmath.rect(2.0, 1.0)) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.db20(0.0)


def test_decay_ratio_growing_and_dying():
    times = [k * 1e-11 for k in range(4001)]
    dying = [math.exp(-t / 5e-9) * math.sin(2 * math.pi * 3e9 * t) for t in times]
    growing = [math.exp(t / 20e-9) * math.sin(2 * math.pi * 3e9 * t) for t in times]
    assert measure.decay_ratio(times, dying, (0, 10e-9), (30e-9, 40e-9)) < 0.05
    assert measure.decay_ratio(times, growing, (0, 10e-9), (30e-9, 40e-9)) > 1.5
    with pytest.raises(measure.MeasureError):
        measure.decay_ratio(times, [0.0] * len(times), (0, 10e-9), (30e-9, 40e-9))


def test_settling_time_from_start():
    times = [k * 1e-9 for k in range(200)]
    values = [1.0 - math.exp(-t / 10e-9) for t in times]
    # 2% band of the final value: t = -10 ns ln(0.02) = 39.1 ns
    assert measure.settling_time(times, values, 1.0, 0.02, 0.0) == pytest.approx(40e-9, abs=1.01e-9)
    assert measure.settling_time(times, values, 1.0, 0.02, 20e-9) == pytest.approx(20e-9, abs=1.01e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, [0.0] * 200, 1.0, 0.02, 0.0)


def test_compression_point_interpolates_in_either_order():
    pin = [-30.0, -20.0, -10.0, 0.0]
    pout = [-33.0, -23.0, -13.5, -5.0]
    # gain drops by 0.5 dB at -10 dBm and 2 dB at 0 dBm, so 1 dB falls a third of the way
    assert measure.compression_point(pin, pout) == pytest.approx(-20.0 / 3.0, abs=0.01)
    assert measure.compression_point(list(reversed(pin)), list(reversed(pout))) == pytest.approx(-20.0 / 3.0, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.compression_point(pin, [p - 3.0 for p in pin])


def test_read_columns_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v\n 0 1\n 1e-9 2\n")
    assert measure.read_columns(good, 2, header=True) == [[0.0, 1.0], [1e-9, 2.0]]
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("0 1\n1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(ragged, 2)
    text = tmp_path / "text.dat"
    text.write_text("0 nan?\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(text, 2)
    empty = tmp_path / "empty.dat"
    empty.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(empty, 2)


def test_slope_ratio_of_straight_and_kinked_laws():
    straight = [-80.0 - 10.0 * k for k in range(13)]
    assert measure.slope_ratio(straight) == pytest.approx(1.0)
    assert measure.slope_ratio(list(reversed(straight))) == pytest.approx(1.0)
    # 120 degrees over 12 steps, one of them 40: ratio 4, not 2 (a factor of two in the mean)
    kinked = [0.0, 5, 10, 15, 20, 25, 65, 70, 75, 80, 85, 90, 120.0]
    assert measure.slope_ratio(kinked) == pytest.approx(4.0)
    # across the wrap the unwrapped law is still straight
    wrapped = [measure.wrap_deg(150.0 + 10.0 * k) for k in range(13)]
    assert measure.slope_ratio(wrapped) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.slope_ratio([10.0, 10.0, 10.0])


def test_first_fall_through_zero_interpolates_and_ignores_rises():
    xs = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert measure.first_fall_through_zero(xs, [-1.0, 2.0, 1.0, -3.0, 4.0]) == pytest.approx(3.25)
    assert measure.first_fall_through_zero(xs, [3.0, 1.0, -1.0, -2.0, -3.0]) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        measure.first_fall_through_zero(xs, [-1.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.first_fall_through_zero(xs, [1.0])


def test_step_grid_corners_only_inside_the_intervals():
    from benches import comshift_bench
    text = comshift_bench.step_grid([(1e-9, 1.03e-9), (2e-9, 2.015e-9)], 3e-12)
    times = [float(value) for value in text.split()[0::2]]
    assert times[0] == 0.0 and times == sorted(set(times))
    assert all(1e-9 <= time <= 1.0325e-9 or 2e-9 <= time <= 2.0163e-9 for time in times[1:])
    assert times[2] - times[1] == pytest.approx(5.4e-12, rel=1e-9)
    late = comshift_bench.step_grid([(5.2e-7, 5.2003e-7)], 3e-12)
    assert float(late.split()[4]) - float(late.split()[2]) == pytest.approx(5.4e-12, rel=1e-6)
    assert comshift_bench.step_grid([], 3e-12) == "0 0"


def test_largest_step_reads_the_window_alone():
    from benches import comshift_bench
    rows = [(0.0,), (1e-9,), (1.001e-9,), (1.003e-9,), (5e-9,)]
    assert comshift_bench.largest_step(rows, 0.9e-9, 1.1e-9) == pytest.approx(2e-12)
    with pytest.raises(SystemExit):
        comshift_bench.largest_step(rows, 2e-9, 3e-9)


def test_tran_runs_take_their_settings_run_by_run(monkeypatch, tmp_path):
    from benches import comshift_bench
    seen = []

    def deck(name, testbench, control, params, waves):
        seen.append((name, control.split("tran ")[1].split()[1], waves["amplitude_pwl"], waves["grid_pwl"]))
        (tmp_path / f"{name}.dat").write_text("0 0\n5e-10 0\n5.05e-10 0\n5.1e-10 0\n1e-9 0\n")

    bench = type("Bench", (), {"vdd": 1.2, "step": 3e-12, "coarse": 1e-10, "method": "trap", "folder": tmp_path})()
    bench.deck = deck
    monkeypatch.setattr(comshift_bench, "logic_waves", lambda bench, held: ({}, 0.0))
    monkeypatch.setattr(comshift_bench, "copy_logic_image", lambda folder: None)
    held = type("Held", (), {"code": 1, "gain": 2})()
    comshift_bench.tran_runs(bench, held, [0.0, 1.2], [1e-9] * 2, "shared", ["v(a)"], ["0 0"] * 2, [[]] * 2)
    assert [entry[1:] for entry in seen] == [("1e-09", "0 0", "0 0")] * 2
    seen.clear()
    comshift_bench.tran_runs(bench, held, [0.6, 0.6], [1e-9, 2e-9], "split", ["v(a)"], ["0 0", "0 1"],
                             [[], [(0.5e-9, 0.51e-9)]], 5e-12)
    assert [entry[1] for entry in seen] == ["1e-09", "2e-09"]
    assert seen[1][2] == "0 1" and seen[0][3] == "0 0" and "5e-10 0" in seen[1][3]

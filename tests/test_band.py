import numpy as np
import pytest

from lomeas import MeasureError
from lomeas import band


def plan(top=2.6, ratio=1.04, span=0.08):
    """Sixteen bands falling by ratio per code, each spanning span over the tune points."""
    centre = top / (1 + span / 2) * ratio ** -np.arange(16)
    return np.outer(centre, [1 - span / 2, 1.0, 1 + span / 2])


RAILS = ((0, 0.9, 1.9e-3, 1.40), (15, 0.9, 1.8e-3, 1.38), (0, 1.3, 2.1e-3, 1.44))


def log_text(freq, periods=band.PERIODS, rails=RAILS, sink=(0.25, 0.12)):
    lines = [f"rail {code} {tune} {current:.6g} {rail:.6g}" for code, tune, current, rail in rails]
    if sink:
        lines.append(f"sink 0 1.3 {sink[0]:.6g} {sink[1]:.6g}")
    for code, row in enumerate(freq):
        for tune, f in zip(band.TUNE_POINTS, row):
            first = 7e-9
            lines.append(f"point {code} {tune} {first:.6e} {first + periods / (f * 1e9):.6e} 22e-9")
    return "\n".join(lines)


def test_points_round_trip_to_frequency():
    freq = plan()
    assert np.allclose(band.read_points(log_text(freq)), freq, rtol=1e-5)


def test_factor_of_two_in_periods_is_seen():
    freq = plan()
    assert not np.allclose(band.read_points(log_text(freq, periods=2 * band.PERIODS)), freq, rtol=0.2)


def test_coverage_of_a_known_plan():
    freq = plan(top=2.6, ratio=1.04, span=0.08)
    low, high = band.coverage(freq)
    assert high == pytest.approx(2.6, rel=1e-9)
    assert low == pytest.approx(freq[-1, 0], rel=1e-9)


def test_coverage_stops_at_a_gap():
    freq = plan(ratio=1.04, span=0.08)
    freq[9:] *= 0.8
    low, high = band.coverage(freq)
    assert low == pytest.approx(freq[8, 0])


def test_coverage_without_the_centre_fails():
    with pytest.raises(MeasureError):
        band.coverage(plan(top=1.5))


def test_overlap_of_a_known_pair():
    freq = np.array([[2.0, 2.05, 2.1], [1.95, 2.0, 2.05]])
    assert band.overlaps_pct(freq)[0] == pytest.approx(50.0)


def test_overlap_takes_the_smaller_span_in_both_orders():
    wide_first = np.array([[2.0, 2.1, 2.2], [1.95, 2.0, 2.05]])
    wide_second = np.array([[2.1, 2.15, 2.2], [1.9, 2.0, 2.1]])
    assert band.overlaps_pct(wide_first)[0] == pytest.approx(50.0)
    assert band.overlaps_pct(wide_second)[0] == pytest.approx(0.0)


def test_gap_gives_negative_overlap():
    freq = np.array([[2.2, 2.25, 2.3], [2.0, 2.05, 2.1]])
    assert band.overlaps_pct(freq)[0] < 0


def test_step_sign_catches_a_rising_code():
    freq = plan()
    freq[5] = freq[4] * 1.01
    assert band.steps_mhz(freq).min() < 0
    assert band.steps_mhz(plan()).min() > 0


def test_kvco_of_a_known_slope():
    freq = np.array([[2.0, 2.08, 2.16]])
    assert band.kvco_mhz_v(freq)[0] == pytest.approx(200.0)


def test_kvco_extremes_in_both_orders():
    low_first = np.array([[2.0, 2.04, 2.08], [1.9, 2.0, 2.1]])
    low_second = low_first[::-1]
    for freq in (low_first, low_second):
        figures = band.figures(np.vstack([freq] + [freq[-1:] * 0.97 ** k for k in range(1, 15)]))
        assert figures["kvco_max_mhz_v"] == pytest.approx(250.0, rel=1e-6)


def test_missing_point_fails():
    text = "\n".join(log_text(plan()).splitlines()[:-1])
    with pytest.raises(MeasureError):
        band.read_points(text)


def test_failed_measure_fails():
    text = log_text(plan()).replace("point 3 0.9 7.000000e-09", "point 3 0.9 -1", 1)
    with pytest.raises(MeasureError):
        band.read_points(text)


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        band.read_points(open("tests/cases/garbled_band.log").read())


def test_main_fails_on_an_empty_log(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text("")
    assert band.main([str(path)]) == 1
    assert "error" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(plan()))
    assert band.main([str(path)]) == 0
    assert "cover_hi_ghz = 2.6" in capsys.readouterr().out


def test_uncovered_centre_leaves_out_only_the_coverage(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(plan(top=3.6, ratio=1.02)))
    assert band.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "cover_lo_ghz =" not in out and "cover_hi_ghz =" not in out
    assert "kvco_max_mhz_v =" in out and "no band holds" in out


def test_rails_read_in_milliamps():
    rails = band.read_rails(log_text(plan(), rails=((0, 0.9, 2.0e-3, 1.4), (15, 0.9, 1.0e-3, 1.3), (0, 1.3, 2.2e-3, 1.45))))
    assert rails[(0, 0.9)] == pytest.approx((2.0, 1.4))
    assert rails[(15, 0.9)] == pytest.approx((1.0, 1.3))
    assert rails[(0, 1.3)] == pytest.approx((2.2, 1.45))


def test_missing_rail_fails():
    with pytest.raises(MeasureError):
        band.read_rails(log_text(plan(), rails=((0, 0.9, 2.0e-3, 1.4), (15, 0.9, 1.0e-3, 1.3))))


def test_failed_rail_measure_fails():
    with pytest.raises(MeasureError):
        band.read_rails(log_text(plan(), rails=((0, 0.9, -1, 1.4), (15, 0.9, 1.0e-3, 1.3), (0, 1.3, 2e-3, 1.4))))


def test_garbled_rail_fails():
    with pytest.raises(MeasureError):
        band.read_rails("rail 0 0.9 1.9e-3\nrail 15 0.9 1.8e-3 1.38")


def test_sink_margin_sign(tmp_path, capsys):
    for (vds, vdsat), margin in (((0.30, 0.12), "180"), ((0.12, 0.30), "-180")):
        path = tmp_path / "run.log"
        path.write_text(log_text(plan(), sink=(vds, vdsat)))
        assert band.main([str(path)]) == 0
        assert f"sink_margin_mv = {margin}\n" in capsys.readouterr().out


def test_missing_sink_line_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(plan(), sink=None))
    assert band.main([str(path)]) == 1
    assert "no sink line" in capsys.readouterr().err


def test_failed_sink_measure_fails():
    with pytest.raises(MeasureError):
        band.read_sink(log_text(plan(), sink=(0.25, -1)))


def test_band_ratio_of_a_known_plan():
    figures = band.figures(plan(ratio=1.04))
    assert figures["band_ratio"] == pytest.approx(1.04 ** 15)
    assert figures["r0"] == pytest.approx(1.04)


def test_main_prints_rails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log_text(plan(), rails=((0, 0.9, 2.0e-3, 1.4), (15, 0.9, 1.0e-3, 1.3), (0, 1.3, 2.2e-3, 1.45))))
    assert band.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "i0_ma = 2\n" in out and "rail15_v = 1.3\n" in out and "i0_top_ma = 2.2\n" in out

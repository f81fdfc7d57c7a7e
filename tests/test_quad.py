import numpy as np
import pytest

from lomeas import MeasureError
from lomeas import quad


def quadrature(freq, lag_deg, stop=20e-9, step=0.5e-12, vdd=1.8):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * freq * time
    lag = np.deg2rad(lag_deg)
    square = lambda x: vdd * (np.sin(x) > 0)
    return time, {"lo_ip": square(phase), "lo_in": square(phase + np.pi),
                  "lo_qp": square(phase - lag), "lo_qn": square(phase - lag + np.pi)}


def write(path, time, waves, names=quad.OUTPUTS):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_ideal_quadrature_has_no_error():
    time, waves = quadrature(900e6, 90)
    i_edges, q_edges = quad.edges_in(time, waves, 0, time[-1])
    assert quad.iq_error_deg(i_edges, q_edges) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("lag", [88.0, 92.5])
def test_known_lag_is_measured_with_its_sign(lag):
    time, waves = quadrature(900e6, lag)
    i_edges, q_edges = quad.edges_in(time, waves, 0, time[-1])
    assert quad.iq_error_deg(i_edges, q_edges) == pytest.approx(lag - 90, abs=0.05)


def test_swapped_q_pair_reads_as_270():
    time, waves = quadrature(900e6, 90)
    waves["lo_qp"], waves["lo_qn"] = waves["lo_qn"], waves["lo_qp"]
    i_edges, q_edges = quad.edges_in(time, waves, 0, time[-1])
    assert quad.iq_error_deg(i_edges, q_edges) == pytest.approx(180, abs=0.1)


def test_ordered_cycles_reject_wrong_rate_and_order():
    time, waves = quadrature(900e6, 90)
    i_edges, q_edges = quad.edges_in(time, waves, 0, time[-1])
    assert quad.ordered_cycles(i_edges, q_edges, 1 / 900e6) == len(i_edges) - 1
    assert quad.ordered_cycles(i_edges, q_edges, 2 / 900e6) == 0
    assert quad.ordered_cycles(q_edges, i_edges, 1 / 900e6) == 0


def test_main_prints_error_magnitude(tmp_path, capsys):
    time, waves = quadrature(900e6, 91)
    write(tmp_path / "w.txt", time, waves)
    assert quad.main([str(tmp_path / "w.txt"), "2e-9"]) == 0
    out = capsys.readouterr().out
    assert "iq_error_deg = 1" in out and "iq_signed_deg = 1" in out


def test_main_fails_without_q_edges(tmp_path, capsys):
    time, waves = quadrature(900e6, 90)
    waves["lo_qp"] = np.zeros_like(time)
    waves["lo_qn"] = np.zeros_like(time)
    write(tmp_path / "w.txt", time, waves)
    assert quad.main([str(tmp_path / "w.txt"), "0"]) == 1


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        quad.phases_deg(np.array([1e-9]), np.array([1.2e-9]))

import numpy as np

from lomeas import chain
from test_quad import quadrature, write


def chain_waves(f_vco, lag2=90, lag4=90, vdd=1.8, step=1e-12):
    t2, w2 = quadrature(f_vco / 2, lag2, stop=20e-9, step=step)
    t4, w4 = quadrature(f_vco / 4, lag4, stop=20e-9, step=step)
    time = np.concatenate([t2, t4 + 20e-9])
    waves = {name: np.concatenate([w2[name], w4[name]]) for name in w2}
    waves["ck"] = vdd * (np.sin(2 * np.pi * f_vco * time) > 0)
    return time, waves


def run(tmp_path, time, waves):
    write(tmp_path / "w.txt", time, waves, names=("lo_ip", "lo_in", "lo_qp", "lo_qn", "ck"))
    return chain.main([str(tmp_path / "w.txt"), "1.8", "2.5e-9", "18.5e-9", "22.5e-9", "38.5e-9"])


def test_both_modes_counted(tmp_path, capsys):
    time, waves = chain_waves(2e9)
    assert run(tmp_path, time, waves) == 0
    out = capsys.readouterr().out
    assert "cycles_div2 = 15" in out and "cycles_div4 = 7" in out and "iq_cycles = 7" in out


def test_reversed_order_counts_nothing(tmp_path, capsys):
    time, waves = chain_waves(2e9, lag4=270)
    assert run(tmp_path, time, waves) == 0
    assert "iq_cycles = 0" in capsys.readouterr().out


def test_mode_stuck_at_div2_counts_nothing(tmp_path, capsys):
    time, waves = chain_waves(2e9)
    t2, w2 = quadrature(1e9, 90, stop=40e-9)
    for name in w2:
        waves[name] = np.interp(time, t2, w2[name])
    assert run(tmp_path, time, waves) == 0
    assert "cycles_div4 = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert chain.main([str(tmp_path / "none.txt"), "1.8", "0", "1", "2", "3"]) == 1


def test_frequencies_and_lag_printed(tmp_path, capsys):
    time, waves = chain_waves(2e9, lag2=80, lag4=100)
    assert run(tmp_path, time, waves) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert abs(float(figures["vco_div2_ghz"]) - 2.0) < 0.01
    assert abs(float(figures["vco_div4_ghz"]) - 2.0) < 0.01
    assert abs(float(figures["f_div2_mhz"]) - 1000) < 5
    assert abs(float(figures["f_div4_mhz"]) - 500) < 3
    assert abs(float(figures["iq_lag_div2_deg"]) - 80) < 1
    assert abs(float(figures["iq_lag_div4_deg"]) - 100) < 1

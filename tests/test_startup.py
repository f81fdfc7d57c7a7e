import numpy as np
import pytest

from lomeas import MeasureError
from lomeas import startup


def start_record(t_en=1e-9, t_run=6e-9, freq=2e9, vdd=1.8, stop=30e-9, step=1e-12):
    time = np.arange(0, stop, step)
    en = vdd * (time > t_en)
    vbp = np.where(time < t_en, vdd, 0.4 + (vdd - 0.4) * np.exp(-(time - t_en) / 0.5e-9))
    vr = np.where(time < t_en, 0, 1.3 * (1 - np.exp(-np.clip(time - t_en, 0, None) / 0.6e-9)))
    ramp = np.clip((time - t_run + 2e-9) / 2e-9, 0, 1)
    ck = vdd / 2 + ramp * vdd / 2 * np.sign(np.sin(2 * np.pi * freq * (time - t_run + 2e-9)))
    ck[time < t_run - 2e-9] = 0
    return time, {"en": en, "vbp": vbp, "vr": vr, "ck": ck}


def test_clock_start_of_a_known_ramp():
    time, waves = start_record(t_run=6e-9)
    start = startup.clock_start(time, waves["ck"], 1.8)
    assert 5.5e-9 < start < 6.6e-9


def test_settle_time_of_a_known_exponential():
    time, waves = start_record()
    settled = startup.settle_time(time, waves["vbp"], 0.01)
    assert settled - 1e-9 == pytest.approx(0.5e-9 * np.log(1.4 / 0.004), rel=0.05)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        startup.settle_time(time, time * 1e8, 0.01)


def save(path, time, waves):
    np.savetxt(path, np.column_stack([x for name in ("en", "vbp", "vr", "ck") for x in (time, waves[name])]))


def test_main_reports_from_the_enable_edge(tmp_path, capsys):
    time, waves = start_record(t_en=1e-9, t_run=9e-9)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 0
    value = float(capsys.readouterr().out.split("t_start_ns = ")[1].split()[0])
    assert 7.4 < value < 8.6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_main_takes_the_slower_record_in_either_order(tmp_path, capsys, order):
    paths = []
    for index, t_run in enumerate((6e-9, 12e-9)):
        time, waves = start_record(t_en=1e-9, t_run=t_run)
        save(tmp_path / f"s{index}.txt", time, waves)
        paths.append(str(tmp_path / f"s{index}.txt"))
    assert startup.main(["1.8", *(paths[i] for i in order)]) == 0
    value = float(capsys.readouterr().out.split("t_start_ns = ")[1].split()[0])
    assert 10.4 < value < 11.6


def test_dead_clock_fails(tmp_path):
    time, waves = start_record()
    waves["ck"] = np.zeros_like(time)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 1

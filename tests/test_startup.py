import numpy as np
import pytest

from lomeas import MeasureError
from lomeas import startup


def start_record(t_en=60e-9, t_run=66e-9, freq=2e9, vdd=1.8, stop=90e-9, step=4e-12, idle=0.4e-6, hold=1.5):
    time = np.arange(0, stop, step)
    en = vdd * (time > t_en)
    after = np.clip(time - t_en, 0, None)
    vbn = np.where(time < t_en, 0, 0.8 * (1 - np.exp(-after / 0.5e-9)))
    vs = np.where(time < t_en, 0, 0.3 * (1 - np.exp(-after / 0.6e-9)))
    ramp = np.clip((time - t_run + 2e-9) / 2e-9, 0, 1)
    ck = vdd / 2 + ramp * vdd / 2 * np.sign(np.sin(2 * np.pi * freq * (time - t_run + 2e-9)))
    ck[time < t_run - 2e-9] = 0
    supply = np.where(time < t_en, idle, 5e-3)
    p1 = np.where(time < t_en, vdd / 2 + hold / 2, vdd / 2)
    n1 = np.where(time < t_en, vdd / 2 - hold / 2, vdd / 2)
    return time, {"en": en, "vbn": vbn, "vs": vs, "ck": ck, "supply": supply, "p1": p1, "n1": n1}


def test_clock_start_of_a_known_ramp():
    time, waves = start_record(t_run=66e-9)
    start = startup.clock_start(time, waves["ck"], 1.8)
    assert 65.0e-9 < start < 66.6e-9


def test_settle_time_of_a_known_exponential():
    time, waves = start_record()
    settled = startup.settle_time(time, waves["vbn"], 0.01)
    assert settled - 60e-9 == pytest.approx(0.5e-9 * np.log(100), rel=0.05)


def test_unsettled_signal_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        startup.settle_time(time, time * 1e8, 0.01)


def save(path, time, waves):
    np.savetxt(path, np.column_stack([x for name in startup.SIGNALS for x in (time, waves[name])]))


def test_main_reports_from_the_enable_edge(tmp_path, capsys):
    time, waves = start_record(t_en=60e-9, t_run=68e-9)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 0
    value = float(capsys.readouterr().out.split("t_start_ns = ")[1].split()[0])
    assert 7.4 < value < 8.6


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_main_takes_the_slower_record_in_either_order(tmp_path, capsys, order):
    paths = []
    for index, t_run in enumerate((65e-9, 71e-9)):
        time, waves = start_record(t_en=60e-9, t_run=t_run)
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


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def test_idle_current_and_hold_of_a_known_record(tmp_path, capsys):
    time, waves = start_record(idle=0.4e-6, hold=1.5)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 0
    out = capsys.readouterr().out
    assert figure(out, "idle_low_ua") == pytest.approx(0.4, rel=0.01)
    assert figure(out, "p1_n1_v") == pytest.approx(1.5, rel=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_idle_and_hold_in_either_order(tmp_path, capsys, order):
    paths = []
    for index, (idle, hold) in enumerate(((0.2e-6, 1.6), (0.8e-6, 0.9))):
        time, waves = start_record(idle=idle, hold=hold)
        save(tmp_path / f"s{index}.txt", time, waves)
        paths.append(str(tmp_path / f"s{index}.txt"))
    assert startup.main(["1.8", *(paths[i] for i in order)]) == 0
    out = capsys.readouterr().out
    assert figure(out, "idle_low_ua") == pytest.approx(0.8, rel=0.01)
    assert figure(out, "p1_n1_v") == pytest.approx(0.9, rel=0.01)


def test_reversed_hold_is_negative(tmp_path, capsys):
    time, waves = start_record(hold=-1.2)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 0
    assert figure(capsys.readouterr().out, "p1_n1_v") == pytest.approx(-1.2, rel=0.01)


def test_short_enable_low_fails(tmp_path):
    time, waves = start_record(t_en=20e-9, t_run=26e-9, stop=50e-9)
    save(tmp_path / "s.txt", time, waves)
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 1


def test_record_without_the_supply_column_fails(tmp_path):
    time, waves = start_record()
    np.savetxt(tmp_path / "s.txt", np.column_stack([x for name in ("en", "vbn", "vs", "ck") for x in (time, waves[name])]))
    assert startup.main(["1.8", str(tmp_path / "s.txt")]) == 1


def test_settle_band_in_volts_for_a_low_node():
    time = np.linspace(0, 10e-9, 1001)
    foot = 0.1 + 0.05 * np.exp(-time / 1e-9)
    relative = startup.settle_time(time, foot, 0.05)
    banded = startup.settle_time(time, foot, 0, band=0.02)
    assert banded == pytest.approx(1e-9 * np.log(0.05 / 0.02), abs=0.05e-9)
    assert relative > banded

from pathlib import Path

import numpy as np
import pytest

from lomodel import ModelError, band, blocks, tables
from lomodel.band import BandModel, Load, Ring, Source

CASES = Path(__file__).parent / "cases"
RAILS = np.array([0.8, 1.3, 1.8])
RING_MA_PER_V = 1.0


def synthetic(current=1.4e-3, unit=3e-15, base=100e-15, slope_per_volt=0.1):
    """A model whose source gives current at 0.9 V, rising by slope_per_volt of itself per volt of tune and
    flat in rail, and whose ring draws 1 mA per volt of rail with a period of (C0 + n Cu) (12e9 - 4e9 VR) s/F."""
    rails = np.linspace(0.6, 1.9, 27)
    tunes = np.linspace(0.5, 1.3, 9)
    grid = current * (1 + slope_per_volt * (tunes - 0.9))[None, :] * np.ones((len(rails), 1))
    source = Source(rails, tunes, grid)
    delay = {code: (base + code * unit) * (12e9 - 4e9 * RAILS) / 6 for code in (0, 15)}
    ring = Ring(RAILS, delay, {code: RING_MA_PER_V * 1e-3 * RAILS for code in (0, 15)})
    return BandModel(source, ring, Load(unit=unit, extra={0: 30.0, 15: 35.0}, core={}))


def expected(code, tune, current=1.4e-3, unit=3e-15, base=100e-15, slope_per_volt=0.1):
    rail = current * (1 + slope_per_volt * (tune - 0.9)) / (RING_MA_PER_V * 1e-3)
    return 1 / ((base + code * unit) * (12e9 - 4e9 * rail))


def test_band_curve_known_answer():
    print("band curve of a synthetic corner against its closed form")
    model = synthetic()
    for code in (0, 7, 15):
        for tune in (0.5, 0.9, 1.3):
            assert model.frequency(code, tune) == pytest.approx(expected(code, tune), rel=1e-6)
    point = model.parameters(0, 0.9)
    assert point["c0"] == pytest.approx(100e-15, rel=1e-6)
    assert point["cu"] == pytest.approx(3e-15, rel=1e-9)
    assert point["rail"] == pytest.approx(1.4, rel=1e-5)


def test_factor_of_two_in_capacitance_halves_the_frequency():
    print("doubled node capacitance")
    plain, doubled = synthetic(), synthetic(unit=6e-15, base=200e-15)
    for code in (0, 15):
        assert doubled.frequency(code, 0.9) == pytest.approx(plain.frequency(code, 0.9) / 2, rel=1e-6)


def test_factor_of_two_in_current_shows():
    print("doubled source current")
    plain, doubled = synthetic(current=0.85e-3), synthetic(current=1.7e-3)
    assert doubled.frequency(7, 0.9) == pytest.approx(expected(7, 0.9, current=1.7e-3), rel=1e-6)
    assert doubled.frequency(7, 0.9) / plain.frequency(7, 0.9) > 1.5


def test_table_rows_fall_with_code_and_rise_with_tune():
    table = synthetic().table()
    assert table.shape == (16, 3)
    assert (np.diff(table[:, 1]) < 0).all()
    assert (np.diff(table, axis=1) > 0).all()


def test_gain_per_current_known_answer():
    print("df/dI of the synthetic corner")
    model = synthetic()
    step = 1e-4
    di = 1.4e-3 * 0.1 * 2 * step
    slope = (expected(7, 0.9 + step) - expected(7, 0.9 - step)) / di
    assert model.gain_per_current(7, step=step) == pytest.approx(slope, rel=1e-4)


def test_rail_outside_the_ring_runs_fails():
    model = synthetic(current=2.5e-3)
    with pytest.raises(ModelError):
        model.frequency(0, 0.9)


def test_inequalities_of_a_known_table():
    table = np.outer(1.02 ** -np.arange(16.0), [0.97, 1.0, 1.03]) * 2e9
    margins = band.inequalities(table)
    assert margins["r0"] == pytest.approx(1.02)
    assert margins["band_ratio"] == pytest.approx(1.02 ** 15)
    assert margins["span0_pct"] == pytest.approx(100 * (1.03 / 0.97 - 1))
    assert margins["overlap0_margin_pct"] == pytest.approx(100 * (1.03 / 0.97 - 1) - 2 - 0.5)


@pytest.mark.parametrize("errors", [(1.0, 2.0, 0.5), (2.0, 0.5, 1.0), (0.5, 1.0, -2.0)])
def test_centre_error_picks_the_worst_in_any_order(errors):
    print(f"errors {errors} in percent")
    core = {0: 2.0e9, 7: 1.7e9, 15: 1.5e9}
    model = {code: value * (1 + error / 100) for (code, value), error in zip(core.items(), errors)}
    worst, code = band.centre_error(model, core)
    assert worst == pytest.approx(max(abs(error) for error in errors), rel=1e-9)
    assert code == list(core)[int(np.argmax(np.abs(errors)))]


def test_centre_error_needs_the_same_codes():
    with pytest.raises(ModelError):
        band.centre_error({0: 1.0}, {0: 1.0, 7: 1.0})


# Readers of the recorded block runs

def test_source_grid_of_a_recorded_run():
    print("recorded source run at ff_hot")
    rails, tunes, current = blocks.read_source((CASES / "model_source.log").read_text())
    assert tunes[0] == pytest.approx(0.5) and tunes[-1] == pytest.approx(1.3)
    assert current.shape == (len(rails), len(tunes))
    assert (np.diff(current, axis=1) > 0).all()


def test_source_with_a_point_missing_fails():
    lines = (CASES / "model_source.log").read_text().splitlines()
    with pytest.raises(ModelError):
        blocks.read_source("\n".join(lines[:-1]))


@pytest.mark.parametrize("line", ["source 1.5 0.9", "source 1.5 0.9 abc", "source 1.5 0.9 $&is"])
def test_garbled_source_line_fails(line):
    text = (CASES / "model_source.log").read_text() + line + "\n"
    with pytest.raises(ModelError):
        blocks.read_source(text)


def test_empty_log_fails():
    for reader in (blocks.read_source, blocks.read_load, blocks.read_core):
        with pytest.raises(ModelError):
            reader("")


def test_load_of_a_recorded_run():
    print("recorded AC run at ff_hot")
    runs = blocks.read_load((CASES / "model_load.log").read_text())
    load = band.load_from_runs(runs, wiring_step_ff=1.5)
    assert 1e-15 < load.unit < 5e-15
    assert load.core[15] > load.core[0]
    assert load.extra[0] > 1.5 and load.extra[15] > load.extra[0]


def test_load_without_code_15_fails():
    text = "\n".join(line for line in (CASES / "model_load.log").read_text().splitlines()
                     if not line.startswith("load 15 "))
    with pytest.raises(ModelError):
        blocks.read_load(text)


def test_delay_of_a_recorded_run():
    rails = [1.6819, 1.6119, 1.5419]
    delays = blocks.read_delay((CASES / "model_delay.log").read_text(), rails)
    assert (np.diff(delays[0]["delay"]) < 0).all()
    assert (delays[15]["delay"] > delays[0]["delay"]).all()


def test_delay_with_a_failed_measure_fails():
    text = (CASES / "model_delay.log").read_text().replace("0.00428255", "")
    with pytest.raises(ModelError):
        blocks.read_delay(text, [1.6819, 1.6119, 1.5419])


def test_delay_with_a_missing_rail_fails():
    with pytest.raises(ModelError):
        blocks.read_delay((CASES / "model_delay.log").read_text(), [1.6819, 1.6119, 1.5])


def test_core_frequency_known_answer():
    print("recorded core run at ff_hot: three periods from the fourth rise")
    core = blocks.read_core((CASES / "model_core.log").read_text())
    assert core[0]["frequency"] == pytest.approx(3 / (1.02096e-8 - 9.20851e-9), rel=1e-9)
    assert core[15]["rail"] == pytest.approx(1.59704)


def test_core_with_swapped_edges_fails():
    text = "core 0 8e-9 9.5e-9 9e-9 0.003 1.5\ncore 7 8e-9 9e-9 1e-8 0.003 1.5\ncore 15 8e-9 9e-9 1e-8 0.003 1.5\n"
    with pytest.raises(ModelError):
        blocks.read_core(text)


def test_core_with_a_code_missing_fails():
    text = "\n".join((CASES / "model_core.log").read_text().splitlines()[:-1])
    with pytest.raises(ModelError):
        blocks.read_core(text)


def test_wiring_and_plates_from_netlist_capacitors():
    print("capacitors of lo_core only, with SPICE suffixes")
    text = (".subckt lo_core P N VDD VSS\nCw0 p VSS 10f\nCw1 p n 2e-15\nCw2 p1 VDD 3e-15\nX0 p a b c nfet w=1\n"
            "Cw3 xu1_0_pa VSS 3e-15\nCw4 xu1_0_pa p1 1e-15\nCw5 xu1_0_pb BAND0 2e-15\n.ends lo_core\n"
            ".subckt lo_buffer P N\ncw9 p VSS 100f\n.ends lo_buffer\n")
    wiring = blocks.wiring_ff(text)
    assert wiring["p"] == pytest.approx(12.0)
    assert wiring["n"] == pytest.approx(2.0)
    assert wiring["p1"] == pytest.approx(4.0)
    assert blocks.plate_ff(text) == pytest.approx(2.5)


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("1.5e-14", 1.5e-14), ("2meg", 2e6), ("3.3k", 3.3e3), ("x1", None)])
def test_spice_values(text, value):
    if value is None:
        assert blocks.spice_value(text) is None
    else:
        assert blocks.spice_value(text) == pytest.approx(value)


# Band tables

def test_table_text_round_trip():
    table = synthetic().table()
    settings = {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"}
    text = tables.format_table("tt", settings, table, "a synthetic corner")
    assert text.startswith("# ")
    assert "model" in text.splitlines()[1]
    assert np.allclose(tables.read_table(text), table, rtol=1e-6)


@pytest.mark.parametrize("change", ["drop", "garble", "swap"])
def test_broken_table_fails(change):
    settings = {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"}
    lines = tables.format_table("tt", settings, synthetic().table(), "a synthetic corner").splitlines()
    if change == "drop":
        lines = lines[:-1]
    elif change == "garble":
        lines[5] = "2 1.9e9 x 2.0e9"
    else:
        lines[4], lines[5] = lines[5], lines[4]
    with pytest.raises(ModelError):
        tables.read_table("\n".join(lines))


def test_table_with_a_bad_frequency_fails():
    table = synthetic().table()
    table[3, 1] = -1
    with pytest.raises(ModelError):
        tables.format_table("tt", {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"},
                            table, "a synthetic corner")


def test_unknown_corner_or_kit_fails(tmp_path):
    from lomodel import corners
    with pytest.raises(ModelError):
        corners.corner_settings("nocorner")
    with pytest.raises(ModelError):
        corners.header("tt", 1.8, 27, "nom", "nom", kit=tmp_path / "nokit")


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    from lomodel import bench
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


def test_failed_ngspice_run_raises(tmp_path):
    print("ngspice on a deck with an unknown subcircuit")
    setup = blocks.Setup(header=tmp_path / "h.spice", netlist=tmp_path / "n.spice", cells=tmp_path / "c.spice",
                         vdd=1.8, folder=tmp_path, timeout=20)
    with pytest.raises(ModelError):
        blocks.run(setup, "broken", "broken deck\nx1 a b nosuchcell\n.end\n")

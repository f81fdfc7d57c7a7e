from pathlib import Path

import numpy as np
import pytest

from lomodel import ModelError, band, blocks, tables
from lomodel.band import BandModel, Load, Ring, Sink

CASES = Path(__file__).parent / "cases"
RAILS = np.array([1.40, 1.50])
# The synthetic ring's voltage is 1.2 V plus 0.18 V/mA, and its charge per period k (C0 + n Cu) with k = 6
RAIL_AT_ZERO = 1.2
RAIL_PER_AMP = 180.0
CHARGE_K = 6.0
VDD = 1.8


def synthetic(current=1.4e-3, unit=3e-15, base=100e-15, slope_per_volt=0.1, rails=RAILS):
    """A model whose sink gives current at 0.9 V, rising by slope_per_volt of itself per volt of tune and
    flat in the foot, and whose ring runs at I / (k (C0 + n Cu) V(I))."""
    feet = np.linspace(0.0, 0.9, 19)
    tunes = np.linspace(0.5, 1.3, 9)
    grid = current * (1 + slope_per_volt * (tunes - 0.9))[None, :] * np.ones((len(feet), 1))
    currents = (rails - RAIL_AT_ZERO) / RAIL_PER_AMP
    delay = {code: CHARGE_K * (base + code * unit) * rails / currents / 6 for code in (0, 15)}
    ring = Ring(rails, delay, {code: currents for code in (0, 15)})
    return BandModel(Sink(feet, tunes, grid), ring, Load(unit=unit, extra={0: 30.0, 15: 35.0}, core={}), VDD)


def expected(code, tune, current=1.4e-3, unit=3e-15, base=100e-15, slope_per_volt=0.1):
    current = current * (1 + slope_per_volt * (tune - 0.9))
    return current / (CHARGE_K * (base + code * unit) * (RAIL_AT_ZERO + RAIL_PER_AMP * current))


def test_band_curve_known_answer():
    print("band curve of a synthetic corner against its closed form")
    model = synthetic()
    for code in (0, 7, 15):
        for tune in (0.5, 0.9, 1.3):
            assert model.frequency(code, tune) == pytest.approx(expected(code, tune), rel=1e-6)
    point = model.parameters(0, 0.9)
    assert point["c0"] == pytest.approx(100e-15, rel=1e-6)
    assert point["cu"] == pytest.approx(3e-15, rel=1e-9)
    assert point["k"] == pytest.approx(CHARGE_K, rel=1e-6)
    assert point["current"] == pytest.approx(1.4e-3, rel=1e-6)
    assert point["rail"] == pytest.approx(RAIL_AT_ZERO + RAIL_PER_AMP * 1.4e-3, rel=1e-6)
    assert point["foot"] == pytest.approx(VDD - point["rail"], rel=1e-9)


def test_fine_span_follows_the_rail_slope():
    print("a 10% current step gives less than 10% of span once the rail climbs with current")
    model = synthetic(slope_per_volt=0.125)
    step = 1.05 / 0.95 - 1
    span = model.frequency(0, 1.3) / model.frequency(0, 0.5) - 1
    low, high = 1.4e-3 * 0.95, 1.4e-3 * 1.05
    rail = lambda current: RAIL_AT_ZERO + RAIL_PER_AMP * current
    assert span == pytest.approx((1 + step) * rail(low) / rail(high) - 1, rel=1e-6)
    assert 0.5 * step < span < 0.9 * step


def test_factor_of_two_in_capacitance_halves_the_frequency():
    print("doubled node capacitance")
    plain, doubled = synthetic(), synthetic(unit=6e-15, base=200e-15)
    for code in (0, 15):
        assert doubled.frequency(code, 0.9) == pytest.approx(plain.frequency(code, 0.9) / 2, rel=1e-6)


def test_factor_of_two_in_current_shows():
    print("doubled sink current")
    plain, doubled = synthetic(current=1.2e-3), synthetic(current=2.4e-3, rails=np.array([1.55, 1.70]))
    assert doubled.frequency(7, 0.9) == pytest.approx(expected(7, 0.9, current=2.4e-3), rel=1e-6)
    assert doubled.frequency(7, 0.9) / plain.frequency(7, 0.9) > 1.5


def test_table_rows_fall_with_code_and_rise_with_tune():
    table = synthetic().table()
    assert table.shape == (16, 3)
    assert (np.diff(table[:, 1]) < 0).all()
    assert (np.diff(table, axis=1) > 0).all()


def test_gain_per_current_known_answer():
    print("df/dI of the synthetic corner along V(I)")
    model = synthetic()
    current, delta = 1.4e-3, 1e-8
    ring = lambda i: i / (CHARGE_K * (100e-15 + 7 * 3e-15) * (RAIL_AT_ZERO + RAIL_PER_AMP * i))
    slope = (ring(current + delta) - ring(current - delta)) / (2 * delta)
    assert model.gain_per_current(7) == pytest.approx(slope, rel=1e-4)


def test_current_outside_the_ring_runs_fails():
    model = synthetic(current=3.5e-3)
    with pytest.raises(ModelError):
        model.frequency(0, 0.9)


def test_inequalities_of_a_known_table():
    table = np.outer(1.02 ** -np.arange(16.0), [0.97, 1.0, 1.03]) * 2e9
    margins = band.inequalities(table)
    assert margins["r0"] == pytest.approx(1.02)
    assert margins["band_ratio"] == pytest.approx(1.02 ** 15)
    assert margins["span0_pct"] == pytest.approx(100 * (1.03 / 0.97 - 1))
    assert margins["overlap0_margin_pct"] == pytest.approx(100 * (1.03 / 0.97 - 1) - 2 - 0.5)


# Tuning plan over corners

def plan_table(top_hz, span, r0):
    """Band table with equal units: f(n, v) = top / ((1 + n (r0 - 1)) (1 + span)^((1.3 - v) / 0.8))."""
    tunes = np.array([0.5, 0.9, 1.3])
    codes = np.arange(16.0)[:, None]
    return top_hz / ((1 + codes * (r0 - 1)) * (1 + span) ** ((1.3 - tunes) / 0.8))


# B(fast) = 1.75 gives r0(slow) of 1.077 to 1.082, because B - 1 grows with the capacitor corner
@pytest.mark.parametrize("slow_r0", [1.077, 1.082])
def test_slow_gap_row_fails_with_8_percent_of_span_at_the_slow_corner(slow_r0):
    print(f"s(slow) = 8.0%, B(fast) = 1.75, r0(slow) = {slow_r0}")
    fast = plan_table(3.0e9, 0.09, 1 + 0.75 / 15)
    slow = plan_table(1.95e9, 0.080, slow_r0)
    rows = {(row.name, row.corner): row for row in band.plan_rows({"ss_cold": (slow, "high"), "ff_hot": (fast, "low")})}
    gap = rows[("coverage", "ss_cold")]
    assert gap.value == pytest.approx(8.0)
    assert gap.bound == pytest.approx(100 * (slow_r0 - 1) + 0.5)
    assert not gap.met
    assert ("coverage", "ff_hot") not in rows


@pytest.mark.parametrize("slow_r0", [1.077, 1.082])
def test_slow_gap_row_passes_with_enough_span(slow_r0):
    print(f"s(slow) = 8.8%, B(fast) = 1.75, r0(slow) = {slow_r0}")
    fast = plan_table(3.0e9, 0.09, 1 + 0.75 / 15)
    slow = plan_table(1.95e9, 0.088, slow_r0)
    rows = {(row.name, row.corner): row for row in band.plan_rows({"ss_cold": (slow, "high"), "ff_hot": (fast, "low")})}
    assert rows[("coverage", "ss_cold")].met


def test_fast_rows_take_b_and_span_at_the_fast_corner():
    print("B = 1.75 and s = 9% at the fast corner, 3.0 GHz top")
    fast = plan_table(3.0e9, 0.09, 1 + 0.75 / 15)
    slow = plan_table(1.95e9, 0.088, 1 + 1.6 * 0.75 / 15)
    rows = {(row.name, row.corner): row for row in band.plan_rows({"ss_cold": (slow, "high"), "ff_hot": (fast, "low")})}
    ratio = 1 + 15 * 0.75 / 15
    assert rows[("coverage_low", "ff_hot")].value == pytest.approx(3.0 / (ratio * 1.09))
    assert rows[("coverage_low", "ff_hot")].met
    assert rows[("kvco_max", "ff_hot")].value == pytest.approx(3.0 * 0.09 / 1.09)
    assert rows[("kvco_max", "ff_hot")].met
    assert rows[("counter", "ff_hot")].value == pytest.approx(3.0)
    assert rows[("coverage_high", "ss_cold")].value == pytest.approx(1.95)
    assert rows[("kvco_min", "ss_cold")].value == pytest.approx(slow[15, 0] * 0.088 / 1e9)
    assert ("coverage_low", "ss_cold") not in rows and ("coverage_high", "ff_hot") not in rows


def test_fast_rows_fail_on_a_fast_top():
    print("3.7 GHz top with s = 12% at the fast corner")
    rows = {row.name: row for row in band.plan_rows({"ff_cold": (plan_table(3.7e9, 0.12, 1.05), "low")})}
    assert not rows["counter"].met and not rows["kvco_max"].met


def test_overlap_row_at_nominal_capacitors():
    rows = band.plan_rows({"tt": (plan_table(2.4e9, 0.09, 1.06), "nom")})
    assert [row.name for row in rows] == ["overlap"]
    assert rows[0].value == pytest.approx((1.09 - 1.06) / 0.09)
    assert rows[0].met
    assert not band.plan_rows({"tt": (plan_table(2.4e9, 0.07, 1.06), "nom")})[0].met


def test_plan_with_a_bad_table_or_corner_fails():
    with pytest.raises(ModelError):
        band.plan_rows({"tt": (plan_table(2.4e9, 0.09, 1.06)[:15], "nom")})
    with pytest.raises(ModelError):
        band.plan_rows({"tt": (plan_table(2.4e9, 0.09, 1.06), "typical")})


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

def test_sink_grid_of_a_recorded_run():
    print("recorded sink run")
    feet, tunes, current = blocks.read_sink((CASES / "model_sink.log").read_text())
    assert tunes[0] == pytest.approx(0.5) and tunes[-1] == pytest.approx(1.3)
    assert feet[0] == pytest.approx(0.05) and feet[-1] > 0.8
    assert current.shape == (len(feet), len(tunes))
    assert (np.diff(current, axis=1) > 0).all()


def test_sink_with_a_point_missing_fails():
    lines = (CASES / "model_sink.log").read_text().splitlines()
    with pytest.raises(ModelError):
        blocks.read_sink("\n".join(lines[:-1]))


@pytest.mark.parametrize("line", ["sink 0.3 0.9", "sink 0.3 0.9 abc", "sink 0.3 0.9 $&is"])
def test_garbled_sink_line_fails(line):
    text = (CASES / "model_sink.log").read_text() + line + "\n"
    with pytest.raises(ModelError):
        blocks.read_sink(text)


def test_sink_at_zero_current_fails():
    text = (CASES / "model_sink.log").read_text().replace("sink 0.05 0.5 ", "sink 0.05 0.5 -1e-30 $ ", 1)
    text = "\n".join(line.split(" $ ")[0] for line in text.splitlines())
    with pytest.raises(ModelError):
        blocks.read_sink(text)


def test_empty_log_fails():
    for reader in (blocks.read_sink, blocks.read_load, blocks.read_core):
        with pytest.raises(ModelError):
            reader("")


def test_load_of_a_recorded_run():
    print("recorded AC run at tt: each stage of the core, and the stage ring")
    runs = blocks.read_load((CASES / "model_load.log").read_text())
    assert sorted(runs) == [1, 2, 3]
    load = band.load_from_runs(runs)
    assert 2e-15 < load.unit < 8e-15
    assert load.core[15] > load.core[0]
    assert load.extra[3][0] > load.extra[1][0] + 3 and load.extra[3][0] > load.extra[2][0] + 3
    assert abs(load.extra[1][0]) < 1 and abs(load.extra[2][15]) < 1


def test_load_without_code_15_or_a_stage_fails():
    lines = (CASES / "model_load.log").read_text().splitlines()
    for cut in ("load 15 ", "load 0 2 "):
        with pytest.raises(ModelError):
            blocks.read_load("\n".join(line for line in lines if not line.startswith(cut)))


RECORDED_RAILS = [1.3439, 1.2986]


def test_delay_of_a_recorded_run():
    print("recorded stage ring at tt: codes 0 and 15 at two voltages, code 7 at the first")
    delays = blocks.read_delay((CASES / "model_delay.log").read_text(), RECORDED_RAILS, 7)
    assert (np.diff(delays[0]["delay"]) < 0).all()
    assert (np.diff(delays[0]["current"]) > 0).all()
    assert (delays[15]["delay"] > delays[0]["delay"]).all()
    assert delays[7]["delay"] == pytest.approx(8.92429e-11)
    assert delays[7]["current"] == pytest.approx(0.00168615)


def test_recorded_ring_bends_through_code_7():
    print("the recorded ring at code 7 gives back its own period")
    delays = blocks.read_delay((CASES / "model_delay.log").read_text(), RECORDED_RAILS, 7)
    rails = np.array(sorted(RECORDED_RAILS))
    ring = Ring(rails, {code: delays[code]["delay"] for code in (0, 15)},
                {code: delays[code]["current"] for code in (0, 15)},
                middle=(7, RECORDED_RAILS[0], delays[7]["delay"], delays[7]["current"]))
    assert ring.voltage(delays[7]["current"], 7) == pytest.approx(RECORDED_RAILS[0], abs=1e-6)
    assert 1 / ring.frequency(delays[7]["current"], 7) == pytest.approx(6 * delays[7]["delay"], rel=1e-6)
    straight = Ring(rails, ring.delay, ring.current)
    assert ring.frequency(delays[7]["current"], 7) < straight.frequency(delays[7]["current"], 7)
    for code in (0, 15):
        assert ring.frequency(delays[code]["current"][1], code) == pytest.approx(
            straight.frequency(delays[code]["current"][1], code), rel=1e-9)


def test_delay_with_a_failed_measure_fails():
    text = (CASES / "model_delay.log").read_text().replace("0.00143859", "")
    with pytest.raises(ModelError):
        blocks.read_delay(text, RECORDED_RAILS, 7)


def test_delay_with_a_missing_rail_or_middle_code_fails():
    text = (CASES / "model_delay.log").read_text()
    with pytest.raises(ModelError):
        blocks.read_delay(text, [1.3439, 1.25], 7)
    with pytest.raises(ModelError):
        blocks.read_delay("\n".join(line for line in text.splitlines() if not line.startswith("delay 7 ")),
                          RECORDED_RAILS, 7)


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


def test_tables_command_checks_the_plan_over_its_corners(tmp_path, monkeypatch, capsys):
    print("tables command on ready tables: slow gap at 8.0% against r0 of 1.08 at ss_cold")
    made = {"ss_cold": plan_table(1.95e9, 0.080, 1.08), "tt": plan_table(2.4e9, 0.09, 1.06),
            "ff_hot": plan_table(3.0e9, 0.09, 1.05)}

    def ready(corner, folder, cells_text, source):
        return tables.format_table(corner, {"process": "tt", "vdd": 1.8, "temp": 27.0, "res": "nom", "cap": "nom"},
                                   made[corner], source)

    monkeypatch.setattr(tables, "corner_table", ready)
    monkeypatch.setattr(tables, "netlist", lambda schematic=False: "")
    assert tables.main(["--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ff_hot.tab", "ss_cold.tab", "tt.tab"]
    assert "plan row coverage at ss_cold: 8 %, at least 8.5, missed" in printed
    assert "plan row kvco_max at ff_hot" in printed and "plan row overlap at tt" in printed
    assert "coverage at ff_hot" not in printed


# Nets inside the core that the stage ring holds

CORE_TEXT = """.subckt lo_core_unit P N B VPU VDD VSS
.ends lo_core_unit
.subckt lo_core_stage IP IN OP ON HP HN VS VDD VSS
.ends lo_core_stage
.subckt lo_core VBN EN BAND0 P N VS VSSR VDD VSS
x1 P N P1 N1 HOLDB VDD VS VDD VSS lo_core_stage $ first stage
xu1_0 P1 N1 BAND0 VPU VDD VSS lo_core_unit
.ends lo_core
"""


def core_setup(tmp_path, levels=None):
    cells = tmp_path / "cells.spice"
    cells.write_text(CORE_TEXT)
    return blocks.Setup(header=tmp_path / "h", netlist=cells, cells=cells, vdd=1.8, folder=tmp_path,
                        levels=levels or {})


def test_extra_pins_take_their_core_nets(tmp_path):
    print("hold gates and a pull-up bias on the stage and the unit")
    setup = core_setup(tmp_path)
    assert blocks.held_pins(setup) == {"lo_core_unit": {"vpu": (None, "vpu")},
                                       "lo_core_stage": {"hp": (None, "holdb"), "hn": "vdd"}}
    assert blocks.held_nets(setup) == ["holdb", "vpu"]


def test_stage_ring_holds_inside_nets_at_their_levels(tmp_path):
    setup = core_setup(tmp_path, {"holdb": 1.8, "vpu": 1.045})
    text = blocks.ring_of_stages(setup)
    assert "vlvl_vpu lvl_vpu 0 1.0450" in text and "vlvl_holdb lvl_holdb 0 1.8000" in text
    assert "xa cp cn ap an lvl_holdb vdd vsa vdd 0 lo_core_stage" in text
    assert "xua0 ap an band0 lvl_vpu vdd 0 lo_core_unit" in text


def test_stage_ring_without_a_level_fails(tmp_path):
    with pytest.raises(ModelError):
        blocks.ring_of_stages(core_setup(tmp_path, {"holdb": 1.8}))


def test_levels_known_answer_and_missing_net():
    text = "level holdb 1.8\nlevel vpu 1.04498\n"
    assert blocks.read_levels(text, ["holdb", "vpu"]) == {"holdb": 1.8, "vpu": pytest.approx(1.04498)}
    with pytest.raises(ModelError):
        blocks.read_levels("level holdb 1.8\n", ["holdb", "vpu"])
    with pytest.raises(ModelError):
        blocks.read_levels("level vpu\n", ["vpu"])


def test_sink_is_taken_out_of_the_core(tmp_path):
    print("sink fingers between VBN and VSSR, and nothing else of the core")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_core VBN EN P N VS VSSR VDD VSS\n"
                       "X0 VS VBN VSSR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25\n"
                       "X1 VSSR VBN VS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25\n"
                       "X2 VPU VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25\n"
                       "C0 VS VSS 2p\n.ends lo_core\n")
    setup = blocks.Setup(header=tmp_path / "h", netlist=netlist, cells=netlist, vdd=1.8, folder=tmp_path)
    text = blocks.sink_cell(setup)
    assert text.startswith(".subckt model_sink VS VBN VSSR VSS\n")
    assert "X0 VS VBN VSSR" in text and "X1 VSSR VBN VS" in text
    assert "X2" not in text and "C0" not in text
    deck = blocks.sink_deck(setup, ((0.02, 0.17, 0.03), (0.2, 0.9, 0.1)))
    assert "dc vtune 0.5 1.3 0.2 vfoot 0.0200 0.1700 0.0300" in deck
    assert "dc vtune 0.5 1.3 0.2 vfoot 0.2000 0.9000 0.1000" in deck
    netlist.write_text(".subckt lo_core VBN EN P N VS VSSR VDD VSS\nC0 VS VSS 2p\n.ends lo_core\n")
    with pytest.raises(ModelError):
        blocks.sink_cell(setup)


def test_core_that_started_late_fails():
    print("code 7 with its seventh rise missing, as a failed measure leaves it")
    text = "core 0 8e-9 9e-9 1e-8 0.003 1.5\ncore 7 1.27662E-08 1.50567E-08   \ncore 15 8e-9 9e-9 1e-8 0.003 1.5\n"
    with pytest.raises(ModelError, match="code 7: fewer than seven rises"):
        blocks.read_core(text)


def test_first_voltage_from_two_probes_known_answer():
    print("ring of (0.025 (V - 0.8))^1.5 A against a flat 1 mA sink meets at 1.2 V")
    ring = lambda rail: (0.025 * (rail - 0.8)) ** 1.5
    rails = np.array([1.4, 1.6])
    probe = (rails, ring(rails), np.array([5e-11, 4e-11]))
    feet, tunes = np.linspace(0.02, 0.9, 12), np.linspace(0.5, 1.3, 9)
    sink = Sink(feet, tunes, np.full((12, 9), 1e-3))
    setup = blocks.Setup(header=Path("h"), netlist=Path("n"), cells=Path("c"), vdd=1.8, folder=Path("."))
    assert blocks.first_rail(setup, sink, probe, 0.9) == pytest.approx(1.2, abs=2e-4)
    with pytest.raises(ModelError):
        blocks.first_rail(setup, sink, (rails, ring(rails)[::-1], probe[2]), 0.9)

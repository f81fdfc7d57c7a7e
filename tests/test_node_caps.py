from pathlib import Path

import pytest

from layout import node_caps

CASE = Path(__file__).parent / "cases" / "node_caps_small.spice"


def case_pairs():
    return node_caps.read_caps(CASE)


def test_values_in_every_unit():
    assert node_caps.parse_value("1.5f") == pytest.approx(1.5e-15)
    assert node_caps.parse_value("1.5fF") == pytest.approx(1.5e-15)
    assert node_caps.parse_value("2p") == pytest.approx(2e-12)
    assert node_caps.parse_value("3e-16") == pytest.approx(3e-16)


@pytest.mark.parametrize("text", ["abc", "1.5x", "1.5ff2", "-1f", ""])
def test_garbled_value_fails(text):
    with pytest.raises(node_caps.NodeCapsError):
        node_caps.parse_value(text)


def test_pairs_sum_with_continuation_lines():
    pairs = case_pairs()
    assert pairs[("n", "p")] == pytest.approx(1.0)
    assert pairs[("vss", "xu1_0_pb")] == pytest.approx(0.9)
    assert pairs[("band2", "xu3_2_pa")] == pytest.approx(0.3)


def test_partner_coupling_counts_twice():
    row = node_caps.node_summary(case_pairs(), "P", "N", 3)
    assert row["ground"] == pytest.approx(3.0)
    assert row["partner"] == pytest.approx(1.0)
    assert row["budget_sum"] == pytest.approx(5.0)


def test_other_nets_count_once():
    row = node_caps.node_summary(case_pairs(), "N", "P", 3)
    assert row["other"] == pytest.approx(0.75)
    assert row["budget_sum"] == pytest.approx(5.25)


def test_own_plates_are_left_out_of_the_budget():
    row = node_caps.node_summary(case_pairs(), "P1", "N1", 1)
    assert row["plates"] == pytest.approx(0.5)
    assert row["budget_sum"] == pytest.approx(5.0)
    row = node_caps.node_summary(case_pairs(), "N2", "P2", 2)
    assert row["plates"] == pytest.approx(0.5)
    assert row["budget_sum"] == pytest.approx(5.5)


def test_report_picks_the_worst_nodes(capsys):
    ring, switch = node_caps.report(case_pairs())
    assert ring == pytest.approx(6.0)
    assert switch == pytest.approx(1.1)
    out = capsys.readouterr().out
    assert "| P2 | 5.00 | 0.00 | 1.00 | 0.00 | 6.00 |" in out
    assert "ring_node_max_ff = 6.000" in out
    assert "| xu1_0_pa | 0.90 | 0.50 |" in out


@pytest.mark.parametrize("first,second", [(7.0, 9.0), (9.0, 7.0)])
def test_worst_ring_node_in_either_order(first, second):
    pairs = dict(case_pairs())
    pairs[("p2", "vss")] = first
    pairs[("n2", "vss")] = second
    ring, _ = node_caps.report(pairs)
    assert ring == pytest.approx(max(first + 1.0, second))


@pytest.mark.parametrize("first,second", [(2.0, 3.0), (3.0, 2.0)])
def test_worst_switch_node_in_either_order(first, second):
    pairs = dict(case_pairs())
    pairs[("vss", "xu1_0_pa")] = first
    pairs[("vss", "xu1_0_pb")] = second
    _, switch = node_caps.report(pairs)
    assert switch == pytest.approx(max(first, second) + 0.2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(node_caps.NodeCapsError):
        node_caps.read_caps(tmp_path / "none.spice")
    assert node_caps.main([str(tmp_path / "none.spice")]) == 1


def test_missing_ring_node_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if " p2 " not in f" {line} "))
    assert node_caps.main([str(path)]) == 1


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace("C2 N VSS 2.5f", "C2 N VSS 2.5q"))
    assert node_caps.main([str(path)]) == 1


def test_netlist_without_capacitors_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt lo_core P N\n.ends\n")
    with pytest.raises(node_caps.NodeCapsError):
        node_caps.read_caps(path)

import math
import re
from pathlib import Path

import pytest

from lomodel import ModelError, blocks, noise

CASES = Path(__file__).parent / "cases"
RESISTORS = ("xrt", "xrr", "xrf", "xrb", "xrs")


def recorded():
    contributions, trip, stage, resistances = blocks.read_noise((CASES / "model_noise.log").read_text(), 5)
    return contributions, trip, stage, dict(zip(RESISTORS, resistances))


def test_thermal_noise_known_answer():
    print("4kT/R of 10 kOhm at 27 C")
    assert noise.thermal_current_psd(10e3, 27.0) == pytest.approx(4 * 1.380649e-23 * 300.15 / 10e3, rel=1e-12)
    assert noise.thermal_current_psd(5e3, 27.0) == pytest.approx(2 * noise.thermal_current_psd(10e3, 27.0))


def test_fm_phase_noise_known_answer():
    print("1e-20 A^2/Hz through 1e11 Hz/A at 1 MHz")
    ratio = noise.fm_phase_noise(1e-20, 1e11, 1e6)
    assert ratio == pytest.approx(5e-11, rel=1e-12)
    assert noise.dbc(ratio) == pytest.approx(-103.0103, abs=1e-3)
    assert noise.dbc(noise.fm_phase_noise(1e-20, 2e11, 1e6)) == pytest.approx(-103.0103 + 6.0206, abs=1e-3)


def test_ring_phase_noise_known_answer():
    print("ISF estimate of six nodes")
    ratio = noise.ring_phase_noise(1e-22, 1e-13, 1e6, nodes=6, gamma=0.5)
    assert ratio == pytest.approx(0.25 * 6 * 1e-22 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2), rel=1e-12)
    assert noise.ring_phase_noise(1e-22, 2e-13, 1e6, nodes=6, gamma=0.5) == pytest.approx(ratio / 4)


def test_gamma_of_a_three_stage_ring():
    assert noise.gamma_rms(3, 0.75) == pytest.approx(math.sqrt(2 * math.pi ** 2 / (3 * 0.75 ** 3)) / 3 ** 1.5)


def test_estimate_adds_powers_and_takes_6_db_for_the_divider():
    result = noise.estimate(1e-20, 1e11, 0.0 + 1e-30, 1e-13, 1.5)
    assert result["pn_vco_1mhz_dbc"] == pytest.approx(-103.0103, abs=1e-3)
    assert result["pn_1mhz_dbc"] == pytest.approx(result["pn_vco_1mhz_dbc"] - 6.0206, abs=1e-4)
    both = noise.estimate(1e-20, 1e11, 1e-22, 1e-13, 1.5)
    fm, ring = 10 ** (both["pn_tuning_dbc"] / 10), 10 ** (both["pn_ring_dbc"] / 10)
    assert 10 * math.log10(fm + ring) == pytest.approx(both["pn_1mhz_dbc"], abs=1e-9)


def test_tuning_path_of_a_recorded_run():
    print("recorded noise run at ff_hot")
    contributions, trip, stage, resistances = recorded()
    total, parts, checks = noise.tuning_path(contributions, resistances, 85.0)
    assert 0.3 < trip < 1.0
    assert stage == {"op": pytest.approx(1.56017e-11), "on": pytest.approx(2.21176e-11)}
    assert 50e-12 < math.sqrt(total) < 300e-12
    assert parts["ring sink"] > 0 and parts["tuning leg"] > 0
    assert total < contributions["onoise_spectrum"] ** 2


def test_resistor_thermal_noise_is_in_the_total():
    print("each V2I resistor carries 4kT/R at the output")
    contributions, _, _, resistances = recorded()
    _, _, checks = noise.tuning_path(contributions, resistances, 85.0)
    assert set(checks) == set(RESISTORS)
    for name, check in checks.items():
        assert check["expected"] > 0
        assert check["reported"] + check["added"] == pytest.approx(check["expected"], rel=1e-3)


def test_silent_kit_resistor_gets_its_thermal_noise_added():
    print("kit resistor model without noise")
    contributions, _, _, resistances = recorded()
    full, parts, _ = noise.tuning_path(contributions, resistances, 85.0)
    silent = {key: value for key, value in contributions.items() if not key.startswith("onoise_r.xv2i.xrt")}
    probe = sum(value ** 2 for key, value in contributions.items() if key == "onoise_r.xv2i.rzxrt")
    expected = probe / resistances["xrt"]
    reported = sum(value ** 2 for key, value in contributions.items()
                   if key in ("onoise_r.xv2i.xrt.rbody", "onoise_r.xv2i.xrt.rhead"))
    silent["onoise_spectrum"] = math.sqrt(contributions["onoise_spectrum"] ** 2 - reported)
    total, parts, checks = noise.tuning_path(silent, resistances, 85.0)
    assert checks["xrt"]["reported"] == 0
    assert checks["xrt"]["added"] == pytest.approx(expected, rel=1e-9)
    assert total == pytest.approx(full, rel=1e-3)


def test_missing_probe_fails():
    contributions, _, _, resistances = recorded()
    contributions = {key: value for key, value in contributions.items() if "rzxrf" not in key}
    with pytest.raises(ModelError):
        noise.tuning_path(contributions, resistances, 85.0)


def test_unlisted_v2i_device_counts_as_servo_and_reference():
    print("a servo device that no part names, added to the recorded run")
    contributions, _, _, resistances = recorded()
    before, parts_before, _ = noise.tuning_path(contributions, resistances, 85.0)
    contributions["onoise.m.xv2i.xservo.msky130_fd_pr__nfet_01v8"] = 3e-11
    contributions["onoise_spectrum"] = math.sqrt(contributions["onoise_spectrum"] ** 2 + 9e-22)
    total, parts, _ = noise.tuning_path(contributions, resistances, 85.0)
    assert parts["servo and reference"] == pytest.approx(parts_before["servo and reference"] + 9e-22, rel=1e-9)
    assert total == pytest.approx(before + 9e-22, rel=1e-9)


def test_parts_that_miss_the_total_fail():
    contributions, _, _, resistances = recorded()
    contributions["onoise.m.xv2i.xservo.msky130_fd_pr__nfet_01v8"] = 1e-10
    with pytest.raises(ModelError):
        noise.tuning_path(contributions, resistances, 85.0)


@pytest.mark.parametrize("cut", ["stage on", "lone 4", "trip", "onoise_spectrum"])
def test_noise_log_with_a_line_missing_fails(cut):
    text = "\n".join(line for line in (CASES / "model_noise.log").read_text().splitlines()
                     if not line.startswith(cut))
    with pytest.raises(ModelError):
        blocks.read_noise(text, 5)


def test_garbled_stage_line_fails():
    text = re.sub(r"(?m)^stage op .*$", "stage op", (CASES / "model_noise.log").read_text())
    with pytest.raises(ModelError):
        blocks.read_noise(text, 5)


def test_probe_beside_each_v2i_resistor(tmp_path):
    print("probed copy of a V2I")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lo_v2i VTUNE EN VBP VDD VSS\n"
                       "xrt st ts VSS sky130_fd_pr__res_high_po w=0.69 l=27 $ tuning\n"
                       "xmt x VTUNE st VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5\n"
                       "xrb x fg VSS sky130_fd_pr__res_high_po w=1.41 l=2\n.ends\n")
    setup = blocks.Setup(header=tmp_path / "h", netlist=netlist, cells=tmp_path / "c", vdd=1.8, folder=tmp_path)
    text, names = blocks.v2i_with_probes(setup)
    assert names == ["xrt", "xrb"]
    assert ".subckt lo_v2i_probed" in text
    assert "gzxrt st ts zxrt 0 1" in text and "rzxrt zxrt 0 1" in text
    assert "gzxrb x fg zxrb 0 1" in text
    assert blocks.v2i_resistors(setup) == [("xrt", "0.69", "27"), ("xrb", "1.41", "2")]


def test_largest_devices_in_order():
    contributions = {"onoise_spectrum": 1.0, "onoise.m.xv2i.xa.msky130_fd_pr__nfet_01v8": 2e-12,
                     "onoise.m.xv2i.xa.msky130_fd_pr__nfet_01v8.1overf": 1e-12,
                     "onoise.m.xv2i.xb.msky130_fd_pr__nfet_01v8": 3e-12, "onoise_r.xv2i.rzxrb": 9e-12,
                     "onoise.m.xcore.xsink.msky130_fd_pr__nfet_01v8_lvt": 1e-12}
    assert [device for device, _ in noise.largest_devices(contributions, 2)] == ["xv2i.xb", "xv2i.xa"]
    assert noise.largest_devices(contributions)[1][1] == pytest.approx(5e-24)

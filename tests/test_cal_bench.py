import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNERS = ("ss_cold", "tt", "ff_hot")
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.MULTILINE)


def ready_tables(folder, **replaced):
    """Copy the case tables into folder under the names the bench reads."""
    folder.mkdir()
    for corner in CORNERS:
        text = (CASES / f"cal_{corner}.tab").read_text()
        text = replaced.get(corner, text)
        if text is not None:
            (folder / f"{corner}.tab").write_text(text)
    return folder


def run_bench(tmp_path, tables, root=ROOT):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "scratch"), CAL_TABLES=str(tables))
    result = subprocess.run(["bash", str(root / "benches" / "cal" / "run.sh")], cwd=root, env=env,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def figures(result):
    found = {}
    for name, value in FIGURE.findall(result.stdout):
        assert name not in found, f"{name} printed twice"
        found[name] = int(value)
    return found


def typical_rows():
    return (CASES / "cal_tt.tab").read_text().splitlines()


def test_case_tables_pass(tmp_path):
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables"))
    assert result.returncode == 0
    assert figures(result) == {"failures": 0, "unknown_outputs": 0}
    assert "200 calibrations" in result.stdout


def test_garbled_row_fails(tmp_path):
    garbled = (CASES / "cal_garbled.tab").read_text()
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", tt=garbled))
    assert result.returncode != 0
    assert figures(result)["failures"] > 0
    assert "line 10 is not a band row" in result.stdout


def test_missing_row_fails(tmp_path):
    text = "\n".join(line for line in typical_rows() if not line.startswith("12 ")) + "\n"
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", tt=text))
    assert result.returncode != 0
    assert figures(result)["failures"] > 0
    assert "holds no row for code 12" in result.stdout


def test_repeated_row_fails(tmp_path):
    rows = typical_rows()
    text = "\n".join(rows + [rows[-1]]) + "\n"
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", tt=text))
    assert result.returncode != 0
    assert figures(result)["failures"] > 0


def test_rising_count_fails(tmp_path):
    rows = typical_rows()
    fifth = next(i for i, line in enumerate(rows) if line.startswith("5 "))
    code5, code6 = rows[fifth].split()[1:], rows[fifth + 1].split()[1:]
    rows[fifth], rows[fifth + 1] = " ".join(["5"] + code6), " ".join(["6"] + code5)
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", tt="\n".join(rows) + "\n"))
    assert result.returncode != 0
    assert figures(result)["failures"] > 0
    assert "tt code 6: count 1864 does not fall" in result.stdout


def test_empty_table_fails(tmp_path):
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", ss_cold=""))
    assert result.returncode != 0
    assert figures(result)["failures"] > 0


def test_missing_table_fails(tmp_path):
    result = run_bench(tmp_path, ready_tables(tmp_path / "tables", ff_hot=None))
    assert result.returncode != 0
    assert "failures = 0" not in result.stdout


def test_missing_scratch_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(["bash", "benches/cal/run.sh"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "spec", "__pycache__",
                                                              ".pytest_cache"))
    fault = copy / "tests" / "faults" / "cal_compare_reversed.patch"
    with fault.open() as patch_text:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch_text, check=True)

    result = run_bench(tmp_path, ready_tables(tmp_path / "tables"), root=copy)
    assert result.returncode == 0
    assert figures(result)["failures"] > 0

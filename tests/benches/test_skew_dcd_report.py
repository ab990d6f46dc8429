"""Skew and distortion table tests"""

import csv
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "skew_dcd_report.py"
CASES = ROOT / "tests" / "cases" / "skew_dcd_report"

sys.path.insert(0, str(ROOT / "benches"))
import skew_dcd_report as report  # noqa: E402
from skew_dcd_report import ReportError  # noqa: E402


def copy_case(tmp_path):
    for name in ("values.csv", "report.json", "bench_lines.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path / "values.csv", tmp_path / "report.json"


def rewrite(path, change):
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    lines = change(lines)
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(lines)


def run(values, status, tmp_path):
    print(f"running skew_dcd_report.py on {values}", flush=True)
    return subprocess.run([sys.executable, str(SCRIPT), "--values", str(values), "--report", str(status),
                           "--log", str(tmp_path / "bench_lines.txt"), "--tables", str(tmp_path / "tables.inc")],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_case_gives_known_tables(tmp_path):
    values, status = copy_case(tmp_path)
    result = run(values, status, tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "tables.inc").read_text()
    assert "   * - ss_100C_3v00\n     - 4.00\n     - 3.00\n     - 1300.00\n     - 195.00\n     - 1900.00\n" in text
    assert "     - 9.00 (sample 17)" in text
    assert "   * - skew_mismatch_target\n     - at most 5\n     - 9.00\n     - missed\n" in text
    assert "     - 3.00 (sample 30)" in text
    # skew samples: 4.0 to 6.0 in steps of 0.5 six times each, less sample 17, which is 9.0
    assert "      4.00 to    4.50    6  ######\n" in text
    assert "      5.00 to    5.50    5  #####\n" in text
    assert "      6.50 to    7.00    0\n" in text
    assert "      9.00 to    9.50    1  #\n" in text


def test_mean_and_sigma_by_hand():
    values = report.read_values(CASES / "values.csv")
    stats = report.sample_statistics(values, "dcd_mismatch")
    # 0.1, 0.2 ... 3.0: mean 1.55, sigma 0.1 x sqrt(30 x 31 / 12)
    assert abs(stats["mean"] - 1.55) < 1e-12
    assert abs(stats["sigma"] - 0.1 * math.sqrt(30 * 31 / 12)) < 1e-12


@pytest.mark.parametrize("order", ["first", "last"])
def test_worst_sample_in_either_order(order):
    numbers = [1.0] * 30
    worst = 0 if order == "first" else 29
    numbers[worst] = 2.5
    numbers[15] = 2.4
    values = {"row": [(f"tt sample {k + 1}", value) for k, value in enumerate(numbers)]}
    stats = report.sample_statistics(values, "row")
    assert stats["worst"] == 2.5 and stats["worst_sample"] == worst + 1


@pytest.mark.parametrize("dropped, message", [
    (["slew", "ff_n40C_3v60"], "row slew has no value at ff_n40C_3v60"),
    (["dcd_mismatch", "tt_025C_3v30 sample 4"], "row dcd_mismatch has 29 samples, not 30"),
])
def test_a_dropped_value_fails(tmp_path, dropped, message):
    values, status = copy_case(tmp_path)
    rewrite(values, lambda lines: [line for line in lines if line[:2] != dropped])
    result = run(values, status, tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_a_repeated_sample_fails():
    values = {"row": [(f"tt sample {k}", 1.0) for k in range(1, 31)] + [("tt sample 3", 2.0)]}
    with pytest.raises(ReportError, match="two values for sample 3"):
        report.sample_statistics(values, "row")


@pytest.mark.parametrize("garbled", ["nan", "fast", ""])
def test_a_garbled_value_fails(tmp_path, garbled):
    values, status = copy_case(tmp_path)
    rewrite(values, lambda lines: [line if line[:2] != ["dcd", "tt_025C_3v30"] else [line[0], line[1], garbled] + line[3:]
                                   for line in lines])
    result = run(values, status, tmp_path)
    assert result.returncode != 0
    assert "values.csv:" in result.stderr


def test_a_short_line_fails(tmp_path):
    values, status = copy_case(tmp_path)
    rewrite(values, lambda lines: [line if line[:2] != ["slew", "tt_025C_3v30"] else line[:4] for line in lines])
    result = run(values, status, tmp_path)
    assert result.returncode != 0
    assert "4 fields, not 5" in result.stderr


def test_a_missing_file_fails(tmp_path):
    values, status = copy_case(tmp_path)
    values.unlink()
    assert run(values, status, tmp_path).returncode != 0
    values, status = copy_case(tmp_path)
    status.unlink()
    assert run(values, status, tmp_path).returncode != 0


def test_a_report_without_spec_fails(tmp_path):
    values, status = copy_case(tmp_path)
    status.write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    result = run(values, status, tmp_path)
    assert result.returncode != 0
    assert "no spec check" in result.stderr


def test_output_delays_by_hand(tmp_path):
    # rising 950 + k/10, mean 950.75; falling 940 + k/5, mean 941.5
    delays = report.read_delays(CASES / "bench_lines.txt")
    assert delays[15] == pytest.approx((951.5, 943.0))
    text = report.delay_table(delays, "tt")
    assert "   * - CLKOUT[0]\n     - 0\n     - bottom left\n     - -0.75\n     - -1.50\n" in text
    assert "   * - CLKOUT[13]\n     - 3\n     - bottom right\n     - +0.55\n     - +1.10\n" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("rise7 ", "rose7 "), "0 lines rise7, not 1"),
    (lambda text: text + "fall3 = 1e-9\n", "2 lines fall3, not 1"),
    (lambda text: text.replace("fall9               =  9.418000e-10", "fall9 = failed"), "is no number"),
    (lambda text: text.replace("rise2               =  9.502000e-10", "rise2 = -9.5e-10"), "rise2 is -9.5e-10"),
])
def test_a_missing_or_garbled_delay_fails(tmp_path, change, message):
    log = tmp_path / "bench_lines.txt"
    log.write_text(change((CASES / "bench_lines.txt").read_text()))
    with pytest.raises(ReportError, match=message):
        report.read_delays(log)


def test_a_row_without_status_fails(tmp_path):
    values, status = copy_case(tmp_path)
    data = json.loads(status.read_text())
    data["checks"]["spec"]["notes"] = [note for note in data["checks"]["spec"]["notes"] if "dcd_target" not in note]
    status.write_text(json.dumps(data))
    result = run(values, status, tmp_path)
    assert result.returncode != 0
    assert "no status for the row dcd_target" in result.stderr

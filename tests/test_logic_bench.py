"""Tests of the logic bench's runner"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402


def test_one_failure_count_is_read():
    assert logic_bench.failure_count("logic: 10 checks\nfailures = 3\n") == 3
    assert logic_bench.failure_count("failures = 0\n") == 0


@pytest.mark.parametrize("output", ["", "logic: 10 checks\n", "failures = 0\nfailures = 0\n",
                                    "failures = -1\n", "failures = x\n", "  failures = 2 of 5\n"])
def test_missing_or_garbled_failure_count_is_none(output):
    assert logic_bench.failure_count(output) is None


def bench(tmp_path, model, logic):
    return subprocess.run([sys.executable, str(ROOT / "tb/logic_bench.py"), "--model", str(model), "--logic", str(logic)],
                          cwd=ROOT, env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_missing_model_fails(tmp_path):
    print("running the bench without a model")
    result = bench(tmp_path, tmp_path / "nokit.sv", ROOT / "rtl/bound_ctrl.sv")
    assert result.returncode != 0
    assert "failures =" not in result.stdout


def test_logic_that_does_not_compile_fails(tmp_path):
    print("running the bench on logic that does not compile")
    broken = tmp_path / "bound_ctrl.sv"
    broken.write_text((ROOT / "rtl/bound_ctrl.sv").read_text().replace("endmodule", ""))
    model = tmp_path / "model.sv"
    model.write_text("module bound_por_model (input real vddc, output logic por_ok);\nendmodule\n")
    result = bench(tmp_path, model, broken)
    assert result.returncode != 0
    assert "failures =" not in result.stdout

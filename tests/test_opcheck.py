import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "opcheck"


def run(log):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "opcheck.py"), "--log", str(log)],
                          capture_output=True, text=True)


def test_source_stepping_passes():
    assert run(CASES / "converged.log").returncode == 0


def test_transient_fallback_fails():
    result = run(CASES / "fallback.log")
    assert result.returncode == 1
    assert "void" in result.stderr


def test_missing_log_fails(tmp_path):
    assert run(tmp_path / "absent.log").returncode == 2


def test_log_without_analysis_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("Error: unknown subckt\n")
    assert run(log).returncode == 2

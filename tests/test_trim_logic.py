import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_logic  # noqa: E402

CASES = Path(__file__).parent / "cases"


def output(name):
    return (CASES / f"trim_logic_{name}.txt").read_text()


def test_known_output_gives_its_figures():
    assert trim_logic.figures(output("good")) == {"failures": 3, "reset_unknown_bits": 2}


@pytest.mark.parametrize("name, message", [
    ("missing", "printed reset_unknown_bits 0 times, not once"),
    ("duplicated", "printed failures 2 times, not once"),
    ("garbled", "'failures = x', not a whole number"),
])
def test_unreadable_output_is_refused(name, message):
    with pytest.raises(trim_logic.BenchError, match=message):
        trim_logic.figures(output(name))


def test_missing_tools_fail_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert trim_logic.main() == 1
    assert "iverilog and vvp not found on PATH" in capsys.readouterr().err

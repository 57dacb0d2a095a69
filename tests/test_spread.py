import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spread  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_samples_give_their_mean_and_sigma(tmp_path, capsys):
    run = tmp_path / "spread"
    shutil.copytree(CASES / "spread_known", run)
    assert spread.main(["spread.py", str(run), "5"]) == 0
    printed = capsys.readouterr().out

    # 1225, 1230, 1235, 1240 and 1180 mV: squared deviations from 1222 add to 2330, over n - 1 = 4.
    assert "samples read           5" in printed
    assert "mean VREF              1222.00 mV" in printed
    assert f"sigma                  {math.sqrt(2330 / 4):.3f} mV" in printed
    assert "min, max               1180.00, 1240.00 mV" in printed
    assert "outside 1185 to 1285 mV  1" in printed
    table = np.genfromtxt(run / "spread.csv", delimiter=",", names=True)
    assert list(table["sample"]) == [1, 2, 3, 4, 5]
    assert list(table["vref_mv"]) == [1225, 1230, 1235, 1240, 1180]


def test_a_sample_without_vref_fails(capsys):
    assert spread.main(["spread.py", str(CASES / "spread_missing"), "3"]) == 1
    assert "tt_sample_2 printed 0 vref_mv figures" in capsys.readouterr().err


def test_fewer_samples_than_asked_fail():
    with pytest.raises(spread.SpreadError, match="5 sample runs, not samples 1 to 200"):
        spread.read_samples(CASES / "spread_known", 200)


def test_a_missing_run_fails(tmp_path):
    assert spread.main(["spread.py", str(tmp_path / "spread"), "200"]) == 1


def spread_of_case(tmp_path, capsys, kind, count):
    """The known case of one kind copied to a run folder, and what spread.py printed for it."""
    run = tmp_path / f"{kind}_spread"
    shutil.copytree(CASES / f"{kind}_spread_known", run)
    assert spread.main(["spread.py", str(run), str(count), kind]) == 0
    return run, capsys.readouterr().out


def test_known_tc_samples_give_their_spread(tmp_path, capsys):
    run, printed = spread_of_case(tmp_path, capsys, "tc", 4)

    # 4, 6, 10 and 12 ppm/C: squared deviations from 8 add to 40, over n - 1 = 3.
    assert "min TC                 4.00 ppm/C" in printed
    assert "mean TC                8.00 ppm/C" in printed
    assert f"sigma                  {math.sqrt(40 / 3):.2f} ppm/C" in printed
    assert "max TC                 12.00 ppm/C" in printed
    table = np.genfromtxt(run / "tc_spread.csv", delimiter=",", names=True)
    assert list(table["tc_ppm"]) == [4, 6, 10, 12]


def test_an_unknown_bench_is_refused(capsys):
    assert spread.main(["spread.py", str(CASES / "tc_spread_known"), "4", "loop"]) == 2
    assert "usage" in capsys.readouterr().err


def test_known_trim_samples_give_their_codes_and_spreads(tmp_path, capsys):
    run, printed = spread_of_case(tmp_path, capsys, "trim", 5)

    # Codes 0, -30, +29, +28 and -29: the nominal run's code +5 is not a sample. Samples 2 and 3 chose codes within
    # two steps of an end, and sample 4 chose +28 but took +29 from one start and pattern, so three count.
    # Untrimmed 8, 30, 20, 12 and 10 ppm/C: squared deviations from 16 add to 328.
    # Trimmed 5, 12, 7, 4 and 2 ppm/C: squared deviations from 6 add to 58.
    assert "samples read           5" in printed
    assert [line.split() for line in printed.splitlines() if re.fullmatch(r" *-?\d+  \d+", line)] == \
        [["-30", "1"], ["-29", "1"], ["0", "1"], ["28", "1"], ["29", "1"]]
    assert f"untrimmed TC, ppm/C       8.00   16.00 {math.sqrt(328 / 4):7.2f}   30.00" in printed
    assert f"trimmed TC, ppm/C         2.00    6.00 {math.sqrt(58 / 4):7.2f}   12.00" in printed
    assert "code -30 or below, or +29 or above  3" in printed
    table = np.genfromtxt(run / "trim_spread.csv", delimiter=",", names=True)
    assert list(table["code_chosen"]) == [0, -30, 29, 28, -29]
    assert list(table["tc_trimmed_ppm"]) == [5, 12, 7, 4, 2]


def test_a_trim_sample_without_its_code_fails(tmp_path, capsys):
    run = tmp_path / "trim_spread"
    shutil.copytree(CASES / "trim_spread_known", run)
    log = run / "spec/trim/tt_vdd_1.8_sample_3/command.log"
    log.write_text(log.read_text().replace("code_chosen = 29\n", ""))
    assert spread.main(["spread.py", str(run), "5", "trim"]) == 1
    assert "tt_vdd_1.8_sample_3 printed 0 code_chosen figures" in capsys.readouterr().err

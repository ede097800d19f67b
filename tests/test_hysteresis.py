import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.hysteresis import hysteresis, hysteresis_eq16, read_codes, threshold_shift, worst_code


def test_known_answer_at_equal_currents():
    b0 = 0.4
    assert threshold_shift(b0, 2e-6, 2e-6) == pytest.approx(0.1716 * b0, rel=1e-3)
    assert hysteresis(b0, 2e-6, 2e-6) == pytest.approx(0.3431 * b0, rel=1e-3)


def test_small_signal_limit_is_eq16():
    assert hysteresis(0.4, 1e-9, 2e-6) == pytest.approx(hysteresis_eq16(0.4, 1e-9, 2e-6), rel=1e-3)
    assert hysteresis_eq16(0.4, 2e-6, 2e-6) > 1.4 * hysteresis(0.4, 2e-6, 2e-6)


def test_sign_follows_current():
    assert hysteresis(0.4, 4e-6, 2e-6) > hysteresis(0.4, 2e-6, 2e-6) > 0
    with pytest.raises(ValueError):
        hysteresis(0.4, -1e-6, 2e-6)


def rows_with(vh_first, vh_second):
    b0, id_branch = 0.5, 3e-6
    rows = []
    for code, vh in ((0, vh_first), (1, vh_second), (2, None), (3, None)):
        ih = (code + 1) * 1e-6
        exact = hysteresis(b0, ih, id_branch)
        rows.append({"code": code, "vh_v": vh if vh is not None else exact, "b0_v": b0, "id_a": id_branch, "ih_a": ih})
    return rows


def test_worst_code_in_both_orders():
    exact0 = hysteresis(0.5, 1e-6, 3e-6)
    exact1 = hysteresis(0.5, 2e-6, 3e-6)
    code, error = worst_code(rows_with(exact0 * 1.10, exact1 * 1.30))
    assert code == 1 and error == pytest.approx(100 * (1 / 1.30 - 1) * -1, rel=1e-6)
    code, error = worst_code(rows_with(exact0 * 1.30, exact1 * 1.10))
    assert code == 0 and error == pytest.approx(100 * (1 - 1 / 1.30), rel=1e-6)


def write(tmp_path, text):
    path = tmp_path / "hyst_codes.txt"
    path.write_text(text)
    return path


HEADER = "code vh_v b0_v id_a ih_a\n"
GOOD = HEADER + "".join(f"{code} 0.1 0.5 3e-06 {code + 1}e-06\n" for code in range(4))


def test_reads_good_table(tmp_path):
    rows = read_codes(write(tmp_path, GOOD))
    assert [row["code"] for row in rows] == [0, 1, 2, 3]
    assert math.isclose(rows[3]["ih_a"], 4e-6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_codes(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "0 0.1 0.5 3e-06 1e-06\n",
    GOOD.replace("0.1 0.5 3e-06 2e-06", "0.1 0.5 3e-06"),
    GOOD.replace("0.1 0.5 3e-06 2e-06", "0.1 0.5 junk 2e-06"),
    GOOD.replace("0.1 0.5 3e-06 2e-06", "0.1 nan 3e-06 2e-06"),
    HEADER + "0 0.1 0.5 3e-06 1e-06\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(ValueError):
        read_codes(write(tmp_path, text))

"""model/slope.py on the model's ideal stand-in (tests/test_model.py): the continuous code that
meets rejection and the continuous oscillation code against their closed forms (a pair of
-GU per code on a loss G: a factor of 2 in either moves them by half or double), the residual
table's worst rise and fall taken in both orders, and a folder without block results, which
must fail."""
import math
import os
import sys

import numpy as np
import pytest

from test_model import GU, G, f_res, standin, y_closed

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import slope  # noqa: E402
import susqen_model as sm  # noqa: E402


def closed_code(word, rej_db):
    f0 = f_res(word)

    def rej(q):
        y0 = abs(y_closed(f0, word, q))
        return min(20 * math.log10(abs(y_closed(f0 + d, word, q)) / y0) for d in (-200e6, 200e6))
    a, b = 0.0, 10.4
    for _ in range(60):
        c = 0.5 * (a + b)
        a, b = (a, c) if rej(c) >= rej_db else (c, b)
    return b


@pytest.mark.parametrize("word", [3, 22])
def test_code_needed_and_osc_code_closed_form(word):
    m = sm.Susqen(standin(), 27)
    q = slope.code_needed(m, f_res(word), word, 10.2)
    assert q == pytest.approx(closed_code(word, 10.2), abs=0.02)
    assert slope.osc_code(m, word) == pytest.approx(G / GU, abs=1e-3)     # 10.5 codes


def test_residual_table_worst_both_orders():
    # the worst rise and fall are found wherever they stand among the temperatures
    for rows in ([(-40.0, 5.0, 12.0), (27.0, 6.0, 12.0), (85.0, 6.8, 11.0)],
                 [(-40.0, 6.8, 11.0), (27.0, 6.0, 12.0), (85.0, 5.0, 12.0)]):
        text = slope.markdown({("tt", "1.8 GHz"): {"word": 20, "rows": rows}}, "a test")
        last = text.strip().splitlines()[-1]
        assert last == "| tt 1.8 GHz | +0.80 | -1.00 | 5.00 |"


def test_folder_without_block_results_fails(tmp_path):
    assert slope.main(["slope.py", str(tmp_path), str(tmp_path / "out.md"), "x"]) == 1
    assert not (tmp_path / "out.md").exists()

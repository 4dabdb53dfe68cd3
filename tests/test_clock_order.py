import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clock_order


def test_missing_header_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(clock_order, "ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        clock_order.deck("tt", "as_built")


def test_unknown_corner_is_refused():
    assert clock_order.main(["clock_order.py", "nokit"]) == 2

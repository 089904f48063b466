import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from variant import post_values  # noqa: E402


def post_log(out, text, bench="notch", corner="tt"):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return out


def test_post_values_keep_every_digit(tmp_path):
    out = post_log(tmp_path, "notch_error_pct = 0.026381964440980177\nnotch_khz = 455.12003793820645\n")
    assert post_values(out, "notch", "tt", "notch_khz") == [455.12003793820645]
    assert post_values(out, "notch", "tt", "notch_error_pct") == [0.026381964440980177]


def test_post_values_take_every_line_of_the_figure(tmp_path):
    out = post_log(tmp_path, "swing_pct = 36.5\nswing_pct = 58.25\n", bench="testmode", corner="ss_hot")
    assert post_values(out, "testmode", "ss_hot", "swing_pct") == [36.5, 58.25]
    assert post_values(out, "testmode", "tt", "swing_pct") == []


def test_post_values_missing_log_or_figure(tmp_path):
    assert post_values(tmp_path, "notch", "tt", "notch_khz") == []
    out = post_log(tmp_path, "notch_error_pct = 0.02\n")
    assert post_values(out, "notch", "tt", "notch_khz") == []


def test_post_values_garbled_figure_fails(tmp_path):
    out = post_log(tmp_path, "notch_khz = 455.1x\n")
    with pytest.raises(SystemExit, match="not a number"):
        post_values(out, "notch", "tt", "notch_khz")

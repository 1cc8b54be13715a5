import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import crossed_table as ct  # noqa: E402

LINES = {
    "range": "range ss_hot_lv: fmax_ghz=1.9666, fmin_ghz=1.5595, min_swing_v=0.47905\n"
             "range ff_hot_lv: fmax_ghz=1.9819, fmin_ghz=1.6529, min_swing_v=0.63172\nrow range_top_hv, met\n",
    "startup": "startup ss_hot_lv: div_ratio=4.0001, swing_v=0.5, start_ns=40.2, hold_margin_ns=6.1\n"
               "startup ff_hot_lv: div_ratio=3.9999, swing_v=0.6, start_ns=20.1, hold_margin_ns=-1.5\n",
    "reenable": "reenable ss_hot_lv: reset_ns=0.2, hold_margin_ns=7\nreenable ff_hot_lv: reset_ns=0.1, hold_margin_ns=5\n",
    "divider": "divider ss_hot_lv: div_ratio=4, duty_pct=49.5\ndivider ff_hot_lv: div_ratio=4, duty_pct=50.5\n",
    "codestep": "codestep ss_hot_lv: settle_mhz=0.2\ncodestep ff_hot_lv: settle_mhz=1.3\n",
}


def write(folder, lines=LINES):
    for bench, text in lines.items():
        (folder / bench / "1.62V_85C").mkdir(parents=True)
        (folder / bench / "1.62V_85C" / "output.txt").write_text(text)
    return folder


def test_each_corner_gets_its_own_figures(tmp_path):
    rows = [line for line in ct.table(write(tmp_path)).splitlines() if line.startswith("| ss") or line.startswith("| ff")]
    assert rows[0].startswith("| ss_hot_lv | 1.9666 | 1.5595 | 0.47905 | 4.0001 |")
    assert rows[1].startswith("| ff_hot_lv | 1.9819 | 1.6529 | 0.63172 | 3.9999 |")
    assert rows[1].endswith("| 1.3 |") and "| -1.5 |" in rows[1]


def test_missing_bench_fails(tmp_path):
    write(tmp_path, {bench: text for bench, text in LINES.items() if bench != "divider"})
    with pytest.raises(ValueError):
        ct.table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, LINES | {"codestep": "codestep ss_hot_lv: settle_mhz=fast\n"})
    with pytest.raises(ValueError):
        ct.table(tmp_path)


def test_bench_that_printed_nothing_fails(tmp_path):
    write(tmp_path, LINES | {"range": "ngspice error\n"})
    with pytest.raises(ValueError):
        ct.table(tmp_path)


def test_a_failed_run_is_shown_as_failed(tmp_path):
    write(tmp_path, LINES | {"codestep": "codestep ss_hot_lv: ngspice had not finished after 30 minutes\n"
                                         "codestep ff_hot_lv: settle_mhz=1.3\n"})
    rows = [line for line in ct.table(tmp_path).splitlines() if line.startswith("| ss_hot_lv")]
    assert rows[0].endswith("| run failed |")

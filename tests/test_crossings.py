import pathlib

import pytest

from samref.crossings import document, main, parse_log

CASES = pathlib.Path(__file__).parent / "cases"


def test_figure_and_row_lines():
    results, rows = parse_log((CASES / "crossings_log.txt").read_text(), "log")
    assert results[0] == ("tc", "ss_hot_low", "", {"tc_ppm": 22.558, "vref_27c_v": 1.1999})
    bench, corner, at, figures = results[1]
    assert (bench, corner, at) == ("psrr", "ss_hot_low", "code=31.0 temp=125 vdd=1.62")
    assert figures["psrr_1k_db"] == 49.049
    assert rows == ["psrr_1k, met on the schematic: 49.04862 dB (at least 45) at ss_hot_low code=31.0;"
                    " 24 values from 49.049 to 54.985"]


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError, match="unreadable figure line"):
        parse_log((CASES / "crossings_log_garbled.txt").read_text(), "log")


def test_missing_figure_is_written_as_such():
    corners = [{"name": "ss_hot_low", "process": "ss", "vdd": 1.62, "temp": 125, "res": "high", "cap": "high"}]
    text = document(corners, [("startup", "ss_hot_low", "", {"settle_us": 19.7})], [], "make crossings")
    assert "not printed" in text


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("Not a sign-off.\n")
    with pytest.raises(SystemExit):
        main([str(log), "-o", str(tmp_path / "out.rst")])


def test_mismatch_line_gives_lowest_highest_and_sigma():
    results, rows = parse_log((CASES / "crossings_mismatch_log.txt").read_text(), "log")
    bench, corner, at, figures = results[1]
    assert (bench, corner, at) == ("psrr", "ff_cold_high_passives_high", "code=16 mismatch")
    assert figures["psrr_1k_db"] == (1.7836, 49.796, 13.8)
    assert figures["vref_op_v"] == (1.1862, 1.214, 0.00581)
    assert rows[0].startswith("psrr_release_mismatch, missed")


def test_mismatch_table_shows_the_spread():
    corners = [{"name": "ff_cold_high_passives_high", "process": "ff", "vdd": 1.98, "temp": -40,
                "res": "high", "cap": "high"}]
    results, rows = parse_log((CASES / "crossings_mismatch_log.txt").read_text(), "log")
    text = document(corners, results, rows, "make crossings")
    assert "1.7836 to 49.796 (sigma 13.8)" in text
    assert "Also run on fixed-seed mismatch samples at ff_cold_high_passives_high: the bench psrr," in text


def test_garbled_mismatch_figure_fails():
    with pytest.raises(ValueError, match="unreadable mismatch figure"):
        parse_log((CASES / "crossings_mismatch_log_garbled.txt").read_text(), "log")

# ----------------------------------------------------------------------------
# test_trim_search.py    the trim search's own code, known answers
# ----------------------------------------------------------------------------
import csv

import pytest

from benches import rf
from measure.twotone import IIP3
from trim import search


# --- The rule ---
# M1 as at tt: g1 0.05, g2 0.09, g3 -0.047, so |e1| = 0.047 + 2 x 0.09^2 / (3 x 0.05) = 0.155
E1 = 0.155


def points(g3, m1=(0.05, 0.09, -0.047, 0.0, 0.0)):
    """One Point a code with M3's g3 as given, M1's fixed."""
    return [search.Point(code, {"M1": 7e-3, "M3": 1e-4 * code}, {"M1": m1, "M3": (0.01, 0.1, value, 0.0, 0.0)})
            for code, value in enumerate(g3)]


# g3 rising to a peak at code 8 and falling after it, as at ff_hot: 3.45 x |e1| = 0.53475 is
# reached at code 5, the peak lies inside the span
PEAKED = [0.0, 0.30, 0.45, 0.50, 0.53, 0.540, 0.548, 0.553, 0.555, 0.553, 0.550, 0.546, 0.541, 0.536, 0.530, 0.525]
# g3 rising over the whole span, as at tt: 0.53475 first reached at code 10
RISING = [0.0, 0.16, 0.28, 0.36, 0.42, 0.46, 0.49, 0.51, 0.52, 0.530, 0.537, 0.541, 0.544, 0.546, 0.547, 0.548]


def test_main_term_is_the_mds_expression():
    assert search.main_term(points(RISING)[0]) == pytest.approx(E1)
    assert search.cancel_ratio(points(RISING)[10]) == pytest.approx(0.537 / E1)


def test_rule_takes_the_first_code_that_cancels_where_g3_still_rises():
    assert search.past_peak(points(RISING)) is None
    assert search.rule_code(points(RISING)) == 10


def test_rule_holds_off_the_rising_flank_where_g3_peaks_inside_the_span():
    assert search.past_peak(points(PEAKED)) == 9
    assert search.rule_code(points(PEAKED)) == 9


def test_rule_tables_the_span_s_end_when_only_it_cancels():
    # a slow rise that reaches 3.45 x |e1| at code 15 alone; trim_near_best then refuses it
    slow = [0.0357 * code for code in range(16)]
    assert search.rule_code(points(slow)) == 15
    assert search.near_best("ss_cold", 15, {code: search.Recorded(0.0, 3.0) for code in range(16)})[0] == 0


def test_rule_does_not_depend_on_the_order_of_the_codes():
    assert search.rule_code(points(RISING)[::-1]) == 10
    assert search.rule_code(points(PEAKED)[::-1]) == 9


def test_rule_takes_the_nearest_code_when_none_cancels():
    # half the current a code, as with a replica of twice its width: the ratio tops out at 3.2
    short = [0.0, 0.30, 0.40, 0.45, 0.47, 0.48, 0.49, 0.495, 0.497, 0.496, 0.494, 0.49, 0.485, 0.48, 0.475, 0.47]
    assert search.rule_code(points(short)) == 8
    assert search.rule_code(points(short)[::-1]) == 8


def test_rule_refuses_a_missing_or_repeated_code_a_g3_never_positive_and_no_main_stage():
    with pytest.raises(rf.BenchError, match="every code once"):
        search.rule_code(points(PEAKED)[:-1])
    with pytest.raises(rf.BenchError, match="every code once"):
        search.rule_code(points(PEAKED) + points(PEAKED)[:1])
    with pytest.raises(rf.BenchError, match="positive at no code"):
        search.rule_code(points([-0.1] * 16))
    with pytest.raises(rf.BenchError, match="no main stage"):
        search.rule_code(points(RISING, (0.0, 0.09, -0.047, 0.0, 0.0)))


# --- trim_near_best against a record ---
HEADER = "corner,code,tabled,iip3_dbm,iip3_low_dbm,iip3_high_dbm,floor_dbc,slope_worst\n"


def record_file(tmp_path, sweeps, extra=""):
    """A record of the trim_slopes form: {corner: [(iip3, slope or 'floor') at each code]}."""
    lines = [HEADER]
    for corner, rows in sweeps.items():
        lines += [f"{corner},{code},0,{iip3},{iip3},{iip3},-110.0,{slope}\n" for code, (iip3, slope) in enumerate(rows)]
    path = tmp_path / "trim_slopes.csv"
    path.write_text("".join(lines) + extra)
    return path


# best IIP3 at code 9 with a slope of 5.6; the best cubic code is 6 (2.8), code 7 is not cubic
SWEEP = [(3.0, 3.2)] * 5 + [(8.0, 2.6), (9.0, 2.8), (10.0, 3.4), (11.0, 4.0), (13.0, 5.6),
                            (10.5, 4.8), (8.5, 4.1), (7.0, 3.8), (6.0, 3.5), (5.0, 3.3), (4.0, "floor")]


def test_near_best_at_a_corner_needs_the_slope_and_one_code_of_the_best_cubic(tmp_path):
    record = search.read_record("ff_hot", record_file(tmp_path, {"ff_hot": SWEEP}))
    assert search.near_best("ff_hot", 6, record) == (1, 9, 6)
    assert search.near_best("ff_hot", 5, record)[0] == 0      # one code off, slope 2.6
    assert search.near_best("ff_hot", 7, record)[0] == 0      # one code off, slope 3.4
    assert search.near_best("ff_hot", 9, record)[0] == 0      # the best, not cubic
    assert search.near_best("ff_hot", 14, record)[0] == 0     # cubic, eight codes off
    assert search.step_at_best(record, 9) == pytest.approx(2.5)


def test_near_best_at_tt_needs_one_code_of_the_best_alone(tmp_path):
    record = search.read_record("tt", record_file(tmp_path, {"tt": SWEEP}))
    assert [search.near_best("tt", code, record)[0] for code in (7, 8, 9, 10, 11)] == [0, 1, 1, 1, 0]


def test_near_best_picks_the_best_in_either_order(tmp_path):
    reversed_sweep = SWEEP[::-1]
    record = search.read_record("ss_cold", record_file(tmp_path, {"ss_cold": reversed_sweep}))
    assert search.near_best("ss_cold", 9, record) == (1, 6, 9)
    assert search.near_best("ss_cold", 8, record)[0] == 0


def test_near_best_refuses_the_ends_and_a_sweep_with_no_cubic_code(tmp_path):
    ends = [(12.0, 3.0)] + [(5.0, 3.0)] * 14 + [(12.5, 3.0)]
    record = search.read_record("ff_hot", record_file(tmp_path, {"ff_hot": ends}))
    assert search.near_best("ff_hot", 15, record) == (0, 15, 15)
    assert search.near_best("ff_hot", 0, record)[0] == 0
    record = search.read_record("tt", record_file(tmp_path, {"tt": ends[::-1]}))
    assert search.near_best("tt", 0, record) == (0, 0, 0)
    flat = [(5.0, 4.0)] * 16
    record = search.read_record("ss_cold", record_file(tmp_path, {"ss_cold": flat}))
    assert search.near_best("ss_cold", 5, record) == (0, 0, None)


def test_record_keeps_each_corner_apart(tmp_path):
    path = record_file(tmp_path, {"tt": SWEEP, "ff_hot": SWEEP[::-1]})
    assert search.read_record("tt", path)[9] == search.Recorded(13.0, 5.6)
    assert search.read_record("ff_hot", path)[0] == search.Recorded(4.0, None)


# --- A record that cannot be read fails ---
def test_a_missing_record_fails(tmp_path):
    with pytest.raises(rf.BenchError, match="missing"):
        search.read_record("tt", tmp_path / "absent.csv")


def test_a_record_without_the_corner_fails(tmp_path):
    with pytest.raises(rf.BenchError, match="no sweep at ff_lowv_hot"):
        search.read_record("ff_lowv_hot", record_file(tmp_path, {"tt": SWEEP}))


def test_a_code_twice_fails(tmp_path):
    path = record_file(tmp_path, {"tt": SWEEP}, "tt,9,0,1.0,1.0,1.0,-110.0,3.0\n")
    with pytest.raises(rf.BenchError, match="twice"):
        search.read_record("tt", path)


def test_a_missing_code_fails(tmp_path):
    path = record_file(tmp_path, {"tt": SWEEP[:15]})
    with pytest.raises(rf.BenchError, match=r"lacks codes \[15\]"):
        search.read_record("tt", path)


@pytest.mark.parametrize("line", ["tt,16,0,1.0,1.0,1.0,-110.0,3.0",      # no 4-bit code
                                  "tt,9,0,1.0,1.0,1.0",                   # fields cut short
                                  "tt,9,0,1.0,1.0,1.0,-110.0,3.0,7",      # a field too many
                                  "tt,9,0,abc,1.0,1.0,-110.0,3.0",        # no number
                                  "tt,9,0,nan,1.0,1.0,-110.0,3.0",        # not finite
                                  "tt,9,0,1.0,1.0,1.0,-110.0,"])          # empty slope
def test_a_garbled_line_fails_even_at_another_corner(tmp_path, line):
    path = record_file(tmp_path, {"ff_hot": SWEEP, "tt": SWEEP})
    text = path.read_text().replace("tt,9,0,13.0,13.0,13.0,-110.0,5.6\n", line + "\n")
    assert line in text
    path.write_text(text)
    with pytest.raises(rf.BenchError):
        search.read_record("ff_hot", path)


def test_a_record_without_its_columns_fails(tmp_path):
    path = tmp_path / "trim_slopes.csv"
    path.write_text("corner,code,iip3_dbm\ntt,0,1.0\n")
    with pytest.raises(rf.BenchError, match="slope_worst"):
        search.read_record("tt", path)


def test_the_committed_record_reads_at_the_three_corners():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert sorted(search.read_record(corner)) == list(range(16))


# --- The model's rule ---
def row(code, iip3, slope):
    return dict(code=code, iip3=IIP3(iip3, iip3 + 1, iip3, "low"), slope=slope)


def test_model_rule_takes_the_best_cubic_code_in_either_order():
    rows = [row(3, 5.0, 3.1), row(7, 9.0, 3.5), row(9, 7.0, 2.8), row(11, 8.0, None)]
    assert search.model_choice(rows)["code"] == 9
    assert search.model_choice(rows[::-1])["code"] == 9
    # the band's edges hold, just outside them does not
    assert search.model_choice([row(1, 1.0, 2.7), row(2, 2.0, 3.31)])["code"] == 1


def test_model_rule_gives_none_without_a_cubic_code():
    assert search.model_choice([row(0, 4.0, 2.5), row(1, 6.0, None)]) is None


# --- The trim table ---
def test_write_table_refuses_two_choices_for_one_corner(tmp_path):
    choice = tmp_path / "a.csv"
    choice.write_text("corner,code,i_m3_ma,model_iip3_dbm,model_code\ntt,5,0.44,10.1,6\n")
    with pytest.raises(SystemExit):
        search.write_table([choice, choice], tmp_path / "codes.csv")


def test_write_table_writes_a_generated_header(tmp_path):
    paths = []
    for corner, code in (("tt", 5), ("ss_cold", 11)):
        path = tmp_path / f"{corner}.csv"
        path.write_text(f"corner,code,i_m3_ma,model_iip3_dbm,model_code\n{corner},{code},0.45,10.1,6\n")
        paths.append(path)
    out = tmp_path / "codes.csv"
    search.write_table(paths, out)
    text = out.read_text()
    assert text.startswith("# Generated by 'make trim'")
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert {row["corner"]: int(row["code"]) for row in rows} == {"tt": 5, "ss_cold": 11}


def test_trim_code_reads_the_table_and_rejects_a_missing_corner(tmp_path, monkeypatch):
    table = tmp_path / "codes.csv"
    table.write_text("# generated\ncorner,code\ntt,5\nss_cold,16\n")
    monkeypatch.setattr(rf, "CODES", table)
    assert rf.trim_code("tt") == 5
    with pytest.raises(rf.BenchError, match="4 bits"):
        rf.trim_code("ss_cold")
    with pytest.raises(rf.BenchError, match="0 rows"):
        rf.trim_code("ff_hot")
    monkeypatch.setattr(rf, "CODES", tmp_path / "missing.csv")
    with pytest.raises(rf.BenchError, match="missing"):
        rf.trim_code("tt")


def test_measured_refuses_a_failed_measure():
    log = "idd_a = 1.2e-02\n.meas tran vx avg v(x) from=1u to=2u failed!\nvx = 0.5\n"
    assert rf.measured(log, "idd_a") == pytest.approx(0.012)
    with pytest.raises(rf.BenchError):
        rf.measured(log, "vx")
    with pytest.raises(rf.BenchError):
        rf.measured(log, "absent")

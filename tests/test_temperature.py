# ----------------------------------------------------------------------------
# test_temperature.py  crossings and results of the temperature sweep
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import temperature
from model.measure import MeasureError

TEMPERATURES = np.array([0.0, 10.0, 20.0])


# ----------------------------------------------------------------------------
# Rows and crossings
# ----------------------------------------------------------------------------

def test_rows_of_the_swept_benches():
    rows = {row.name: row for row in temperature.rows()}
    assert {"f3db_300", "f3db_75", "f3db_ratio", "loop_peaking", "gain_1hz_300", "gain_1hz_75",
            "gain_15hz_75", "thd_60hz", "thd_15hz"} <= set(rows)
    assert (rows["thd_15hz"].low, rows["thd_15hz"].high) == (None, 1)
    assert (rows["f3db_ratio"].low, rows["f3db_ratio"].high) == (3.68, 4.32)


def test_margin_on_either_limit():
    row = temperature.Row({"name": "band", "figure": "ac.x", "min": -1, "max": 1})
    assert row.margin(0.25) == pytest.approx(0.75)
    assert row.margin(-1.5) == pytest.approx(-0.5)
    assert row.margin(3) == pytest.approx(-2)
    ceiling = temperature.Row({"name": "thd", "figure": "thd60.thd_pct", "max": 1})
    assert ceiling.margin(0.4) == pytest.approx(0.6)


def test_crossing_interpolated_between_steps():
    assert temperature.crossings(TEMPERATURES, [0.6, 0.3, -0.1]) == [(pytest.approx(17.5), False)]
    assert temperature.crossings(TEMPERATURES, [-0.3, 0.1, 0.2]) == [(pytest.approx(7.5), True)]
    assert temperature.crossings(TEMPERATURES, [0.1, 0.2, 0.3]) == []


def test_describe_never_and_always():
    assert temperature.describe(TEMPERATURES, [-1, -2, -3]) == "none"
    assert temperature.describe(TEMPERATURES, [1, 2, 3]) == "not crossed"
    assert temperature.describe(TEMPERATURES, [1, 0.5, -0.5]) == "missed above 15.0 C"


def test_describe_leaves_out_steps_without_result():
    assert temperature.describe(TEMPERATURES, [np.nan, 0.5, -0.5]) == (
        "missed above 15.0 C, no result at 0 C")
    assert temperature.describe(TEMPERATURES, [0.5, np.nan, -0.5]) == (
        "missed above 10.0 C, no result at 10 C")
    assert temperature.describe(TEMPERATURES, [np.nan] * 3) == "no result"


def test_working_temperature_stops_at_first_miss():
    table = [[1, 1, 1], [1, -1, 1]]
    assert temperature.working_temperature(TEMPERATURES, table) == 0
    assert temperature.working_temperature(TEMPERATURES, table[::-1]) == 0
    assert temperature.working_temperature(TEMPERATURES, [[1, 1, -1], [1, 1, 1]]) == 10
    assert temperature.working_temperature(TEMPERATURES, [[-1, 1, 1], [1, 1, 1]]) is None


def test_step_without_result_is_never_held():
    table = [[np.nan, 1, -1], [1, 1, 1]]
    assert temperature.working_temperature(TEMPERATURES, table) is None
    assert temperature.working_temperature(TEMPERATURES, [[1, np.nan, 1], [1, 1, 1]]) == 0
    assert temperature.edge(TEMPERATURES, table, None) == (10, 10)
    assert temperature.edge(TEMPERATURES, table, 20) == (20, 0)
    assert np.isnan(temperature.Row({"name": "thd", "figure": "thd60.thd_pct", "max": 1}).margin(np.nan))


def test_verdict_names_first_row_missed():
    rows = [temperature.Row({"name": name, "figure": "ac.x", "max": 1}) for name in ("late", "early")]
    table = [np.array([1, 1, -1]), np.array([1, 0.5, -1.5])]
    text = " ".join(temperature.verdict(TEMPERATURES, rows, table, 10))
    assert "working temperature is 10 C" in text
    assert "``early``, above 12.5 C" in text
    text = " ".join(temperature.verdict(TEMPERATURES, rows[::-1], table[::-1], 10))
    assert "``early``, above 12.5 C" in text
    text = " ".join(temperature.verdict(TEMPERATURES, rows, [np.array([1, 1, 1]), -table[1]], None))
    assert text == "No step holds every row, because ``early`` is missed at 0 C already."


def test_verdict_without_result_at_the_coldest_step():
    rows = [temperature.Row({"name": name, "figure": f"{bench}.x", "max": 1})
            for name, bench in (("hot", "ac"), ("cold", "thd60"))]
    table = [np.array([1, 1, -1]), np.array([np.nan, 1, 1])]
    failed = {("thd60", 0.0): "ngspice had not finished after 30 minutes"}
    text = " ".join(temperature.verdict(TEMPERATURES, rows, table, None, failed=failed))
    assert text.startswith("The ``thd60`` run at 0 C gave no result (ngspice had not finished "
                           "after 30 minutes), so ``cold`` is not known there.")
    assert "No working temperature can be given" in text
    assert "From 10 C, every row holds at every step up to 10 C." in text
    assert "``hot``, above 15.0 C" in text
    assert "working temperature is" not in text


def test_verdict_gives_the_figure_at_the_working_temperature():
    rows = [temperature.Row({"name": "thd_15hz", "figure": "thd15.thd_pct", "max": 1, "unit": "%"})]
    values = {"thd15.thd_pct": np.array([0.5, 0.99, 1.2])}
    text = " ".join(temperature.verdict(TEMPERATURES, rows, [1 - values["thd15.thd_pct"]], 10, values))
    assert "At 10 C it is 0.99%, against a limit of at most 1%." in text


def test_history_leaves_out_the_run_itself():
    commit = temperature.EARLIER[-1][0]
    text = "\n".join(temperature.history(commit, 20))
    assert f"* - {commit}" not in text
    assert f"* - {temperature.EARLIER[0][0]}" in text
    assert text.endswith(f"The aim of {temperature.AIM:g} C is not reached.")
    assert temperature.history("0000000", 50)[-1].endswith("is reached.")
    assert temperature.history("0000000", None)[-1].endswith("is not reached.")


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

ROWS = [temperature.Row({"name": "thd_60hz", "figure": "thd60.thd_pct", "max": 1})]
FIGURES = {
    "ac": "gain_1hz_300_db = -0.3\ngain_60hz_300_db = -0.31\npeak_300_db = -0.3 at= 1\n"
          "f3db_300_hz = 300\ngain_1hz_75_db = -0.4\ngain_15hz_75_db = -0.41\n"
          "peak_75_db = -0.4 at= 1\nf3db_75_hz = 75\nf3db_ratio = 4\npeaking_db = 0\n",
    "thd15": "amplitude_mv = 190\nthd_pct = 0.6\n",
}


def sweep(folder, thd=(0.5, 1.5), csv_thd=None):
    lines = ["row,where,value,unit,netlist"]
    for temperature_c, thd_pct in zip((0.0, 10.0), thd):
        thd60 = "" if thd_pct is None else f"amplitude_mv = 190\nthd_pct = {thd_pct}\n"
        for bench, text in dict(FIGURES, thd60=thd60).items():
            run = folder / bench / f"tt_temp_{temperature_c:.1f}"
            run.mkdir(parents=True)
            (run / "run.log").write_text("Circuit: * run at tt\n" + text)
        value = thd_pct if csv_thd is None else csv_thd
        if value is not None:
            lines.append(f"thd_60hz,tt temp={temperature_c:.1f},{value},%,schematic")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_results_read_every_figure(tmp_path):
    values = temperature.results(sweep(tmp_path), [0.0, 10.0], ROWS)
    assert list(values["thd60.thd_pct"]) == [0.5, 1.5]
    assert list(values["ac.peak_75_db"]) == [-0.4, -0.4]
    assert list(values["ac.f3db_ratio"]) == [4, 4]


def test_results_missing_temperature_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such run log"):
        temperature.results(sweep(tmp_path), [0.0, 10.0, 20.0], ROWS)


def test_results_missing_figure_fails(tmp_path):
    sweep(tmp_path)
    log = tmp_path / "ac" / "tt_temp_10.0" / "run.log"
    log.write_text(log.read_text().replace("f3db_75_hz = 75\n", ""))
    with pytest.raises(MeasureError, match="f3db_75_hz was not printed"):
        temperature.results(tmp_path, [0.0, 10.0], ROWS)


def test_results_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError, match="unreadable line"):
        temperature.results(sweep(tmp_path, csv_thd="1.5x"), [0.0, 10.0], ROWS)


def test_results_disagreeing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="against"):
        temperature.results(sweep(tmp_path, csv_thd=0.75), [0.0, 10.0], ROWS)


def test_results_row_missing_from_table_fails(tmp_path):
    sweep(tmp_path)
    table = tmp_path / "values.csv"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match="no value of thd_60hz at tt temp=10.0"):
        temperature.results(tmp_path, [0.0, 10.0], ROWS)


def test_failures_read_from_the_signoff_report(tmp_path):
    log = tmp_path / "signoff.log"
    log.write_text("thd60 tt temp=0.0: ngspice had not finished after 30 minutes (patience = 3 "
                   "triples every time-out); see build/temperature/spec/thd60/tt_temp_0.0/run.log\n"
                   "thd60 tt temp=10.0: amplitude_mv=193.1, thd_pct=0.31416\n"
                   "row thd_60hz, not measured: 1 of 9 runs gave no value\n")
    assert temperature.failures(log) == {("thd60", 0.0): "ngspice had not finished after 30 minutes"}


def test_results_run_without_result(tmp_path):
    sweep(tmp_path, thd=(None, 1.5), csv_thd=None)
    table = tmp_path / "values.csv"
    table.write_text(table.read_text().splitlines()[0] + "\n")
    failed = {("thd60", 0.0): "ngspice had not finished after 30 minutes"}
    values = temperature.results(tmp_path, [0.0, 10.0], ROWS, failed)
    assert np.isnan(values["thd60.thd_pct"][0]) and values["thd60.thd_pct"][1] == 1.5
    assert np.isnan(values["thd60.amplitude_mv"][0])
    with pytest.raises(MeasureError, match="amplitude_mv was not printed"):
        temperature.results(tmp_path, [0.0, 10.0], ROWS)


def test_results_failed_run_with_figures_fails(tmp_path):
    sweep(tmp_path)
    with pytest.raises(MeasureError, match="reported without a result"):
        temperature.results(tmp_path, [0.0, 10.0], ROWS, {("thd60", 10.0): "stopped"})


def cells(folder, header="* ota, extracted by Magic"):
    for bench in temperature.BENCHES:
        for temperature_c in (0.0, 10.0):
            run = folder / bench / f"tt_temp_{temperature_c:.1f}"
            run.mkdir(parents=True, exist_ok=True)
            (run / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n"
                                             ".subckt ota vdd vss\n.ends\n* bias\n"
                                             ".subckt bias vdd vss\n.ends\n")
    return folder


def test_netlists_name_the_extracted_cells(tmp_path):
    found = temperature.netlists(cells(tmp_path), [0.0, 10.0])
    assert found == {"ota": "Magic", "bias": None}
    assert temperature.netlist_words(found, {"ota": "c"}) == (
        "the OTA extracted by Magic (capacitance only), and the bias block and the top level "
        "as schematic")
    assert temperature.netlist_label(found) == "OTA extracted, bias schematic"


def test_netlists_that_differ_between_runs_fail(tmp_path):
    cells(tmp_path)
    (tmp_path / "thd15" / "tt_temp_10.0" / "cells.spice").write_text("* ota\n.subckt ota vdd vss\n")
    with pytest.raises(MeasureError, match="other netlists"):
        temperature.netlists(tmp_path, [0.0, 10.0])


def test_datasheet_without_marks_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("1 Pins\n======\n")
    with pytest.raises(MeasureError, match="marks"):
        temperature.update(sheet, ["text"])


def test_datasheet_part_replaced(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("\n".join(["before", temperature.MARKS[0], "old", temperature.MARKS[1], "after"]))
    temperature.update(sheet, ["new"])
    assert sheet.read_text().split("\n") == ["before", temperature.MARKS[0], "", "new", "",
                                             temperature.MARKS[1], "after"]

# Headroom candidates: build settings, netlist rules, signoff's output and the report
import json
import shutil
import statistics
from pathlib import Path

import pytest

from sg13cml import build
from sg13cml.datasheet import Measured
from sg13cml.params import ParameterError, length
from sg13cml.records import RECORDS, parameters
from sg13cml.study import headroom
from sg13cml.study.headroom import (BY_NAME, HeadroomError, SignoffRun, build_settings, drop_series, load_rows,
                                    printed, probe_tail, read_table, rewrite_sinks, row_figures, sampled_figures,
                                    sink_size, sink_statements, three_sigma, worst, write_report)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SHORT = BY_NAME["sink_16_0p3"]
TYPICAL = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def rows():
    return load_rows(ROOT / "signoff" / "cml.toml", ROOT)


def sizes(text, source="test"):
    return [sink_size(words, source) for _, _, words in sink_statements(text)]


# Build settings

def test_set_applies_to_both_cells():
    settings = build.settings_from(["sink_l=0.3u", "sink_w=16u", "sink_fingers=2"])
    for name in ("cml_buf_1", "cml_bias_1"):
        size = build.cell_size(name, settings)
        print(f"{name}: sink {size.sink_w} um / {size.sink_l} um, {size.sink_fingers} fingers")
        assert (size.sink_w, size.sink_l, size.sink_fingers) == (16.0, 0.3, 2)


def test_set_of_the_defaults_draws_the_default_cells(tmp_path):
    defaults = parameters(RECORDS["cml_buf_1"].sizes)
    settings = build.settings_from([f"{name}={defaults[name]}" for name in ("sink_w", "sink_l", "sink_fingers")])
    for name in ("cml_buf_1", "cml_bias_1"):
        print(f"draw {name} with and without --set of its defaults")
        build.write_gds(build.build_cell(name), tmp_path / "plain.gds")
        build.write_gds(build.build_cell(name, settings), tmp_path / "set.gds")
        assert (tmp_path / "plain.gds").read_bytes() == (tmp_path / "set.gds").read_bytes()


def test_set_leaves_a_cell_without_the_parameter_alone():
    assert build.cell_size("cml_buf_1", build.settings_from(["amp_l=1u"])) is None
    assert build.cell_size("cml_bias_1", build.settings_from(["amp_l=1u"])).amp_l == 1.0


def test_set_bad_value_fails_with_the_pcells_message(tmp_path, capsys):
    with pytest.raises(ParameterError, match="^sink_w: 7.77 um over 2 fingers"):
        build.cell_size("cml_buf_1", build.settings_from(["sink_w=7.77u"]))
    assert build.main(["--out", str(tmp_path), "--set", "sink_l=0.3", "cml_buf_1"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "cml_buf_1: sink_l: '0.3' is not a length" in error
    assert not (tmp_path / "cml_buf_1.gds").exists()


@pytest.mark.parametrize("text", ["sink_width=8u", "sink_w", "=8u"])
def test_set_unknown_or_malformed_name_fails(text, tmp_path, capsys):
    with pytest.raises(SystemExit) as stopped:
        build.main(["--out", str(tmp_path), "--set", text])
    print(capsys.readouterr().err)
    assert stopped.value.code == 2
    assert not list(tmp_path.iterdir())


def test_series_is_left_out_only_while_no_cell_has_it():
    today = {"sink_w": "8u"}
    assert "series" not in build_settings(BY_NAME["sink_8_0p6_series"], today)
    assert build_settings(BY_NAME["sink_8_0p6"], today)["series"] == "0"
    assert build_settings(BY_NAME["sink_8_0p6_series"], {"series": "1"})["series"] == "1"


# Netlist rules

def test_committed_sinks_equal_the_records():
    for name in ("cml_buf_1", "cml_bias_1"):
        defaults = parameters(RECORDS[name].sizes)
        wanted = (length("w", defaults["sink_w"], 0, 100), length("l", defaults["sink_l"], 0, 100),
                  defaults["sink_fingers"])
        for path in headroom.SINK_FILES:
            found = sizes((ROOT / path).read_text(), path)
            print(f"{path}: {len(found)} sinks against the record of {name}")
            assert found
            for w, l, fingers in found:
                assert (length("w", w, 0, 100), length("l", l, 0, 100), fingers) == wanted, path


def test_sink_lines_of_each_kind_are_resized():
    cells = rewrite_sinks((CASES / "headroom_cells.spice").read_text(), SHORT, "cells")
    bench = rewrite_sinks((CASES / "headroom_bench.sp").read_text(), SHORT, "bench")
    assert "XM3 RTAIL VBIAS VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4" in cells
    assert "XM3 FOOT VBIAS VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4" in cells
    assert "xcopy COPY VBIAS 0 0 sg13_lv_nmos w=16u l=0.3u ng=4" in bench
    assert sizes(cells) == [("16u", "0.3u", "4")] * 2


def test_loop_capacitor_and_other_devices_are_left_alone():
    text = (CASES / "headroom_cells.spice").read_text()
    changed = rewrite_sinks(text, SHORT, "cells")
    for line in text.splitlines():
        if not line.startswith("XM3") and not line.startswith("+"):
            assert line in changed.splitlines(), line
    assert "XM12 VSS VBIAS VSS VSS sg13_lv_nmos w=4u l=4u ng=1" in changed


def test_no_series_device_joins_the_foot_to_the_tail():
    text = drop_series(rewrite_sinks((CASES / "headroom_cells.spice").read_text(), SHORT, "cells"), "cells")
    print(text)
    assert "XM4" not in text and "FOOT" not in text and "hold the sink" not in text
    assert "XM3 TAIL VBIAS VSS VSS sg13_lv_nmos w=16u l=0.3u ng=4" in text
    assert "\n\n\n" not in text


def test_no_series_device_moves_the_probe():
    text = probe_tail((CASES / "headroom_bench.sp").read_text(), "bench")
    assert "xdut.foot" not in text and text.count("xdut.tail") == 2


@pytest.mark.parametrize("rule", [
    lambda text: rewrite_sinks(text, SHORT, "no_sink"),
    lambda text: drop_series(text, "no_sink"),
    lambda text: probe_tail(text, "no_sink"),
])
def test_a_rule_that_finds_no_line_fails(rule):
    with pytest.raises(HeadroomError, match="no_sink"):
        rule((CASES / "headroom_no_sink.spice").read_text())


def test_candidate_root_gets_its_netlists(tmp_path):
    for name in ("cells", "benches"):
        shutil.copytree(ROOT / name, tmp_path / name)
    headroom.write_netlists(tmp_path, BY_NAME["sink_8_0p3"])
    for path in headroom.SINK_FILES:
        assert set(sizes((tmp_path / path).read_text())) == {("8u", "0.3u", "2")}, path
    assert "xdut.foot" not in (tmp_path / "benches/operating_point.sp").read_text()
    assert " VDD FOOT " not in (tmp_path / "cells/cml_buf_1.spice").read_text()


def test_a_series_candidate_gets_the_device_back(tmp_path):
    print("series device added to the committed cells, which have none")
    for name in ("cells", "benches"):
        shutil.copytree(ROOT / name, tmp_path / name)
    headroom.write_netlists(tmp_path, BY_NAME["sink_8_0p6_series"], drawn=0)
    cells = (tmp_path / "cells/cml_buf_1.spice").read_text()
    bench = (tmp_path / "benches/operating_point.sp").read_text()
    assert "XM4 TAIL VDD FOOT VSS sg13_lv_nmos w=8u l=0.13u ng=4" in cells
    assert "XM3 FOOT VBIAS VSS VSS sg13_lv_nmos w=8u l=0.6u ng=2" in cells
    assert "ebufsink BUFSINK 0 xdut.foot 0 1" in bench and bench.count("xdut.foot") == 1
    assert drop_series(cells, "cells") == (ROOT / "cells/cml_buf_1.spice").read_text()


@pytest.mark.parametrize("rule, message", [
    (lambda text: headroom.add_series(text, "no_sink"), "0 tail sinks"),
    (lambda text: headroom.probe_foot(text, "no_sink"), "0 copies"),
])
def test_adding_the_series_device_without_a_sink_fails(rule, message):
    with pytest.raises(HeadroomError, match=message):
        rule((CASES / "headroom_no_sink.spice").read_text())


def test_adding_a_second_foot_fails():
    text = (ROOT / "cells/cml_buf_1.spice").read_text().replace("XM1 Y_N A TAIL", "XM1 Y_N A FOOT")
    with pytest.raises(HeadroomError, match="FOOT is there"):
        headroom.add_series(text, "cells")


# signoff's table and values

def spec_folder(tmp_path, values="headroom_values.csv", table="headroom_table.md"):
    if values:
        shutil.copy(CASES / values, tmp_path / "values.csv")
    if table:
        shutil.copy(CASES / table, tmp_path / "table.md")
    return tmp_path


def levels(folder, rows):
    return row_figures(folder, SignoffRun("buf_1_levels", TYPICAL, 3), rows, [TYPICAL], "sim")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_sampled_rows_give_signoffs_worst_side(tmp_path, rows):
    found = {figure.figure: figure for figure in levels(spec_folder(tmp_path), rows)}
    for figure in found.values():
        print(f"{figure.figure}: {figure.value:.6g} {figure.unit}, {figure.statistic}")
    assert found["buf_1_levels.low_drop_v"].value == pytest.approx(0.3855855100103792, rel=1e-12)
    assert found["buf_1_levels.swing_max_v"].value == pytest.approx(0.4111817288233345, rel=1e-12)
    assert found["buf_1_levels.swing_v"].statistic == "mean less three sigma of 3 samples"
    assert found["buf_1_levels.high_drop_v"].statistic == "mean plus three sigma of 3 samples"


@pytest.mark.parametrize("first, second", [(0.38, 0.42), (0.42, 0.38)])
def test_worst_side_in_both_orders(first, second, rows):
    measured = Measured(min(first, second), max(first, second), "3sigma", 300)
    assert worst(measured, rows["buf_1_low_level"]) == (0.38, "less")
    assert worst(measured, rows["buf_1_swing_max_mismatch"]) == (0.42, "plus")
    with pytest.raises(HeadroomError, match="both sides"):
        worst(measured, rows["bias_1_tail"])


@pytest.mark.parametrize("values, table, message", [
    (None, "headroom_table.md", "no values file"),
    ("headroom_values.csv", None, "no table"),
    ("headroom_table.md", "headroom_table.md", "header"),
    ("headroom_values.csv", "headroom_values.csv", "not signoff's table"),
])
def test_missing_or_garbled_files_fail(tmp_path, rows, values, table, message):
    with pytest.raises(HeadroomError, match=message):
        levels(spec_folder(tmp_path, values, table), rows)


@pytest.mark.parametrize("name, old, new, message", [
    ("values.csv", "0.4216629940696208", "", "not a number"),
    ("values.csv", "0.0016548127316283253", "nan", "not a finite number"),
    ("values.csv", 'buf_1_low_level,"typ_1p20V_25C, 3sigma of 3 samples",0.3855855100103792,V,layout\n', "",
     "expected two values"),
    ("table.md", "| 0.38559 |", "| 0.39 |", "but 0.39 in table.md"),
    ("table.md", "| 0.38559 |", "| x |", "not a finite number"),
    ("table.md", "| met |\n", "|\n", "7 cells"),
])
def test_a_bad_or_disagreeing_value_fails_and_never_reads_zero(tmp_path, rows, name, old, new, message):
    folder = spec_folder(tmp_path)
    edit(folder / name, old, new)
    with pytest.raises(HeadroomError, match=message):
        levels(folder, rows)


def test_a_missing_row_fails(tmp_path, rows):
    folder = spec_folder(tmp_path)
    lines = [line for line in (folder / "values.csv").read_text().splitlines() if "swing_max" not in line]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    with pytest.raises(HeadroomError, match="no value of row buf_1_swing_max_mismatch"):
        levels(folder, rows)


def test_an_unmeasured_table_row_gives_no_value(tmp_path):
    (tmp_path / "table.md").write_text((CASES / "headroom_table.md").read_text()
                                       + "| a row | at least 1 |  | V |  |  |  | not measured |\n")
    assert "a row" not in read_table(tmp_path / "table.md")


# signoff's printed lines

NOMINAL = "operating_point slow_1p08V_125C: replica_margin_v=0.015455, buf_margin_v=0.03836, buf_tail_ua=128.9"
SPREADS = ("operating_point slow_1p08V_125C mismatch: replica_margin_v=0.016276..0.023556(sigma 0.00365), "
           "buf_margin_v=0.038224..0.043778(sigma 0.00278), buf_tail_v=0.3982..0.40348(sigma 0.00291), "
           "replica_tail_v=0.31807..0.32165(sigma 0.00191)")
SAMPLES = {
    "replica_margin_v": (1.6276091959e-02, 2.3555680114e-02, 2.0441872574e-02),
    "buf_margin_v": (4.1196000000e-02, 3.8224202056e-02, 4.3778000000e-02),
}


def test_printed_lines_are_read():
    nominal, spreads = printed(f"other 1: x=1\n{NOMINAL}\n{SPREADS}\nrow buf_1_sink_margin, met: 0.03836 V\n",
                               "operating_point")
    assert nominal == {"slow_1p08V_125C": {"replica_margin_v": 0.015455, "buf_margin_v": 0.03836,
                                           "buf_tail_ua": 128.9}}
    assert spreads["slow_1p08V_125C"]["replica_margin_v"] == (0.016276, 0.023556, 0.00365)


@pytest.mark.parametrize("line", [NOMINAL.replace("0.03836", "0.03x"), SPREADS.replace("(sigma 0.00365)", ""),
                                  NOMINAL.replace("buf_margin_v=", "buf_margin_v ")])
def test_a_garbled_printed_line_fails(line):
    with pytest.raises(HeadroomError, match="cannot read"):
        printed(line, "operating_point")


def test_three_sigma_takes_the_sample_deviation_as_signoff_does():
    lower, upper, sigma = three_sigma(SAMPLES["replica_margin_v"])
    print(f"replica margin: sigma {sigma:.5g} against signoff's 0.00365")
    assert round(sigma, 5) == 0.00365
    assert (lower + upper) / 2 == pytest.approx(sum(SAMPLES["replica_margin_v"]) / 3)
    with pytest.raises(HeadroomError):
        three_sigma([0.1])


def sample_logs(folder, values):
    for index in range(3):
        run = folder / "operating_point" / f"slow_1p08V_125C_sample_{index + 1}"
        run.mkdir(parents=True)
        lines = [f"{name} = {numbers[index]:.10e}" for name, numbers in values.items()]
        (run / "run.log").write_text("\n".join(lines) + "\n")


def test_operating_point_samples_give_mean_less_three_sigma(tmp_path, rows, monkeypatch):
    monkeypatch.setitem(headroom.SAMPLED_FIGURES, "operating_point", tuple(SAMPLES))
    sample_logs(tmp_path, SAMPLES)
    _, spreads = printed(SPREADS, "operating_point")
    found = sampled_figures(tmp_path, SignoffRun("operating_point", "slow_1p08V_125C", 3), rows, spreads, "sim")
    lower, _, _ = three_sigma(SAMPLES["buf_margin_v"])
    assert [figure.figure for figure in found] == ["operating_point.replica_margin_v", "operating_point.buf_margin_v"]
    assert found[1].value == pytest.approx(lower) and found[1].statistic == "mean less three sigma of 3 samples"


def test_operating_point_samples_that_disagree_with_signoff_fail(tmp_path, rows, monkeypatch):
    monkeypatch.setitem(headroom.SAMPLED_FIGURES, "operating_point", tuple(SAMPLES))
    sample_logs(tmp_path, SAMPLES)
    _, spreads = printed(SPREADS.replace("sigma 0.00365", "sigma 0.00300"), "operating_point")
    with pytest.raises(HeadroomError, match="signoff printed"):
        sampled_figures(tmp_path, SignoffRun("operating_point", "slow_1p08V_125C", 3), rows, spreads, "")


def test_a_missing_sample_log_fails(tmp_path, rows, monkeypatch):
    monkeypatch.setitem(headroom.SAMPLED_FIGURES, "operating_point", tuple(SAMPLES))
    sample_logs(tmp_path, SAMPLES)
    (tmp_path / "operating_point/slow_1p08V_125C_sample_2/run.log").unlink()
    _, spreads = printed(SPREADS, "operating_point")
    with pytest.raises(HeadroomError, match="sample 2"):
        sampled_figures(tmp_path, SignoffRun("operating_point", "slow_1p08V_125C", 3), rows, spreads, "")


OPERATING_POINT_SAMPLES = {
    **SAMPLES,
    "buf_tail_v": (4.0296000000e-01, 3.9820000000e-01, 4.0348000000e-01),
    "replica_tail_v": (3.1807000000e-01, 3.2165000000e-01, 3.2101400000e-01),
}
NOMINAL_ROWS = {"buf_margin_v": "buf_1_sink_margin", "replica_margin_v": "bias_1_replica_margin",
                "buf_tail_v": "buf_1_tail_node", "replica_tail_v": "bias_1_replica_tail"}


def test_every_sampled_figure_is_bounded_by_its_nominal_row(tmp_path, rows):
    names = headroom.SAMPLED_FIGURES["operating_point"]

    # find each figure's nominal row in the configuration
    nominal = {}
    for name in names:
        judged = [row for row in rows.values() if row.figure == f"operating_point.{name}" and not row.samples]
        assert len(judged) == 1, name
        nominal[name] = judged[0]
    print("nominal rows: " + ", ".join(f"{name} {row.name}" for name, row in nominal.items()))
    assert {name: row.name for name, row in nominal.items()} == NOMINAL_ROWS

    # check that the margins also have a sampled row to be confused with
    sampled = {row.figure for row in rows.values() if row.samples}
    assert {"operating_point.buf_margin_v", "operating_point.replica_margin_v"} <= sampled

    # take every figure from the samples' logs
    sample_logs(tmp_path, OPERATING_POINT_SAMPLES)
    _, spreads = printed(SPREADS, "operating_point")
    found = sampled_figures(tmp_path, SignoffRun("operating_point", "slow_1p08V_125C", 3), rows, spreads, "sim")
    assert [figure.figure for figure in found] == [f"operating_point.{name}" for name in names]

    # compare each with its nominal row's worse side
    for name, figure in zip(names, found):
        row = nominal[name]
        values = OPERATING_POINT_SAMPLES[name]
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        print(f"{figure.figure}: {figure.value:.6g} {figure.unit}, {figure.statistic}, {figure.source}")
        assert row.minimum is not None or row.maximum is not None, row.name
        if row.minimum is not None:
            wanted, side = mean - 3 * sigma, "less"
        else:
            wanted, side = mean + 3 * sigma, "plus"
        assert figure.value == pytest.approx(wanted, rel=1e-12), name
        assert figure.statistic == f"mean {side} three sigma of 3 samples", name
        assert figure.unit == row.unit, name
        assert figure.source.endswith(f"row {row.name}"), name
        assert (figure.where, figure.kind) == ("slow_1p08V_125C", "sampled"), name


# Supply figures

SUPPLY_CORNERS = {"typ_1p20V_25C": 0, "slow_1p08V_125C": 1000}
SUPPLY_SIDES = {"cml": 0, "kit": 100}


def harmonic_ua(side, corner, order):
    return SUPPLY_CORNERS[corner] + SUPPLY_SIDES[side] + order


def swing_ua(side, corner):
    return SUPPLY_CORNERS[corner] + SUPPLY_SIDES[side] + 50


def supply_stand_ins(monkeypatch, calls, count=10):
    """Stand-ins of execute and supply.study whose figures name their side, corner and harmonic, in A."""
    def study(out, netlists, corners, cores, report=print, stimuli=(), supplies=()):
        calls.append(("study", [corner.name for corner in corners], stimuli, supplies))
        results = {}
        for corner in corners:
            figures = {}
            for side in SUPPLY_SIDES:
                harmonics = [harmonic_ua(side, corner.name, order) * 1e-6 for order in range(1, count + 1)]
                figures[side] = headroom.supply.Figures(0.0, swing_ua(side, corner.name) * 1e-6, harmonics, 0.0)
            for stimulus in stimuli:
                for source in supplies:
                    results[corner.name, stimulus.name, source.name] = (figures, None)
        return results

    monkeypatch.setattr(headroom, "execute", lambda command, *args, **kwargs: calls.append(("execute", command)))
    monkeypatch.setattr(headroom.supply, "study", study)


def test_supply_figures_take_each_harmonic_of_its_side_and_corner(tmp_path, monkeypatch):
    calls = []
    supply_stand_ins(monkeypatch, calls)
    found = headroom.supply_figures(tmp_path, tmp_path / "kit.spice", 1, print)

    # check the one study run on the 1 GHz square wave and the ideal supply
    print("supply study asked for: " + ", ".join(str(call[:2]) for call in calls))
    assert [call[0] for call in calls] == ["execute", "study"]
    assert calls[0][1][:2] == ["signoff", "extract"]
    _, corners, stimuli, supplies = calls[1]
    assert corners == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert [(stimulus.name, stimulus.kind, stimulus.clock_hz) for stimulus in stimuli] == [
        ("square_1ghz", "square", 1e9)]
    assert [(source.name, source.resistance, source.inductance) for source in supplies] == [("ideal", 0.0, 0.0)]

    # compare every figure with its side's harmonic at its corner
    wanted = {}
    for corner in SUPPLY_CORNERS:
        for side in SUPPLY_SIDES:
            wanted[f"supply.{side}_pp_ua", corner] = swing_ua(side, corner)
            for ghz in (2, 4, 8):
                wanted[f"supply.{side}_{ghz}ghz_ua", corner] = harmonic_ua(side, corner, ghz)
    for figure in found:
        print(f"{figure.figure} at {figure.where}: {figure.value:.6g} {figure.unit}")
    assert sorted((figure.figure, figure.where) for figure in found) == sorted(wanted)
    for figure in found:
        assert figure.value == pytest.approx(wanted[figure.figure, figure.where], rel=1e-12), figure.figure
        assert (figure.kind, figure.unit) == ("nominal", "uA"), figure.figure


@pytest.mark.parametrize("count, missing", [(0, 2), (7, 8)])
def test_supply_figures_without_the_harmonic_fail(tmp_path, monkeypatch, count, missing):
    print(f"supply study with {count} harmonics, short of {missing} GHz")
    supply_stand_ins(monkeypatch, [], count)
    with pytest.raises(HeadroomError, match=f"at typ_1p20V_25C gives no harmonic at {missing} GHz"):
        headroom.supply_figures(tmp_path, tmp_path / "kit.spice", 1, print)


# Report

@pytest.fixture
def result():
    return json.loads((CASES / "headroom_figures.json").read_text())


def test_report_has_every_table(tmp_path, result):
    page = tmp_path / "headroom.rst"
    write_report(page, [result])
    text = page.read_text()
    print(text)
    for title in ("Running the study", "Levels of cml_buf_1", "Levels of the two-level stack", "Speed",
                  "Supply current", "Sink margin", "Bias cell and area", "Amplifier", "Chosen candidate"):
        assert f"\n{title}\n" in text, title
    assert result["command"] in text and result["commit"] in text
    assert "no samples" in text.split("\nSink margin\n")[1]
    assert "bias_1.loop_error_mv" in text


def test_report_keeps_the_chosen_candidate(tmp_path, result):
    page = tmp_path / "headroom.rst"
    write_report(page, [result])
    text = page.read_text()
    chosen = text.index("\nChosen candidate\n")
    page.write_text(text[:chosen] + "\nChosen candidate\n----------------\n\nsink_8_0p3, because it has the most margin.\n")
    write_report(page, [result])
    assert page.read_text().endswith("sink_8_0p3, because it has the most margin.\n")


def test_report_with_samples_shows_the_sampled_margin(tmp_path, result):
    result["samples"] = 300
    for entry in list(result["figures"]):
        if entry["figure"].startswith(("buf_1_levels.", "two_level_levels.", "operating_point.")):
            result["figures"].append({**entry, "kind": "sampled", "value": entry["value"] - 0.0123})
    write_report(tmp_path / "headroom.rst", [result])
    margins = (tmp_path / "headroom.rst").read_text().split("\nSink margin\n")[1].split("\nBias cell")[0]
    print(margins)
    assert "no samples" not in margins
    assert "  26.1  " in margins


def test_report_without_a_figure_fails(tmp_path, result):
    result["figures"] = [entry for entry in result["figures"] if entry["figure"] != "buf_1.delay_ps"]
    with pytest.raises(HeadroomError, match="buf_1.delay_ps"):
        write_report(tmp_path / "headroom.rst", [result])


def test_report_of_no_candidate_fails(tmp_path):
    with pytest.raises(HeadroomError, match="no candidate"):
        write_report(tmp_path / "headroom.rst", [])


# signoff sim's exit code
MISSED_OUTPUT = """buf_1_levels typ_1p20V_25C mismatch: swing_v=0.37194..0.45723(sigma 0.0118)
row buf_1_low_level, met: 0.3825095 V (at least 0.33) at typ_1p20V_25C, 3sigma of 300 samples
row buf_1_swing_max_mismatch, missed: 0.4584005 V (at most 0.45) at typ_1p20V_25C, 3sigma of 300 samples
Not a sign-off. Extracted netlists; runs in build/signoff/x/spec
"""


def stand_in(tmp_path, text, code):
    program = tmp_path / "stand_in.sh"
    (tmp_path / "output.txt").write_text(text)
    program.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {code}\n")
    program.chmod(0o755)
    return [str(program)]


def test_a_sim_that_only_missed_rows_counts_as_run(tmp_path):
    print("signoff sim exiting with 1 for a missed row")
    out = headroom.execute(stand_in(tmp_path, MISSED_OUTPUT, 1), tmp_path, tmp_path / "log", misses=True)
    assert "missed" in out


@pytest.mark.parametrize("text, code", [
    (MISSED_OUTPUT, 2),
    (MISSED_OUTPUT.replace("missed:", "met:"), 1),
    (MISSED_OUTPUT.replace("Not a sign-off.", "Traceback"), 1),
    (MISSED_OUTPUT + "row buf_1_high_level, fail: no value\n", 1),
    ("", 1),
])
def test_a_sim_that_failed_otherwise_fails(tmp_path, text, code):
    print(f"signoff sim exiting with {code}")
    with pytest.raises(HeadroomError, match="exited with"):
        headroom.execute(stand_in(tmp_path, text, code), tmp_path, tmp_path / "log", misses=True)


def test_misses_are_failures_unless_asked(tmp_path):
    with pytest.raises(HeadroomError, match="exited with 1"):
        headroom.execute(stand_in(tmp_path, MISSED_OUTPUT, 1), tmp_path, tmp_path / "log")


# spec rows
def test_rows_carry_their_figures_and_samples(rows):
    assert rows["buf_1_low_level"].figure == "buf_1_levels.low_drop_v"
    assert rows["buf_1_low_level"].samples == 30
    assert rows["bias_1_tail"].samples == 0


def test_rows_without_their_included_limits_fail(tmp_path):
    print("configuration read from a root without the limits file")
    with pytest.raises(HeadroomError, match="no configuration"):
        load_rows(ROOT / "signoff" / "cml.toml", tmp_path)


def test_a_row_without_a_figure_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "cml.limits.toml", tmp_path / "signoff")
    text = (ROOT / "signoff" / "cml.toml").read_text().replace('figure = "bias_1_loop.loop_error_mv"\n', "", 1)
    (tmp_path / "signoff" / "cml.toml").write_text(text)
    with pytest.raises(HeadroomError, match="without a figure: bias_1_loop_error"):
        load_rows(tmp_path / "signoff" / "cml.toml", tmp_path)

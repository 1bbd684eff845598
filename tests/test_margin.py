# ----------------------------------------------------------------------------
# test_margin.py  --  pass rule, margin pick and lane options of the margin runs
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, margin, margin_report  # noqa: E402

LIMITS = margin.load_limits()

# every figure well inside its bound
PASSING = {"stat_eye_height_mv": 300.0, "model_eye_width_ui": 0.9, "model_edge_jitter_ui": 0.05,
           "model_edge_jitter_all_ui": 0.1,
           "model_decision_errors": 0, "tap1_saturated": 0, "tap2_saturated": 0, "tap3_saturated": 0}

# figure, just inside, just outside
EDGES = [("stat_eye_height_mv", 60.0, 59.99),
         ("model_eye_width_ui", 0.45, 0.4499),
         ("model_edge_jitter_ui", 0.2, 0.2001),
         ("model_edge_jitter_all_ui", 0.12, 0.1201),
         ("model_decision_errors", 0, 1),
         ("tap1_saturated", 0, 1),
         ("tap2_saturated", False, True),
         ("tap3_saturated", 0, 1)]


def model_rule(taps=3, limits=LIMITS):
    return margin.model_rule(limits, taps)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_are_read_from_the_locked_rows():
    assert LIMITS["eye_height"] == (60, None)
    assert LIMITS["eye_width"] == (0.45, None)
    assert LIMITS["edge_jitter"] == (None, 0.2)
    assert LIMITS["prbs_every_corner"] == (None, 0)
    assert LIMITS["prbs_bits"] == (127, None)


def test_rule_takes_its_bounds_from_the_limits_given():
    limits = dict(LIMITS, eye_height=(80, None), edge_jitter=(None, 0.1))
    assert margin.judge(dict(PASSING, stat_eye_height_mv=70.0), model_rule(limits=limits))
    assert margin.judge(dict(PASSING, model_edge_jitter_ui=0.15), model_rule(limits=limits))
    assert not margin.judge(dict(PASSING, stat_eye_height_mv=70.0, model_edge_jitter_ui=0.15), model_rule())


def test_rule_without_a_row_fails():
    limits = {name: bounds for name, bounds in LIMITS.items() if name != "eye_width"}
    with pytest.raises(margin.MarginError, match="eye_width"):
        model_rule(limits=limits)


# ----------------------------------------------------------------------------
# Pass rule
# ----------------------------------------------------------------------------

def test_passing_figures_pass():
    assert margin.judge(PASSING, model_rule()) == []


@pytest.mark.parametrize("figure, inside, outside", EDGES)
def test_each_bound_just_inside_and_just_outside(figure, inside, outside):
    assert margin.judge(dict(PASSING, **{figure: inside}), model_rule()) == []
    misses = margin.judge(dict(PASSING, **{figure: outside}), model_rule())
    assert len(misses) == 1 and figure in misses[0]


@pytest.mark.parametrize("figure", sorted(PASSING))
@pytest.mark.parametrize("value", ["absent", None, math.nan, math.inf, "0"])
def test_a_missing_or_garbled_figure_fails(figure, value):
    figures = dict(PASSING)
    if value == "absent":
        del figures[figure]
    else:
        figures[figure] = value
    misses = margin.judge(figures, model_rule())
    assert misses == [next(miss for miss in misses if figure in miss)]
    assert "missing" in misses[0]


def test_two_taps_do_not_ask_for_tap3():
    figures = {name: value for name, value in PASSING.items() if name != "tap3_saturated"}
    assert margin.judge(figures, model_rule(taps=2)) == []
    assert margin.judge(figures, model_rule(taps=3)) == ["saturation: tap3_saturated missing"]


@pytest.mark.parametrize("figure, inside, outside", [("prbs_errors", 0, 1), ("prbs_bits", 127, 126),
                                                     ("eye_height_mv", 60.0, 59.9),
                                                     ("eye_width_ui", 0.45, 0.449),
                                                     ("edge_jitter_ui", 0.2, 0.2008),
                                                     ("energy_pj_per_bit", 10.0, 10.01),
                                                     ("model_eye_error_pct", 20.0, 20.1)])
def test_lane_rule_bounds(figure, inside, outside):
    figures = {"prbs_errors": 0, "prbs_bits": 131, "eye_height_mv": 326.0, "eye_width_ui": 0.94,
               "edge_jitter_ui": 0.09, "energy_pj_per_bit": 7.2, "model_eye_error_pct": 6.3,
               "tap1_saturated": 0, "tap2_saturated": 0}
    checks = margin.rule(margin.LANE_ROWS, LIMITS, 2)
    assert margin.judge(dict(figures, **{figure: inside}), checks) == []
    assert len(margin.judge(dict(figures, **{figure: outside}), checks)) == 1
    del figures[figure]
    assert margin.judge(figures, checks) == [next(m for m in margin.judge(figures, checks))]


# ----------------------------------------------------------------------------
# Margin loss
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("verdicts, expected", [
    ([(14, True), (10, True), (18, False), (16, True), (12, True)], 16),
    ([(24, True), (10, True), (20, True), (14, True)], 24),
    # a gap: the pass above the first failing loss does not count
    ([(16, True), (12, False), (10, True), (14, True)], 10),
    ([(20, False), (10, False), (14, True)], None),
    ([], None),
])
def test_margin_is_the_last_loss_before_the_first_failure(verdicts, expected):
    assert margin.margin_loss(verdicts, design=10) == expected
    assert margin.margin_loss(list(reversed(verdicts)), design=10) == expected


@pytest.mark.parametrize("verdicts, expected", [
    # a short channel that fails below the design loss does not end the walk up
    ([(10, False), (12, True), (14, True), (16, True), (18, False)], 16),
    ([(18, True), (14, True), (10, False), (16, False)], 14),
    ([(14, False), (16, True), (10, True)], None),
    ([(10, True), (12, True)], None),
])
def test_margin_walks_up_from_the_design_loss(verdicts, expected):
    assert margin.DESIGN_LOSS_DB == 14.0
    assert margin.margin_loss(verdicts) == expected
    assert margin.margin_loss(list(reversed(verdicts))) == expected


def record(corner, loss, taps, passed):
    return {"corner": corner, "loss_db": loss, "taps": taps, "passed": passed}


def test_margins_group_by_corner_and_taps():
    records = [record("tt", 12, 2, True), record("ss", 10, 2, True), record("tt", 10, 2, True),
               record("ss", 12, 2, False), record("tt", 14, 2, False), record("tt", 10, 3, True),
               record("tt", 14, 3, True), record("tt", 12, 3, True)]
    assert margin.margins(records, design=10) == [
        {"corner": "ss", "taps": 2, "margin_db": 10, "first_failing_db": 12, "short_failing_db": []},
        {"corner": "tt", "taps": 2, "margin_db": 12, "first_failing_db": 14, "short_failing_db": []},
        {"corner": "tt", "taps": 3, "margin_db": 14, "first_failing_db": None, "short_failing_db": []}]


def test_margins_report_short_channels_apart():
    records = [record("ss", 10, 2, False), record("ss", 14, 2, True), record("ss", 12, 2, True),
               record("ss", 16, 2, True), record("ss", 18, 2, False), record("ss", 20, 2, True)]
    assert margin.margins(records) == [{"corner": "ss", "taps": 2, "margin_db": 16,
                                        "first_failing_db": 18, "short_failing_db": [10]}]


def test_lane_loss_follows_the_most_taps_at_tt():
    summary = {"margins": [{"corner": "tt", "taps": 2, "margin_db": 12},
                           {"corner": "tt", "taps": 3, "margin_db": 16},
                           {"corner": "ss", "taps": 3, "margin_db": 20}]}
    assert margin.lane_choice(summary) == (16, 3)
    summary["margins"][1]["margin_db"] = None
    with pytest.raises(margin.MarginError, match="no loss"):
        margin.lane_choice(summary)
    with pytest.raises(margin.MarginError):
        margin.lane_choice({"margins": [{"corner": "ss", "taps": 2, "margin_db": 10}]})


# ----------------------------------------------------------------------------
# Tap counts and records
# ----------------------------------------------------------------------------

def test_tap_counts_follow_the_model(capsys):
    assert margin.tap_counts(["auto"], True) == [2, 3]
    assert margin.tap_counts(["auto"], False) == [None]
    assert "tap-3 is not in this model" in capsys.readouterr().out
    assert margin.tap_counts(["3", "2"], True) == [2, 3]
    with pytest.raises(margin.MarginError):
        margin.tap_counts(["2"], False)


def test_a_failed_run_is_a_failing_loss():
    result = {"error": "step: summer output not settled", "models": [], "folder": ROOT / "build"}
    [failed] = margin.model_records("tt", 14, result, [None], LIMITS)
    assert not failed["passed"] and failed["error"].startswith("step")
    assert failed["taps"] == 2 and not failed["tap3_in_model"]

    result = {"error": None, "folder": ROOT / "build",
              "models": [{"taps": 2, "figures": PASSING, "error": None},
                         {"taps": 3, "figures": {}, "error": "model exit 1: KeyError"}]}
    passed, broken = margin.model_records("tt", 14, result, [2, 3], LIMITS)
    assert passed["passed"] and passed["tap3_in_model"]
    assert not broken["passed"] and broken["misses"][0] == "model exit 1: KeyError"


# ----------------------------------------------------------------------------
# Lane bench options and configuration
# ----------------------------------------------------------------------------

def test_lane_takes_the_channel_given(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "stage", lambda run: None)
    channel = tmp_path / "other.spice"
    channel.write_text("* other channel\n")
    run = tmp_path / "run"
    run.mkdir()
    lane.prepare(run, channel)
    assert (run / "channel.spice").read_text() == "* other channel\n"
    with pytest.raises(lane.BenchError, match="no such file"):
        lane.prepare(run, tmp_path / "absent.spice")


def test_lane_default_channel_is_the_project_fit(tmp_path, monkeypatch):
    monkeypatch.setattr(lane, "stage", lambda run: None)
    assert lane.CHANNEL == ROOT / "channel" / "channel.spice"
    lane.prepare(tmp_path)
    assert (tmp_path / "channel.spice").read_bytes() == lane.CHANNEL.read_bytes()


@pytest.mark.parametrize("taps", [None, 2, 3])
def test_lane_passes_taps_to_the_model_only_when_given(tmp_path, monkeypatch, taps):
    seen = []

    class Done:
        returncode, stdout, stderr = 0, "tap1_code = -36\n", ""

    def fake_run(command, **options):
        seen.append(command)
        (tmp_path / "codes.json").write_text("{}")
        return Done()

    monkeypatch.setattr(lane.subprocess, "run", fake_run)
    (tmp_path / lane.FIGURES_FILE).write_text("")
    lane.run_model(tmp_path, {"summer_offset_mv": 0.1}, taps)
    command = seen[0]
    assert command[command.index("--step") + 1] == str(tmp_path / "step.csv")
    if taps is None:
        assert "--taps" not in command
    else:
        assert command[-2:] == ["--taps", str(taps)]


def toml(path):
    with (ROOT / path).open("rb") as handle:
        return tomllib.load(handle)


def test_margin_configuration_follows_the_sign_off():
    config, signed, limits = toml("benches/margin.toml"), toml("signoff/lane.toml"), toml("signoff/lane.limits.toml")
    assert config["library"] == signed["library"]
    assert config["cell"] == signed["cell"]
    corners = {corner["name"]: corner for corner in limits["corner"]}
    for corner in config["corner"]:
        assert corner == corners[corner["name"]]
    lane_cells = next(bench["cell"] for bench in signed["bench"] if bench["name"] == "lane")
    commands = {}
    for bench in config["bench"]:
        assert bench["cell"] == lane_cells
        commands[bench["name"]] = bench["command"]
    assert commands == {"lane": "python3 benches/lane.py lane --channel $channel",
                        "lane_2tap": "python3 benches/lane.py lane --channel $channel --taps 2",
                        "lane_3tap": "python3 benches/lane.py lane --channel $channel --taps 3"}
    assert config["vars"]["channel"] == "channel/channel.spice"


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def results(tmp_path, lane_run=True):
    figures = dict(PASSING, model_eye_height_mv=320.0, worst_eye_height_mv=280.0,
                   model_edge_jitter_all_ui=0.07, model_log10_ber=-400.0, tap1_code=-36, tap2_code=-19)
    records = []
    for loss, passed in ((12, False), (14, True), (16, True), (18, False), (20, True)):
        records.append({"corner": "tt", "loss_db": loss, "taps": 2, "tap3_in_model": False,
                        "passed": passed, "error": None, "run": "build/margin/model/tt",
                        "misses": [] if passed else ["edge_jitter: model_edge_jitter_ui 0.21 > 0.2"],
                        "figures": dict(figures, model_edge_jitter_ui=0.05 + loss / 100)})
    model = {"commit": "abc1234", "tap3_in_model": False, "records": records,
             "margins": margin.margins(records)}
    (tmp_path / "model.json").write_text(json.dumps(model))
    if lane_run:
        for loss, jitter, chosen in ((12, 0.12, "the model's margin at tt"), (10, 0.21, "--loss")):
            lane_result = {"commit": "abc1234", "corner": "tt", "loss_db": loss, "chosen_by": chosen, "records": [
                {"corner": "tt", "loss_db": loss, "taps": 2, "passed": jitter <= 0.2, "misses": [],
                 "figures": {"prbs_errors": 0, "prbs_bits": 131, "eye_height_mv": 250.0, "eye_width_ui": 0.9,
                             "edge_jitter_ui": jitter, "tap1_code": -40, "tap2_code": -22}}]}
            folder = tmp_path / "lane" / f"loss_{loss}db"
            folder.mkdir(parents=True)
            (folder / "lane.json").write_text(json.dumps(lane_result))
    return tmp_path


def test_table_states_the_convention_and_the_margin(tmp_path):
    text = margin_report.margin_table(*margin_report.load(results(tmp_path)))
    assert "last loss of the family before the first loss that fails" in text
    summary = [line.split() for line in text.splitlines() if line.startswith("tt ")]
    assert summary[0][:3] == ["tt", "2", "16"]
    assert summary[0][-1] == "12"
    assert "18 (edge_jitter)" in text
    assert "commit abc1234" in text and "tap-3 not in the model" in text
    lane_rows = [line.split()[:3] for line in text.splitlines() if "0 / 131" in line]
    assert lane_rows == [["10", "2", "--loss"], ["12", "2", "the"]]


def test_table_marks_a_family_that_never_fails(tmp_path):
    folder = results(tmp_path, lane_run=False)
    model = json.loads((folder / "model.json").read_text())
    for entry in model["records"]:
        entry.update(passed=True, misses=[])
    model["margins"] = margin.margins(model["records"])
    (folder / "model.json").write_text(json.dumps(model))
    text = margin_report.margin_table(*margin_report.load(folder))
    assert "20 or more" in text and "none up to 20" in text
    assert "transistor lane" not in text


def test_plot_is_written(tmp_path):
    out = tmp_path / "margin.png"
    assert margin_report.main(["plot", "--results", str(results(tmp_path)), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_report_without_results_fails(tmp_path, capsys):
    assert margin_report.main(["table", "--results", str(tmp_path)]) == 1
    assert "make margin has not run" in capsys.readouterr().err

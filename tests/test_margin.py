# ----------------------------------------------------------------------------
# test_margin.py  --  pass rule, margin pick and lane options of the margin runs
# ----------------------------------------------------------------------------
import json
import math
import pathlib
import sys
import threading
import time
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane, margin, margin_report  # noqa: E402

LIMITS = margin.load_limits()

# every figure well inside its bound
PASSING = {"stat_eye_height_mv": 300.0, "model_eye_width_ui": 0.9, "model_edge_jitter_ui": 0.05,
           "model_decision_errors": 0, "tap1_saturated": 0, "tap2_saturated": 0, "tap3_saturated": 0}

# figure, just inside, just outside
EDGES = [("stat_eye_height_mv", 60.0, 59.99),
         ("model_eye_width_ui", 0.45, 0.4499),
         ("model_edge_jitter_ui", 0.2, 0.2001),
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


@pytest.mark.parametrize("two, three", [(12, 16), (20, 16)])
def test_lane_loss_follows_the_most_taps_at_each_corner(two, three):
    margins = [{"corner": "tt", "taps": 2, "margin_db": two},
               {"corner": "tt", "taps": 3, "margin_db": three},
               {"corner": "ss", "taps": 3, "margin_db": 20},
               {"corner": "ss", "taps": 2, "margin_db": 14}]
    for order in (margins, margins[::-1]):
        assert margin.lane_choice({"margins": order}, "tt") == (three, 3)
        assert margin.lane_choice({"margins": order}, "ss") == (20, 3)
    margins[1]["margin_db"] = None
    with pytest.raises(margin.MarginError, match="no loss of the family passes the model at tt with 3 taps"):
        margin.lane_choice({"margins": margins}, "tt")
    with pytest.raises(margin.MarginError, match="no result at ff"):
        margin.lane_choice({"margins": margins}, "ff")


def lane_summary(losses, **margins_db):
    return {"losses": losses, "margins": [{"corner": corner, "taps": taps, "margin_db": loss}
                                          for corner, by_taps in margins_db.items()
                                          for taps, loss in by_taps.items()]}


@pytest.mark.parametrize("losses", [[10, 12, 14, 16, 18, 20, 22, 24], [24, 22, 20, 18, 16, 14, 12, 10],
                                    [14, 24, 20, 16]])
def test_lane_runs_at_the_margin_and_the_next_loss_above(losses):
    summary = lane_summary(losses, tt={2: 22, 3: 16}, ss={3: 14, 2: 16})
    above = 18 if 18 in losses else 20
    assert margin.lane_losses(summary, "tt") == [(16, "the 3-tap model's margin at tt"),
                                                 (above, "one step above the 3-tap model's margin at tt")]
    assert [loss for loss, _ in margin.lane_losses(summary, "ss")] == [14, 16]


def test_lane_at_the_highest_loss_runs_alone():
    for losses in ([14, 16, 24], [24, 16, 14]):
        assert margin.lane_losses(lane_summary(losses, tt={3: 24}), "tt") == [(24, "the 3-tap model's margin at tt")]


def test_lane_at_a_corner_without_a_margin_fails():
    summary = lane_summary([14, 16], tt={2: 16, 3: None})
    with pytest.raises(margin.MarginError, match="at tt with 3 taps"):
        margin.lane_losses(summary, "tt")


def test_lane_folder_holds_corner_and_loss(tmp_path):
    assert margin.lane_folder(tmp_path, "ss", 18.0) == tmp_path / "lane" / "ss" / "loss_18db"
    assert margin.lane_folder(tmp_path, "tt", 17.5) == tmp_path / "lane" / "tt" / "loss_17.5db"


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


# ----------------------------------------------------------------------------
# Lane pass
# ----------------------------------------------------------------------------

LANE_FIGURES = {"prbs_errors": 0, "prbs_bits": 131, "eye_height_mv": 250.0, "eye_width_ui": 0.9,
                "edge_jitter_ui": 0.15, "energy_pj_per_bit": 7.2, "model_eye_error_pct": 6.3,
                "tap1_saturated": 0, "tap2_saturated": 0, "tap3_saturated": 0}


def lane_model(tmp_path, tt=18, ss=None, tap3=True, losses=(14, 16, 18, 20, 22, 24)):
    """A model pass with a fitted channel at each loss and the margins given."""
    channels = []
    for loss in losses:
        channel = tmp_path / "channels" / f"loss_{loss}db" / "channel.spice"
        channel.parent.mkdir(parents=True)
        channel.write_text(f"* {loss} dB\n")
        channels.append({"loss_db": loss, "channel": str(channel)})
    summary = {"tap3_in_model": tap3, "losses": list(losses), "channels": channels,
               "margins": [{"corner": "tt", "taps": 3, "margin_db": tt},
                           {"corner": "tt", "taps": 2, "margin_db": 16},
                           {"corner": "ss", "taps": 3, "margin_db": ss}]}
    (tmp_path / "model.json").write_text(json.dumps(summary))
    return tmp_path


@pytest.fixture
def signoff(monkeypatch):
    """signoff sim stood in for: each run writes its benches' figures and is logged."""
    seen = {"commands": [], "env": [], "running": 0, "peak": 0, "figures": LANE_FIGURES}
    lock = threading.Lock()

    def fake_run(command, log, env=None, cwd=margin.ROOT):
        with lock:
            seen["commands"].append(command)
            seen["env"].append(env)
            seen["running"] += 1
            seen["peak"] = max(seen["peak"], seen["running"])
        time.sleep(0.05)
        corner = command[command.index("--corner") + 1]
        run = pathlib.Path(command[command.index("--out") + 1])
        benches = command[3:command.index("--corner")]
        for bench in benches:
            folder = margin.ROOT / run / "spec" / bench / corner
            folder.mkdir(parents=True)
            (folder / lane.FIGURES_FILE).write_text("".join(f"{name} = {value}\n"
                                                            for name, value in seen["figures"].items()))
        pathlib.Path(log).parent.mkdir(parents=True, exist_ok=True)
        with lock:
            seen["running"] -= 1
        return 1, "", 12.0

    monkeypatch.setattr(margin, "run_command", fake_run)
    monkeypatch.setattr(margin, "commit", lambda: "abc1234")
    return seen


def lane_records(out):
    return {path.relative_to(out / "lane").parent.as_posix(): json.loads(path.read_text())
            for path in (out / "lane").glob("*/loss_*db/lane.json")}


def test_lane_pass_runs_each_corner_at_its_margin_and_one_step_above(tmp_path, signoff, capsys):
    out = lane_model(tmp_path, tt=18, ss=16)
    assert margin.main(["lane", "--out", str(out), "--jobs", "3"]) == 0
    runs = lane_records(out)
    assert sorted(runs) == ["ss/loss_16db", "ss/loss_18db", "tt/loss_18db", "tt/loss_20db"]
    for name, result in runs.items():
        corner, loss = name.split("/")
        assert result["corner"] == corner and f"loss_{result['loss_db']:g}db" == loss
        assert result["commit"] == "abc1234"
        assert [(record["corner"], record["taps"], record["bench"]) for record in result["records"]] == \
            [(corner, 2, "lane_2tap"), (corner, 3, "lane_3tap")]
        assert all(record["passed"] for record in result["records"])
        assert result["channel"].endswith(f"loss_{result['loss_db']:g}db/channel.spice")
    assert runs["tt/loss_20db"]["chosen_by"] == "one step above the 3-tap model's margin at tt"
    assert runs["ss/loss_16db"]["chosen_by"] == "the 3-tap model's margin at ss"

    assert len(signoff["commands"]) == 4 and 1 < signoff["peak"] <= 3
    for command, env in zip(signoff["commands"], signoff["env"]):
        assert command[:5] == ["signoff", "sim", "benches/margin.toml", "lane_2tap", "lane_3tap"]
        assert command[command.index("-j") + 1] == "2"
        assert env["LANE_DECK_WORKERS"] == "1"
    assert "lane lane_3tap at ss, 18 dB" in capsys.readouterr().out


def test_lane_pass_keeps_to_its_jobs(tmp_path, signoff):
    assert margin.main(["lane", "--out", str(lane_model(tmp_path, tt=18, ss=16)), "--jobs", "1"]) == 0
    assert len(signoff["commands"]) == 4 and signoff["peak"] == 1


def test_lane_pass_default_corners_and_jobs(monkeypatch):
    seen = []
    monkeypatch.setattr(margin, "lane_pass", lambda args: seen.append(args) or 0)
    monkeypatch.setattr(margin, "model_pass", lambda args: seen.append(args) or 0)
    assert margin.main(["lane"]) == 0 and margin.main(["model"]) == 0
    assert seen[0].corner == ["tt", "ss"] and seen[0].jobs == 4 and seen[0].loss is None
    assert seen[1].jobs == 2
    assert margin.main(["model", "--jobs", "3"]) == 0 and seen[2].jobs == 3
    assert set(margin.LANE_CORNERS) <= set(margin.margin_corners())


@pytest.mark.parametrize("command", [["lane", "--jobs", "0"], ["model", "--jobs", "-1"], ["lane", "--jobs", "two"]])
def test_jobs_below_one_fail(command):
    with pytest.raises(SystemExit):
        margin.main(command)


def test_lane_at_an_unknown_corner_fails(tmp_path, signoff, capsys):
    assert margin.main(["lane", "--out", str(lane_model(tmp_path)), "--corner", "tt", "ff"]) == 1
    assert "ff are not in margin.toml" in capsys.readouterr().err
    assert signoff["commands"] == []


def test_a_corner_without_a_margin_fails_and_the_others_run(tmp_path, signoff, capsys):
    out = lane_model(tmp_path, tt=18, ss=None)
    assert margin.main(["lane", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "no loss of the family passes the model at ss with 3 taps, so the lane does not run at ss" in error
    assert sorted(lane_records(out)) == ["tt/loss_18db", "tt/loss_20db"]


def test_a_margin_at_the_highest_loss_runs_alone(tmp_path, signoff, capsys):
    out = lane_model(tmp_path, tt=24, ss=22)
    assert margin.main(["lane", "--out", str(out), "--corner", "tt", "ss"]) == 0
    assert "24 dB at tt is the family's highest loss" in capsys.readouterr().out
    assert sorted(lane_records(out)) == ["ss/loss_22db", "ss/loss_24db", "tt/loss_24db"]


def test_lane_loss_given_runs_at_every_corner(tmp_path, signoff):
    out = lane_model(tmp_path, tt=18, ss=None)
    assert margin.main(["lane", "--out", str(out), "--loss", "16", "--corner", "ss", "tt", "ss"]) == 0
    runs = lane_records(out)
    assert sorted(runs) == ["ss/loss_16db", "tt/loss_16db"]
    assert {result["chosen_by"] for result in runs.values()} == {"--loss"}


def test_lane_without_tap3_runs_one_bench(tmp_path, signoff):
    out = lane_model(tmp_path, tt=18, ss=16, tap3=False)
    assert margin.main(["lane", "--out", str(out), "--corner", "tt"]) == 0
    for command, env in zip(signoff["commands"], signoff["env"]):
        assert command[3:5] == ["lane", "--corner"] and command[command.index("-j") + 1] == "1"
        assert env["LANE_DECK_WORKERS"] == "2"


def test_lane_without_figures_or_channel_fails(tmp_path, signoff, capsys):
    signoff["figures"] = {}
    out = lane_model(tmp_path, tt=18, ss=16, losses=(14, 16, 18))
    assert margin.main(["lane", "--out", str(out)]) == 1
    runs = lane_records(out)
    assert sorted(runs) == ["ss/loss_16db", "ss/loss_18db", "tt/loss_18db"]
    assert not any(record["passed"] for result in runs.values() for record in result["records"])
    assert "18 dB at tt is the family's highest loss" in capsys.readouterr().out

    (tmp_path / "channels" / "loss_16db" / "channel.spice").unlink()
    signoff["figures"] = LANE_FIGURES
    assert margin.main(["lane", "--out", str(out), "--corner", "ss"]) == 1
    assert "lane at ss, 16 dB: no fitted channel of 16 dB" in capsys.readouterr().err


def test_lane_without_a_model_pass_fails(tmp_path, signoff, capsys):
    assert margin.main(["lane", "--out", str(tmp_path)]) == 1
    assert "model.json" in capsys.readouterr().err


def test_makefile_passes_the_jobs_to_both_passes():
    recipes = {}
    lines = (ROOT / "Makefile").read_text().replace("\\\n", " ").splitlines()
    for index, line in enumerate(lines):
        if line.startswith(("margin:", "margin-lane:")):
            recipes[line.split(":")[0]] = lines[index + 1]
    assert "--jobs $(MARGIN_JOBS)" in recipes["margin"]
    assert "--jobs $(MARGIN_JOBS)" in recipes["margin-lane"]
    assert any(line.split() == ["MARGIN_JOBS", "?=", "2"] for line in lines)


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
    lane_rows = [line.split()[:4] for line in text.splitlines() if "0 / 131" in line]
    assert lane_rows == [["10", "tt", "2", "--loss"], ["12", "tt", "2", "the"]]
    assert "uncommitted" not in text


def lane_json(out, corner, loss, made, chosen, taps=(2, 3), jitter=0.15, old=False):
    records = [{"corner": corner, "loss_db": loss, "taps": count, "bench": f"lane_{count}tap",
                "passed": jitter <= 0.2, "misses": [] if jitter <= 0.2 else ["edge_jitter: edge_jitter_ui"],
                "figures": {"prbs_errors": 0, "prbs_bits": 133, "eye_height_mv": 240.0 - count,
                            "edge_jitter_ui": jitter + count / 1000, "tap1_code": 2, "tap2_code": -17,
                            "tap3_code": -6}}
               for count in taps]
    folder = out / "lane" / (f"loss_{loss:g}db" if old else f"{corner}/loss_{loss:g}db")
    folder.mkdir(parents=True)
    (folder / "lane.json").write_text(json.dumps({"commit": made, "corner": corner, "loss_db": loss,
                                                  "chosen_by": chosen, "records": records}))
    return folder / "lane.json"


def both_layouts(tmp_path):
    """An earlier run at tt in the old layout, and runs at tt and ss in the new one."""
    folder = results(tmp_path, lane_run=False)
    lane_json(folder, "tt", 20, "fdb50d8", "--loss", jitter=0.21, old=True)
    lane_json(folder, "tt", 18, "def5678", "the 3-tap model's margin at tt")
    lane_json(folder, "tt", 20, "def5678", "one step above the 3-tap model's margin at tt", jitter=0.21)
    lane_json(folder, "ss", 16, "def5678+dirty", "the 3-tap model's margin at ss")
    lane_json(folder, "ss", 18, "def5678+dirty", "one step above the 3-tap model's margin at ss")
    return folder


def test_report_reads_the_corner_folders_and_the_old_layout(tmp_path):
    model, lanes = margin_report.load(both_layouts(tmp_path))
    assert [(lane["corner"], lane["loss_db"], lane["commit"]) for lane in lanes] == [
        ("tt", 18, "def5678"), ("tt", 20, "def5678"), ("tt", 20, "fdb50d8"),
        ("ss", 16, "def5678+dirty"), ("ss", 18, "def5678+dirty")]
    assert all(record["corner"] == lane["corner"] for lane in lanes for record in lane["records"])
    assert sorted(margin_report.lane_series(lanes)) == [("ss", 2), ("ss", 3), ("tt", 2), ("tt", 3)]
    assert len(margin_report.lane_series(lanes)[("tt", 3)]) == 3

    text = margin_report.margin_table(model, lanes)
    rows = [line.split()[:3] for line in text.splitlines() if "0 / 133" in line]
    assert rows == [["18", "tt", "2"], ["18", "tt", "3"], ["20", "tt", "2"], ["20", "tt", "3"],
                                         ["20", "tt", "2"], ["20", "tt", "3"], ["16", "ss", "2"], ["16", "ss", "3"],
                                         ["18", "ss", "2"], ["18", "ss", "3"]]
    header = next(line for line in text.splitlines() if line.startswith("Loss (dB)  Corner  Taps  Loss chosen"))
    commit_at = header.index("Commit")
    commits = [line[commit_at:].split()[0] for line in text.splitlines() if "0 / 133" in line]
    assert commits == ["def5678"] * 4 + ["fdb50d8"] * 2 + ["def5678+dirty"] * 4
    assert "commit def5678 at tt 18 and 20 dB, commit fdb50d8 at tt 20 dB, commit def5678+dirty at ss 16 " \
           "and 18 dB" in text
    assert "The lane runs of commit def5678+dirty (at ss 16 and 18 dB) were made from a tree with uncommitted " \
           "changes." in text
    assert "def5678 (" not in text and "fdb50d8 (" not in text


def test_plot_of_both_layouts_names_each_commit(tmp_path, monkeypatch):
    titles = []
    monkeypatch.setattr(margin_report.plt.Figure, "suptitle",
                        lambda figure, text, **options: titles.append(text))
    out = tmp_path / "margin.png"
    assert margin_report.main(["plot", "--results", str(both_layouts(tmp_path)), "--out", str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    title = " ".join(titles[0].split())
    assert "make margin of commit abc1234" in title
    for made in ("commit def5678 at tt 18 and 20 dB", "commit fdb50d8 at tt 20 dB",
                 "commit def5678+dirty at ss 16 and 18 dB"):
        assert made in title


@pytest.mark.parametrize("garble, text", [
    (lambda path: path.write_text("{\"commit\": \"abc1234\", "), "not JSON"),
    (lambda path: path.write_text("[]"), "expected a JSON object"),
    (lambda path: edit(path, lambda lane: lane.pop("records")), "no records"),
    (lambda path: edit(path, lambda lane: lane.update(records=[])), "no records"),
    (lambda path: edit(path, lambda lane: lane.update(commit=None)), "commit None"),
    (lambda path: edit(path, lambda lane: lane.update(loss_db=20)), "not that of its folder"),
    (lambda path: edit(path, lambda lane: lane.update(loss_db="18")), "not that of its folder"),
    (lambda path: edit(path, lambda lane: lane.update(corner="tt")), "corner tt in the folder of ss"),
    (lambda path: edit(path, lambda lane: lane["records"][0].pop("figures")), "garbled record"),
    (lambda path: edit(path, lambda lane: lane["records"][1].update(taps="3")), "garbled record"),
    (lambda path: edit(path, lambda lane: lane["records"][1].update(corner="tt")), "a record at tt"),
])
def test_a_garbled_lane_record_fails(tmp_path, capsys, garble, text):
    folder = both_layouts(tmp_path)
    garble(folder / "lane" / "ss" / "loss_18db" / "lane.json")
    for what in ("table", "plot"):
        assert margin_report.main([what, "--results", str(folder), "--out", str(tmp_path / "m.png")]) == 1
        error = capsys.readouterr().err
        assert "lane/ss/loss_18db/lane.json" in error and text in error
    assert not (tmp_path / "m.png").exists()


def test_an_old_layout_record_at_another_corner_fails(tmp_path, capsys):
    folder = both_layouts(tmp_path)
    edit(folder / "lane" / "loss_20db" / "lane.json", lambda lane: lane.update(corner="ss"))
    assert margin_report.main(["table", "--results", str(folder)]) == 1
    assert "corner ss in the folder of tt" in capsys.readouterr().err


def edit(path, change):
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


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


def test_spread_over_every_history_judges_nothing():
    assert margin.judge(dict(PASSING, model_edge_jitter_all_ui=0.5), model_rule()) == []

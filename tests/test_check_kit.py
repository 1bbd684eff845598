# ----------------------------------------------------------------------------
# test_check_kit.py  --  the kit check ahead of every make target that reads it
# ----------------------------------------------------------------------------
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import check_kit  # noqa: E402


def make(target, pdk_root):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# ---- the check itself
def test_kit_of_this_machine_passes():
    assert check_kit.missing_parts(os.environ.get("PDK_ROOT")) == []


def test_unset_root_named():
    assert check_kit.missing_parts("") == ["PDK_ROOT is not set, so the IHP SG13G2 kit can't be found"]


def test_missing_kit_named(tmp_path):
    reasons = check_kit.missing_parts(str(tmp_path / "nokit"))
    assert len(reasons) == 1
    assert "IHP SG13G2 kit was not found under PDK_ROOT" in reasons[0]


def test_partial_kit_names_each_missing_part(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("* start-up\n")
    reasons = check_kit.missing_parts(str(tmp_path))
    assert len(reasons) == 3
    assert any("ngspice device models" in reason for reason in reasons)
    assert any("KLayout PCell library" in reason for reason in reasons)
    assert any("magic technology files" in reason for reason in reasons)


def test_one_part_named(tmp_path):
    kit = tmp_path / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / check_kit.SPICE_INIT).write_text("* start-up\n")
    assert check_kit.kit_part(str(tmp_path), check_kit.SPICE_INIT) == kit / check_kit.SPICE_INIT
    with pytest.raises(check_kit.KitError, match="lacks its KLayout PCell library"):
        check_kit.kit_part(str(tmp_path), check_kit.PCELL_LIBRARY)
    with pytest.raises(check_kit.KitError, match="PDK_ROOT is not set"):
        check_kit.kit_part(None, check_kit.SPICE_INIT)


def test_scripts_take_the_kit_from_the_check(tmp_path, monkeypatch):
    from benches import lane
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(lane.BenchError, match="lacks its ngspice start-up file"):
        lane.kit_init(str(tmp_path))

    monkeypatch.syspath_prepend(str(ROOT / "layout"))
    import summer
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit, match="summer.py: .* lacks its KLayout PCell library"):
        summer.load_kit()


def test_kit_name_held_once():
    sources = [path for folder in sorted(ROOT.iterdir())
               if folder.is_dir() and folder.name not in {"build", "tests"} and not folder.name.startswith(".")
               for path in sorted(folder.rglob("*.py"))]
    holders = [path.relative_to(ROOT).as_posix() for path in sources if check_kit.KIT in path.read_text()]
    assert holders == ["benches/check_kit.py"]


# ---- through the make targets, which must stop before they draw or simulate
@pytest.mark.parametrize("target", ["lane", "summer", "blocks"])
def test_make_target_stops_on_a_missing_kit(target, tmp_path):
    result = make(target, tmp_path / "nokit")
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert "the IHP SG13G2 kit was not found under PDK_ROOT" in output
    assert "signoff" not in output.replace("check_kit.py", "")
    assert "summer.py" not in output

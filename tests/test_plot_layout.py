# ----------------------------------------------------------------------------
# test_plot_layout.py  --  kit look-up of the layout plot
# ----------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import plot_layout  # noqa: E402


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_or_empty_pdk_root_stops(monkeypatch, tmp_path, value):
    # a layer file relative to the working folder must not stand in for the kit's
    monkeypatch.chdir(tmp_path)
    (tmp_path / plot_layout.LAYER_FILE).parent.mkdir(parents=True)
    (tmp_path / plot_layout.LAYER_FILE).write_text("<layer-properties/>\n")
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        plot_layout.layer_file()
    (tmp_path / "summer.gds").write_bytes(b"")
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        plot_layout.render(tmp_path / "summer.gds", tmp_path / "summer.png", 70, 110)
    assert not (tmp_path / "summer.png").exists()


def test_pdk_root_without_the_kit_stops(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="no layer properties at .*nokit"):
        plot_layout.layer_file()

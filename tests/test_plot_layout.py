import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_layout  # noqa: E402


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(db.Box(0, 0, 10000, 4000))
    layout.write(str(path))


def test_renders_a_png(tmp_path):
    small_gds(tmp_path / "a.gds")
    plot_layout.main([str(tmp_path / "a.gds"), str(tmp_path / "a.png"), "--width", "200", "--height", "100"])
    data = (tmp_path / "a.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 100 < len(data) < 300_000


def test_missing_layout_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_layout.main([str(tmp_path / "none.gds"), str(tmp_path / "a.png")])


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        plot_layout.main([str(tmp_path / "bad.gds"), str(tmp_path / "a.png")])
    assert not (tmp_path / "a.png").exists()

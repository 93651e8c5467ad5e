import os
import struct
import subprocess
import sys

import klayout.db as klayout_db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "tools", "layout_png.py")


def render(gds, png):
    return subprocess.run([sys.executable, SCRIPT, str(gds), str(png)], capture_output=True, text=True)


def png_size(path):
    with open(path, "rb") as image:
        header = image.read(24)
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_wide_block_gives_wide_picture(tmp_path):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wide")
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(klayout_db.Box(0, 0, 40000, 10000))
    gds = tmp_path / "wide.gds"
    layout.write(str(gds))

    png = tmp_path / "wide.png"
    result = render(gds, png)
    assert result.returncode == 0, result.stderr
    width, height = png_size(png)
    assert width == 1600
    # 40 x 10 um with a margin of 2% of the width on every side
    assert height == pytest.approx(1600 * 11.6 / 41.6, rel=0.02)


def test_missing_layout_fails(tmp_path):
    png = tmp_path / "none.png"
    result = render(tmp_path / "none.gds", png)
    assert result.returncode != 0
    assert not png.exists()


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    png = tmp_path / "garbled.png"
    result = render(gds, png)
    assert result.returncode != 0
    assert not png.exists()

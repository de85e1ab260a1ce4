import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

from blocks.vga_stage import floorplan

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases"))
import layouts  # noqa: E402

CELL = layouts.swept("mos_mirror", kind="nmos", ratio="1:4")
SCRIPT = os.path.join(layouts.ROOT, "blocks", "vga_stage", "floorplan.py")


def colours(path):
    """How many pixels of each colour a PNG holds, read on every second pixel."""
    picture = lay.PixelBuffer.read_png(path)
    counts = {}
    for y in range(0, picture.height(), 2):
        for x in range(0, picture.width(), 2):
            colour = picture.pixel(x, y) & 0xffffff
            counts[colour] = counts.get(colour, 0) + 1
    return picture.width(), picture.height(), counts


def test_swept_cell_renders_small_and_not_blank(tmp_path, capsys):
    print(f"floorplan: {CELL}")
    png = str(tmp_path / "mirror.png")
    assert floorplan.main([layouts.built(CELL), png]) == 0
    assert "900 x" in capsys.readouterr().out

    # the picture keeps the cell's proportions within a pixel, and the ring colour shows
    layout = db.Layout()
    layout.read(layouts.built(CELL))
    box = layout.top_cell().dbbox()
    margin = 2 * floorplan.MARGIN * max(box.width(), box.height())
    width, height, counts = colours(png)
    assert width == floorplan.WIDTH
    assert abs(height - width * (box.height() + margin) / (box.width() + margin)) <= 1
    assert os.path.getsize(png) < floorplan.MOST_BYTES
    white = counts.get(0xffffff, 0)
    assert white < 0.8 * sum(counts.values())
    assert counts.get(int(floorplan.RING_COLOUR[1:], 16), 0) > 100
    assert len(counts) >= 4


def test_tall_cell_is_held_to_the_greatest_height(tmp_path):
    png = str(tmp_path / "narrow.png")
    width, height, size = floorplan.render(layouts.built(CELL), png, width=200, height=50)
    assert height == 50 and width < 200


def test_script_runs_as_a_command(tmp_path):
    png = str(tmp_path / "mirror.png")
    run = subprocess.run([sys.executable, SCRIPT, layouts.built(CELL), png, "--width", "300"],
                         capture_output=True, text=True, cwd=str(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert colours(png)[0] == 300


def test_missing_gds_fails(tmp_path, capsys):
    assert floorplan.main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")]) == 1
    assert "no GDS at" in capsys.readouterr().out
    assert not os.path.exists(tmp_path / "none.png")


def test_garbled_gds_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert floorplan.main([str(garbled), str(tmp_path / "garbled.png")]) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_width_past_the_limit_fails(tmp_path, capsys):
    assert floorplan.main([layouts.built(CELL), str(tmp_path / "wide.png"), "--width", str(floorplan.WIDTH + 1)]) == 1
    assert "--width" in capsys.readouterr().out

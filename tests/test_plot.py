import pytest

from measure.plot import main
from tests.test_filter import synthetic_table, write_table


def test_plot_writes_a_png(tmp_path):
    data = write_table(tmp_path, synthetic_table())
    image = tmp_path / "samples.png"
    assert main([str(data), str(image)]) == 0
    assert image.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_fails_on_a_missing_table(tmp_path):
    assert main([str(tmp_path / "none.dat"), str(tmp_path / "samples.png")]) == 1
    assert not (tmp_path / "samples.png").exists()

import matplotlib.figure
import matplotlib.image
import numpy as np
import pytest

from measure.plot import main

FS = 5e6
VCM = 0.9
VDD = 1.8
STOP = 15e-6
SETTLE = 5e-6
WINDOW = 10e-6
TONE = 100e3

# VALID rises 20 ns into each clock period and falls through VDD/2 at 110.5 ns.
FALL = 110.5e-9


def source(time):
    return VCM + 0.1 * np.sin(2 * np.pi * TONE * time)


def output(time):
    return VCM - 0.2 * np.sin(2 * np.pi * TONE * time - 0.3)


def write_run(folder, vout=output, name="filter.dat"):
    time = np.arange(round(STOP / 1e-9) + 1) * 1e-9
    starts = np.arange(round(STOP * FS)) / FS
    edges = np.sort(np.concatenate([starts + 20e-9, starts + 21e-9, starts + 110e-9, starts + 111e-9]))
    valid = np.interp(time, edges, np.tile([0.0, VDD, VDD, 0.0], starts.size))
    path = folder / name
    np.savetxt(path, np.column_stack([time, source(time), vout(time), valid]), fmt="%.10e",
               header="time v(src) v(vout) v(valid)", comments="")
    return path


@pytest.fixture
def saved_figures(monkeypatch):
    figures = []
    original = matplotlib.figure.Figure.savefig

    def keep(figure, *args, **kwargs):
        figures.append(figure)
        return original(figure, *args, **kwargs)

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", keep)
    return figures


def lines_by_label(figure):
    (axes,) = figure.axes
    return {line.get_label(): (np.asarray(line.get_xdata()), np.asarray(line.get_ydata()))
            for line in axes.get_lines()}


def read_image(path):
    pixels = matplotlib.image.imread(str(path))
    return np.round(pixels[:, :, :3] * 255).astype(int)


def pixels_near(image, colour, tolerance=40):
    return np.count_nonzero(np.all(np.abs(image - np.array(colour)) <= tolerance, axis=2))


# WHAT THE PLOT SHOWS

def test_plot_draws_the_input_samples(tmp_path, saved_figures):
    data = write_run(tmp_path)
    assert main([str(data), str(tmp_path / "samples.png")]) == 0
    (figure,) = saved_figures
    lines = lines_by_label(figure)
    assert set(lines) == {"VOUT", "source at VALID fall", "VOUT at VALID fall"}

    # 50 falls of VALID from 5.1105 us, one every 0.2 us
    instants = SETTLE + FALL + np.arange(round(WINDOW * FS)) / FS
    for label, signal in (("source at VALID fall", source), ("VOUT at VALID fall", output)):
        x, y = lines[label]
        assert x == pytest.approx(instants * 1e6, abs=1e-6)
        assert y == pytest.approx(signal(instants), abs=1e-6)

    x, y = lines["VOUT"]
    assert x[0] == pytest.approx(SETTLE * 1e6) and x[-1] == pytest.approx(STOP * 1e6)
    assert y == pytest.approx(output(x * 1e-6), abs=1e-9)


def test_image_has_its_size_and_every_series(tmp_path):
    image = tmp_path / "samples.png"
    assert main([str(write_run(tmp_path)), str(image)]) == 0
    pixels = read_image(image)
    assert pixels.shape == (320, 640, 3)
    assert np.count_nonzero(np.any(pixels < 230, axis=2)) > 0.02 * pixels.shape[0] * pixels.shape[1]
    assert pixels_near(pixels, (191, 191, 191), 10) > 200     # VOUT trace, grey 0.75
    assert pixels_near(pixels, (31, 119, 180)) > 200          # source markers, C0
    assert pixels_near(pixels, (255, 127, 14)) > 200          # VOUT markers, C1


def test_another_output_gives_another_image(tmp_path):
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    assert main([str(write_run(tmp_path)), str(first)]) == 0
    flipped = write_run(tmp_path, vout=lambda time: 2 * VCM - output(time), name="flipped.dat")
    assert main([str(flipped), str(second)]) == 0
    assert np.count_nonzero(np.any(read_image(first) != read_image(second), axis=2)) > 500


# BROKEN INPUTS

def test_plot_fails_on_a_missing_table(tmp_path):
    assert main([str(tmp_path / "none.dat"), str(tmp_path / "samples.png")]) == 1
    assert not (tmp_path / "samples.png").exists()


def test_plot_fails_on_a_garbled_table(tmp_path):
    data = write_run(tmp_path)
    text = data.read_text().splitlines()
    text[100] = text[100].replace("e-", "x-", 1)
    data.write_text("\n".join(text) + "\n")
    assert main([str(data), str(tmp_path / "samples.png")]) == 1
    assert not (tmp_path / "samples.png").exists()


def test_plot_fails_without_valid(tmp_path):
    data = write_run(tmp_path)
    text = data.read_text().replace("v(valid)", "v(strobe)", 1)
    data.write_text(text)
    assert main([str(data), str(tmp_path / "samples.png")]) == 1
    assert not (tmp_path / "samples.png").exists()

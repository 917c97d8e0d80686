"""The plots' titles fit their figures: celsi.plots.fit_title wraps a title at its spaces to the figure's
width, and the eye (docs/img/eye_tt.png) and the channel's loss, drawn here from records written by the
test with the longest titles that celsi.plots gives them, leave the PNG's outermost pixel columns white,
as a title cut at the figure's edge would not.

The lane record is made of its closed forms: the four 500 MHz phases as steep tanh edges 500 ps apart
(one launch edge a UI) and the pad as a 1 GHz sine about VTT; the channel's S21 a first-order roll-off.
"""

import numpy as np
import pytest
from matplotlib import image

from celsi import channel, plots

VDD = 1.8
# the longest run name that make plots gives: make lane's command, a commit and the uncommitted changes
RUN = ("make lane (signoff sim signoff/celsi.toml lane --corner tt_025C_1v80) at commit 0123456789ab with "
       "uncommitted changes")
EYE_TITLE = ("data bit 0 at the receiver pad, transistor lane (schematics, rx_fe extracted), tt_025C_1v80\n"
             f"run: {RUN}")


def write_lane_record(folder):
    """part0/lane.dat of a lane run: 0 .. 20 ns in 5 ps steps (wrdata's layout, names first)."""
    t = np.arange(0.0, 20e-9, 5e-12)
    columns = {"time": t}
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        phase = np.sin(2 * np.pi * (t - k * 500e-12) / 2e-9)
        columns[name] = VDD / 2 * (1 + np.tanh(phase / 0.05))
    columns["v(rx0)"] = 0.9 + 0.2 * np.sin(2 * np.pi * t / 1e-9)
    columns["v(xrx0.vref)"] = np.full_like(t, 0.9)
    part = folder / "part0"
    part.mkdir(parents=True)
    rows = np.column_stack(list(columns.values()))
    (part / "lane.dat").write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row)
                                                                       for row in rows) + "\n")
    return folder


def edges_are_blank(png):
    """True where the PNG's two outermost pixel columns on each side are white (nothing drawn there)."""
    pixels = image.imread(str(png))[..., :3]
    return bool(np.all(pixels[:, :2] > 0.99) and np.all(pixels[:, -2:] > 0.99))


def test_the_eyes_title_fits_the_figure(tmp_path):
    png = tmp_path / "eye_tt.png"
    plots.plot_eye(write_lane_record(tmp_path / "lane"), png, VDD, title=EYE_TITLE)
    assert edges_are_blank(png)


def test_the_channels_title_fits_the_figure(tmp_path):
    f = np.linspace(1e7, 25e9, 400)
    s21 = 0.8 / (1 + 1j * f / 10e9)
    png = channel.plot_channel_loss(f, s21, tmp_path / "channel_loss.png",
                                    title=f"ngspice AC of channel/chan_3mm.spice\nblock runs at tt_025C_1v80 of {RUN}")
    assert edges_are_blank(png)


@pytest.mark.parametrize("width", [3.0, 6.0, 12.0])
def test_fit_title_wraps_at_spaces_to_the_figures_width_and_keeps_every_word(width):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(width, 3), dpi=100)
    text = plots.fit_title(axes, EYE_TITLE, 9)
    figure.canvas.draw()
    box = axes.title.get_window_extent(figure.canvas.get_renderer())
    assert 0 <= box.x0 and box.x1 <= figure.bbox.width
    assert text.split() == EYE_TITLE.split() and axes.get_title() == text
    # the title's own line breaks are kept; the narrower the figure, the more lines
    assert text.count("\n") >= EYE_TITLE.count("\n")
    plt.close(figure)
    if width == 3.0:
        assert text.count("\n") >= 5
    if width == 12.0:
        assert text == EYE_TITLE                   # wide enough: as given

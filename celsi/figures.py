"""What every figure that celsi draws shares, and nothing else: its title wrapped to the figure's width
(fit_title) and a note in small type below its axes (save_with_note). It imports none of celsi's modules,
so the modules that draw (channel, margins, plots) take it without importing one another. It works on
the matplotlib figures and axes that they made (their backend chosen by them)."""


def fit_title(axes, text, fontsize):
    """Set axes' title to text with each of its lines wrapped at spaces, so that the title, centred over the
    axes, fits inside the figure's width (the widths measured with the figure's renderer once the layout is
    tight); returns the text set. A single word wider than the figure stays on its own line."""
    figure = axes.figure
    figure.tight_layout()
    renderer = figure.canvas.get_renderer()
    box = axes.get_window_extent(renderer)
    centre = (box.x0 + box.x1) / 2
    limit = 0.96 * 2 * min(centre, figure.bbox.width - centre)
    probe = figure.text(0, 0, "", fontsize=fontsize)

    def width(line):
        probe.set_text(line)
        return probe.get_window_extent(renderer).width
    lines = []
    for paragraph in text.split("\n"):
        line = ""
        for word in paragraph.split(" "):
            trial = f"{line} {word}" if line else word
            if line and width(trial) > limit:
                lines.append(line)
                line = word
            else:
                line = trial
        lines.append(line)
    probe.remove()
    text = "\n".join(lines)
    axes.set_title(text, fontsize=fontsize)
    return text


def save_with_note(figure, png, note, bottom):
    """The figure with its note (what was run, and its assumptions) in small type below the axes, saved to
    png and closed."""
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, note, fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(png)
    plt.close(figure)

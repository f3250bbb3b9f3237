"""Line plots of the model's long records."""

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402


def line_plot(path, series, x_range, y_range, title, x_label, y_label, bands=()):
    """series: (x, y, color, style) with style 'line' or 'dots'; bands: (y, color) horizontal lines."""
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for level, color in bands:
        axes.axhline(level, color=color, linewidth=1)
    for x, y, color, style in series:
        if style == 'dots':
            axes.plot(x, y, 'o', color=color, markersize=3)
        elif style == 'line':
            axes.plot(x, y, '-', color=color, linewidth=1)
        else:
            raise ValueError('unknown plot style %r' % style)
    axes.set_xlim(*x_range)
    axes.set_ylim(*y_range)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.grid(color='0.85')
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

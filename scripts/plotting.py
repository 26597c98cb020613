"""Matplotlib set-up and PNG output shared by the plotting scripts."""

import io


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, png):
    """Lays out, writes and closes the figure, as a 64-colour PNG that keeps a 640 by 400 plot
    near 20 kB."""
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(png, optimize=True)
    pyplot().close(figure)

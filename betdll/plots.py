"""Plots of the loop transient for the signoff record."""
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from betdll.measure import MeasureError, _same_length, _series, _times


def lock_transient(png_path, update_times, code, gear_k, error_times, errors):
    """Delay code, gear k and phase error (ps) against time (us), stacked, as a PNG."""
    update_times = _times("update_times", update_times)
    code = _series("code", code)
    gear_k = _series("gear_k", gear_k)
    _same_length(("update_times", update_times), ("code", code), ("gear_k", gear_k))
    error_times = _times("error_times", error_times)
    errors = _series("errors", errors)
    _same_length(("error_times", error_times), ("errors", errors))
    png_path = Path(png_path)
    if png_path.suffix.lower() != ".png":
        raise MeasureError(f"{png_path}: expected a .png path")

    # a bare Agg canvas keeps the caller's pyplot backend untouched
    figure = Figure(figsize=(6, 5), dpi=100)
    FigureCanvasAgg(figure)
    top, middle, bottom = figure.subplots(3, 1, sharex=True)

    top.step(update_times * 1e6, code, where="post")
    top.set_ylabel("code")

    middle.step(update_times * 1e6, gear_k, where="post")
    middle.set_ylabel("gear k")

    bottom.plot(error_times * 1e6, errors * 1e12, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (us)")

    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    png_path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, format="png")
    return png_path

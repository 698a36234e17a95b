"""Block figures of one bench against the corner's committed parameter file, and the sampler's short sign run."""
import numpy as np

from betdll import model, params, spice

TAPS = model.TAPS
WHOLE = {"settle_updates": "settle_updates", "div_ratio": "div_ratio", "latency": "latency", "sign": "detector sign"}


class DriftError(ValueError):
    pass


def _number(name, value):
    try:
        return model._number(name, value)
    except model.ModelError as error:
        raise DriftError(str(error)) from None


def _row(name, row):
    """Codes, delays and taps of one band's table as arrays that pair."""
    if not isinstance(row, dict):
        raise DriftError(f"{name}: not a table")
    try:
        codes = np.asarray(row["codes"], dtype=float)
        delay = np.asarray(row["delay"], dtype=float)
        taps = np.asarray(row["taps"], dtype=float)
    except KeyError as error:
        raise DriftError(f"{name}: no {error}") from None
    except (TypeError, ValueError):
        raise DriftError(f"{name}: codes, delays or taps are not numbers") from None
    if codes.ndim != 1 or codes.size == 0 or delay.shape != codes.shape or taps.shape != (codes.size, TAPS):
        raise DriftError(f"{name}: codes {codes.shape}, delays {delay.shape} and taps {taps.shape} do not pair")
    if not all(np.all(np.isfinite(values)) for values in (codes, delay, taps)):
        raise DriftError(f"{name}: a code, delay or tap is not finite")
    for code in codes:
        if code != int(code) or not 0 <= code <= model.CODE_MAX:
            raise DriftError(f"{name}: code {code:g} is not a DAC code")
    return codes.astype(int), delay, taps


def _band(band):
    try:
        number = int(band)
    except (TypeError, ValueError):
        raise DriftError(f"band {band!r} is not a band number") from None
    if number != band or number not in range(model.BANDS):
        raise DriftError(f"band {band!r} is not one of 0 to {model.BANDS - 1}")
    return number


def _reference_line(reference, key="line"):
    try:
        return params.line_table(reference, key)
    except (KeyError, params.ParamsError) as error:
        raise DriftError(f"parameter file: no {key} table ({error})") from None


def _file_index(codes, code, band):
    found = np.flatnonzero(codes == code)
    if found.size != 1:
        raise DriftError(f"band {band} code {code} is not in the parameter file's table: run make params")
    return int(found[0])


def tap_errors(delay, taps):
    """Each tap's rise after tap0 less its even share of the line's delay, tap8's taken as zero."""
    errors = taps - np.outer(delay, np.arange(1, TAPS + 1)) / TAPS
    errors[:, -1] = 0.0
    return errors


def drift_codes(line, reference, key="line"):
    """Largest |D - D_file| over the measured bands and codes, in code steps of the file's table, and where.

    Every measured code must be one of the file's codes, since the file is made by the same runs.
    The step at a code is the slope of the file's interpolated delay there, so a drift reads the
    same in the steep low codes as in the flat high ones. key names the file's table.
    """
    committed = _reference_line(reference, key)
    worst, where = None, None
    for band, row in line.items():
        band = _band(band)
        if band not in committed:
            raise DriftError(f"parameter file: no band {band} in its {key} table")
        try:
            slope = np.abs(np.gradient(model.Band(band, committed[band]).delay))
        except model.ModelError as error:
            raise DriftError(f"parameter file: {error}") from None
        codes, delay, _ = _row(f"band {band}", row)
        file_codes, file_delay, _ = _row(f"parameter file band {band}", committed[band])
        for code, value in zip(codes, delay):
            step = slope[code]
            if not step > 0:
                raise DriftError(f"band {band} code {code}: the file's table is flat there")
            drift = abs(value - file_delay[_file_index(file_codes, code, band)]) / step
            if worst is None or drift > worst:
                worst, where = float(drift), f"band {band} code {code}"
    if worst is None:
        raise DriftError("no measured band to compare")
    return worst, where


def timing_parameters(line=None, detector=None, divider=None, codes=None):
    """Timing parameters by name from whichever blocks are given.

    codes, {band: codes}, picks the rows of a line table; without it every row is taken.
    """
    values = {}
    try:
        if detector is not None:
            values["detector offset"] = _number("offset", detector["offset"])
            values["detector hysteresis"] = _number("hysteresis", detector["hysteresis"])
        if divider is not None:
            values["receiver duty error"] = _number("duty_error", divider["duty_error"])
    except (KeyError, TypeError) as error:
        raise DriftError(f"timing parameters: no {error}") from None
    for band, row in (line or {}).items():
        band = _band(band)
        row_codes, delay, taps = _row(f"band {band}", row)
        if "clock_skew" not in row:
            raise DriftError(f"band {band}: no clock_skew")
        values[f"band {band} clock skew"] = _number("clock_skew", row["clock_skew"])
        errors = tap_errors(delay, taps)
        wanted = row_codes if codes is None else codes[band]
        for code in wanted:
            index = _file_index(row_codes, code, band)
            for tap in range(TAPS - 1):
                values[f"band {band} code {code} tap{tap + 1} error"] = float(errors[index, tap])
    return values


def timed_detector(detector):
    """The detector when it was searched, not only signed by a short run."""
    return detector if detector is not None and set(detector) - {"sign"} else None


def committed_rows(line, reference, key="line"):
    """The file's rows of the measured bands, and the measured codes of each band."""
    full = _reference_line(reference, key)
    rows = {}
    for band in line:
        if _band(band) not in full:
            raise DriftError(f"parameter file: no band {band} in its {key} table")
        rows[_band(band)] = full[_band(band)]
    return rows, {_band(band): _row(f"band {band}", row)[0] for band, row in line.items()}


def drift_ps(measured, reference):
    """Largest difference of a measured timing parameter from the file's, and its name.

    The floor run's tap errors and clock skew count too, under names of their own.
    """
    line = measured.get("line")
    floor = measured.get("floor_line")
    detector = timed_detector(measured.get("detector"))
    found = timing_parameters(line, detector, measured.get("divider"))
    if floor:
        found.update({f"floor run {name}": value for name, value in timing_parameters(floor).items()})
    committed_line, codes = committed_rows(line, reference) if line is not None else (None, None)
    try:
        committed = timing_parameters(committed_line,
                                      reference["detector"] if detector is not None else None,
                                      reference["divider"] if "divider" in measured else None, codes)
    except KeyError as error:
        raise DriftError(f"parameter file: no {error}") from None
    # the skew is the mean over every edge of a run, so a band replayed over fewer codes than the
    # file's run is not compared with it; the line bench holds each band's skew over the whole run
    for band, row in (line or {}).items():
        band = _band(band)
        if set(codes[band]) != set(_row(f"parameter file band {band}", committed_line[band])[0]):
            found.pop(f"band {band} clock skew")
    if not found:
        raise DriftError("no measured timing parameter to compare")
    if floor:
        floor_rows, floor_codes = committed_rows(floor, reference, "floor_line")
        committed.update({f"floor run {name}": value
                          for name, value in timing_parameters(floor_rows, codes=floor_codes).items()})
    worst, name = None, None
    for key, value in found.items():
        difference = abs(value - committed[key])
        if worst is None or difference > worst:
            worst, name = difference, key
    return worst, name


def whole_numbers(measured):
    """Whole-number figures of a measurement by name: settling, divider ratio and latency, detector sign."""
    values = {}
    if "settle_updates" in measured:
        values["settle_updates"] = measured["settle_updates"]
    for key in ("div_ratio", "latency"):
        if key in (measured.get("divider") or {}):
            values[key] = measured["divider"][key]
    if "sign" in (measured.get("detector") or {}):
        values["sign"] = measured["detector"]["sign"]
    return values


def committed_whole_numbers(reference):
    try:
        return {"settle_updates": reference["settle_updates"], "div_ratio": reference["divider"]["div_ratio"],
                "latency": reference["divider"]["latency"], "sign": reference["detector"]["sign"]}
    except (KeyError, TypeError) as error:
        raise DriftError(f"parameter file: no {error}") from None


def drift_figures(measured, reference):
    """params_drift_codes (with a line) and params_drift_ps of a bench's own measurement against the file.

    measured holds any of line ({band: table}), detector, divider and settle_updates, in the
    forms that the benches measure and the file keeps. Whole numbers that differ go to the notes.
    """
    if not isinstance(reference, dict):
        raise DriftError("parameter file: not a table")
    figures, notes = {}, []
    if measured.get("line"):
        codes, where = drift_codes(measured["line"], reference)
        if measured.get("floor_line"):
            floor_codes, floor_where = drift_codes(measured["floor_line"], reference, "floor_line")
            if floor_codes > codes:
                codes, where = floor_codes, f"floor run {floor_where}"
        figures["params_drift_codes"] = codes
        notes.append(f"largest line drift from the parameter file: {where}" if codes > 0
                     else "no line delay differs from the parameter file")
    worst, name = drift_ps(measured, reference)
    figures["params_drift_ps"] = worst * 1e12
    notes.append(f"largest timing drift from the parameter file: {name}" if worst > 0
                 else "no timing parameter differs from the parameter file")
    committed = committed_whole_numbers(reference)
    for key, value in whole_numbers(measured).items():
        if value != committed[key]:
            notes.append(f"{WHOLE[key]} {value:g} against {committed[key]:g} in the parameter file")
    return figures, notes


def drift_lines(corner, measured, reference):
    """drift_figures as a bench prints them: notes, then name = value lines."""
    figures, notes = drift_figures(measured, reference)
    lines = [f"# drift against {params.shown(params.path_for(corner))}"]
    if params.is_stale(reference):
        lines.append("# the parameter file was made from other sources than this tree's: run make params")
    lines += [f"# {note}" for note in notes]
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    return lines


def measured_sign(run_dir, head, netlist, vdd):
    """The sampler's sign from one run of four tests, the tap 150 ps before and after the clock after either decision."""
    from betdll import samplerbench

    span = samplerbench.SPAN
    tests = [(prime, skew) for prime in ("lead", "lag") for skew in (-span, span)]
    run_dir = spice.prepare(run_dir)
    (run_dir / "decisions.txt").unlink(missing_ok=True)
    found = samplerbench.run_tests(run_dir, head, netlist, vdd, tests, -span, span, "sign")
    return samplerbench.sign_of([(skew, result["skew"], result["decision"]) for skew, result in found])

import math
import numbers

import numpy as np

shortest_record = 4096


class RecordError(ValueError):
    pass


def read_record(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read record {path}: {error}") from None

    samples = []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}, line {number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}, line {number}: not a finite number: {text!r}")
        samples.append(value)

    if not samples:
        raise RecordError(f"{path}: no samples")
    return np.array(samples)


def checked_record(samples):
    if isinstance(samples, np.ndarray):
        if samples.dtype.kind not in "iuf":
            raise RecordError(f"record of {samples.dtype} is not numeric")
        values = samples.astype(float)
    else:
        try:
            items = list(samples)
        except TypeError:
            raise RecordError(f"record is not a sequence: {samples!r}") from None
        for index, item in enumerate(items):
            # bool is an int to Python, and a numeric string would convert quietly
            if isinstance(item, bool) or not isinstance(item, numbers.Real):
                raise RecordError(f"sample {index} is not a number: {item!r}")
        values = np.array(items, dtype=float)

    if values.ndim != 1:
        raise RecordError(f"record must be one-dimensional, not of shape {values.shape}")
    if values.size == 0:
        raise RecordError("record is empty")
    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise RecordError(f"sample {bad[0]} is not finite: {values[bad[0]]}")
    if values.size < shortest_record:
        raise RecordError(f"record of {values.size} samples is shorter than {shortest_record}")
    return values


def checked_cycles(cycles, length):
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Real):
        raise RecordError(f"cycles is not a number: {cycles!r}")
    if not math.isfinite(cycles) or cycles != int(cycles):
        raise RecordError(f"{cycles} cycles: the record is not a whole number of input periods")
    cycles = int(cycles)
    if not 0 < cycles < length / 2:
        raise RecordError(f"{cycles} cycles is outside 1 to {(length - 1) // 2} for {length} samples")
    if math.gcd(cycles, length) != 1:
        raise RecordError(
            f"{cycles} cycles and {length} samples share the factor {math.gcd(cycles, length)}, "
            "so the record repeats its codes"
        )
    return cycles


def one_sided_power(values):
    length = values.size
    power = np.abs(np.fft.rfft(values)) ** 2 / length**2

    # bins 0 and length/2 have no negative-frequency twin
    power[1 : (length + 1) // 2] *= 2
    return power


def sndr_db(samples, cycles):
    values = checked_record(samples)
    cycles = checked_cycles(cycles, values.size)
    power = one_sided_power(values)

    signal = power[cycles]
    noise_and_distortion = power[1:cycles].sum() + power[cycles + 1 :].sum()

    if signal == 0:
        raise RecordError(f"no power in the signal bin {cycles}")
    if noise_and_distortion == 0:
        raise RecordError("no power outside the signal bin, which no sampled sine gives")
    return 10 * math.log10(signal / noise_and_distortion)


def spectrum_dbfs(samples, full_scale):
    values = checked_record(samples)
    if isinstance(full_scale, bool) or not isinstance(full_scale, numbers.Real):
        raise RecordError(f"full scale is not a number: {full_scale!r}")
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise RecordError(f"full scale must be positive and finite, not {full_scale}")

    power = one_sided_power(values)
    frequency = np.arange(power.size) / values.size
    full_scale_power = full_scale**2 / 2

    with np.errstate(divide="ignore"):
        return frequency, 10 * np.log10(power / full_scale_power)

import math
import os
import sys
import tempfile
import unittest

import numpy as np
import pytest

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, ".."))
from model.spectrum import RecordError, read_record, sndr_db, spectrum_dbfs  # noqa: E402

cases = os.path.join(here, "cases")

length = 4096
cycles = 1965
amplitude = 0.5
harmonic_amplitudes = [5e-4, 2.5e-4, 1e-4]
noise_rms = 3e-4
tolerance_db = 0.2


def sine(peak, periods, samples, phase=0.3):
    return peak * np.sin(2 * np.pi * periods * np.arange(samples) / samples + phase)


def folded(frequency_bin, samples):
    frequency_bin %= samples
    return min(frequency_bin, samples - frequency_bin)


def harmonic_bins(periods, samples):
    return [folded(order * periods, samples) for order in range(2, 2 + len(harmonic_amplitudes))]


def harmonics(periods, samples):
    # orders above Nyquist fold by themselves when sampled
    orders = range(2, 2 + len(harmonic_amplitudes))
    return sum(sine(peak, order * periods, samples, phase=0.2 * order) for order, peak in zip(orders, harmonic_amplitudes))


def white_noise(rms, cleared_bins, samples):
    raw = np.random.default_rng(1).standard_normal(samples)

    # remove the mean and every cleared bin by least squares
    n = np.arange(samples)
    columns = [np.ones(samples)]
    for frequency_bin in cleared_bins:
        columns += [np.cos(2 * np.pi * frequency_bin * n / samples), np.sin(2 * np.pi * frequency_bin * n / samples)]
    basis = np.column_stack(columns)
    fit, *_ = np.linalg.lstsq(basis, raw, rcond=None)
    noise = raw - basis @ fit

    return noise * rms / np.sqrt(np.mean(noise**2))


def expected_db(peak, rms, harmonic_peaks):
    return 10 * math.log10((peak**2 / 2) / (rms**2 + sum(h**2 / 2 for h in harmonic_peaks)))


def quantized(values, step=2 / 1024, levels=1024):
    codes = np.clip(np.floor(values / step), -levels // 2, levels // 2 - 1)
    return (codes + 0.5) * step


class KnownSines(unittest.TestCase):
    def assertWithin(self, found, expected):
        self.assertLess(abs(found - expected), tolerance_db, f"{found:.3f} dB against {expected:.3f} dB")

    def test_harmonic_bins_are_distinct(self):
        bins = harmonic_bins(cycles, length)
        self.assertEqual(bins, [166, 1799, 332])
        self.assertEqual(len(set(bins) | {0, cycles, length // 2}), len(bins) + 3)

    def test_harmonics(self):
        record = sine(amplitude, cycles, length) + harmonics(cycles, length)
        self.assertWithin(sndr_db(record, cycles), expected_db(amplitude, 0, harmonic_amplitudes))

    def test_noise(self):
        record = sine(amplitude, cycles, length) + white_noise(noise_rms, [cycles], length)
        self.assertWithin(sndr_db(record, cycles), expected_db(amplitude, noise_rms, []))

    def test_noise_and_harmonics(self):
        # the noise is cleared from the harmonic bins too, so its power adds to theirs exactly
        noise = white_noise(noise_rms, [cycles, *harmonic_bins(cycles, length)], length)
        record = sine(amplitude, cycles, length) + harmonics(cycles, length) + noise
        self.assertWithin(sndr_db(record, cycles), expected_db(amplitude, noise_rms, harmonic_amplitudes))

    def test_noise_above_signal(self):
        record = sine(1e-3, cycles, length) + white_noise(1e-2, [cycles], length)
        expected = expected_db(1e-3, 1e-2, [])
        self.assertLess(expected, -20)
        self.assertWithin(sndr_db(record, cycles), expected)

    def test_offset_is_excluded(self):
        record = sine(amplitude, cycles, length) + white_noise(noise_rms, [cycles], length) + 0.1
        self.assertWithin(sndr_db(record, cycles), expected_db(amplitude, noise_rms, []))

    def test_nyquist_bin_counted_once(self):
        # a tone at fs/2 has the power of its peak squared, not half of it
        nyquist_peak = 1e-3
        tone = nyquist_peak * (-1.0) ** np.arange(length)
        record = sine(amplitude, cycles, length) + white_noise(1e-4, [cycles, length // 2], length) + tone
        expected = 10 * math.log10((amplitude**2 / 2) / (1e-4**2 + nyquist_peak**2))
        self.assertWithin(sndr_db(record, cycles), expected)

    def test_tolerance_catches_factor_of_two(self):
        expected = expected_db(amplitude, noise_rms, [])
        for scale in (2, math.sqrt(2), 1 / math.sqrt(2), 1 / 2):
            record = sine(amplitude, cycles, length) + scale * white_noise(noise_rms, [cycles], length)
            self.assertGreater(abs(sndr_db(record, cycles) - expected), tolerance_db, f"noise scaled by {scale}")
        for scale in (2, math.sqrt(2)):
            record = sine(scale * amplitude, cycles, length) + white_noise(noise_rms, [cycles], length)
            self.assertGreater(abs(sndr_db(record, cycles) - expected), tolerance_db, f"signal scaled by {scale}")


class IdealQuantizer(unittest.TestCase):
    def test_ten_bits(self):
        # not closed form: 6.02 * 10 + 1.76 dB holds for uniform quantization error,
        # which a 4,096-sample record matches to within about 0.1 dB
        record = quantized(sine(1.0, cycles, length))
        self.assertLess(abs(sndr_db(record, cycles) - 61.96), tolerance_db)


class LongerRecord(unittest.TestCase):
    @pytest.mark.xfail(
        raises=RecordError,
        strict=True,
        reason="3930 and 8192 share the factor 2: the record is the 4,096-sample one twice over, "
        "which sndr_db rejects as a record that repeats its codes",
    )
    def test_twice_the_length(self):
        short = quantized(sine(1.0, cycles, length))
        long = quantized(sine(1.0, 2 * cycles, 2 * length))
        self.assertAlmostEqual(sndr_db(long, 2 * cycles), sndr_db(short, cycles), places=6)

    def test_twice_the_length_with_coprime_cycles(self):
        periods, samples = 3931, 8192
        noise = white_noise(noise_rms, [periods, *harmonic_bins(periods, samples)], samples)
        record = sine(amplitude, periods, samples) + harmonics(periods, samples) + noise
        expected = expected_db(amplitude, noise_rms, harmonic_amplitudes)
        self.assertLess(abs(sndr_db(record, periods) - expected), tolerance_db)

        record = quantized(sine(1.0, periods, samples))
        self.assertLess(abs(sndr_db(record, periods) - 61.96), tolerance_db)


class TruncatedRecord(unittest.TestCase):
    def test_short_records(self):
        record = sine(amplitude, cycles, length) + white_noise(noise_rms, [cycles], length)
        for samples in (4095, 4000):
            with self.assertRaisesRegex(RecordError, "shorter"):
                sndr_db(record[:samples], cycles)

    def test_short_record_from_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "record_truncated.txt")
            with open(path, "w") as handle:
                handle.write("# 4,000 samples of a 0.5 V sine at 1965/4096, from tests/test_spectrum.py\n")
                handle.writelines(f"{value:.6f}\n" for value in sine(amplitude, cycles, length)[:4000])
            record = read_record(path)
        self.assertEqual(record.size, 4000)
        with self.assertRaises(RecordError):
            sndr_db(record, cycles)

    def test_fractional_cycles(self):
        record = sine(amplitude, 1965.5, length)
        with self.assertRaisesRegex(RecordError, "whole number"):
            sndr_db(record, 1965.5)

    def test_cycles_sharing_a_factor(self):
        record = sine(amplitude, 1964, length)
        with self.assertRaisesRegex(RecordError, "factor 4"):
            sndr_db(record, 1964)

    def test_cycles_out_of_range(self):
        record = sine(amplitude, cycles, length)
        for bad in (0, -1965, 2048, 2049, 4097):
            with self.assertRaises(RecordError, msg=f"cycles {bad}"):
                sndr_db(record, bad)

    def test_cycles_not_a_number(self):
        record = sine(amplitude, cycles, length)
        for bad in ("1965", None, True, math.nan, math.inf):
            with self.assertRaises(RecordError, msg=f"cycles {bad!r}"):
                sndr_db(record, bad)

    def test_whole_cycles_as_float(self):
        record = sine(amplitude, cycles, length) + white_noise(noise_rms, [cycles], length)
        self.assertEqual(sndr_db(record, 1965.0), sndr_db(record, cycles))


class GarbledInput(unittest.TestCase):
    def bad_records(self):
        good = list(sine(amplitude, cycles, length))
        yield "empty", []
        for name, value in (("nan", math.nan), ("infinity", math.inf), ("-infinity", -math.inf),
                            ("string", "0.12x3"), ("numeric string", "0.5"), ("none", None), ("bool", True)):
            record = list(good)
            record[1000] = value
            yield name, record
        yield "nan array", np.where(np.arange(length) == 7, np.nan, good)
        yield "string array", np.array(good).astype(str)
        yield "two-dimensional", np.array(good).reshape(64, 64)
        yield "scalar", 0.5

    def test_sndr_rejects(self):
        for name, record in self.bad_records():
            with self.assertRaises(RecordError, msg=name):
                sndr_db(record, cycles)

    def test_spectrum_rejects(self):
        for name, record in self.bad_records():
            with self.assertRaises(RecordError, msg=name):
                spectrum_dbfs(record, 1.0)
        with self.assertRaises(RecordError):
            spectrum_dbfs(sine(amplitude, cycles, 4000), 1.0)

    def test_bad_full_scale(self):
        record = sine(amplitude, cycles, length)
        for bad in (0, -1.0, math.nan, math.inf, "1.0", None):
            with self.assertRaises(RecordError, msg=f"full scale {bad!r}"):
                spectrum_dbfs(record, bad)

    def test_empty_file(self):
        for name in ("record_empty.txt", "record_comments.txt"):
            with self.assertRaisesRegex(RecordError, "no samples", msg=name):
                read_record(os.path.join(cases, name))

    def test_garbled_line(self):
        with self.assertRaisesRegex(RecordError, r"line 4\b.*0\.12x3"):
            read_record(os.path.join(cases, "record_garbled.txt"))

    def test_nan_line(self):
        with self.assertRaisesRegex(RecordError, r"line 3\b"):
            read_record(os.path.join(cases, "record_nan.txt"))

    def test_missing_file(self):
        with self.assertRaisesRegex(RecordError, "cannot read"):
            read_record(os.path.join(cases, "no_such_record.txt"))

    def test_file_reads_back(self):
        record = read_record(os.path.join(cases, "record_parsed.txt"))
        np.testing.assert_array_equal(record, [0.25, -0.5, 1e-3, -0.25])


class Spectrum(unittest.TestCase):
    def test_levels(self):
        nyquist_peak = 1e-3
        record = sine(amplitude, cycles, length) + harmonics(cycles, length) + nyquist_peak * (-1.0) ** np.arange(length)
        frequency, level = spectrum_dbfs(record, 1.0)

        self.assertEqual(frequency.size, length // 2 + 1)
        self.assertEqual(frequency[cycles], cycles / length)
        self.assertEqual(frequency[-1], 0.5)
        self.assertAlmostEqual(level[cycles], 20 * math.log10(amplitude), places=6)
        for frequency_bin, peak in zip(harmonic_bins(cycles, length), harmonic_amplitudes):
            self.assertAlmostEqual(level[frequency_bin], 20 * math.log10(peak), places=6)

        # a tone at fs/2 reads 3 dB above a sine of the same peak
        self.assertAlmostEqual(level[-1], 20 * math.log10(nyquist_peak) + 10 * math.log10(2), places=6)

    def test_full_scale(self):
        _, level = spectrum_dbfs(sine(0.6, cycles, length), 0.6)
        self.assertAlmostEqual(level[cycles], 0.0, places=9)
        _, level = spectrum_dbfs(sine(0.6, cycles, length), 1.2)
        self.assertAlmostEqual(level[cycles], -20 * math.log10(2), places=9)


if __name__ == "__main__":
    unittest.main()

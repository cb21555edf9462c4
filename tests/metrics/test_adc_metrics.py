import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "model" / "adc_metrics.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("adc_metrics", SCRIPT)
adc_metrics = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc_metrics)

SAMPLES = 4096
CYCLES = 2029  # 123.8 kHz at 250 kS/s
INNER = 1022


def sine_codes(amplitude, spur=0.0, spur_bin=601, bits=10):
    time = np.arange(SAMPLES)
    level = 2 ** (bits - 1) + amplitude * np.sin(2 * np.pi * CYCLES * time / SAMPLES + 0.1)
    level += spur * np.sin(2 * np.pi * spur_bin * time / SAMPLES + 0.7)
    return np.clip(np.floor(level), 0, 2**bits - 1).astype(int)


def ramp_codes(widths, hits_per_lsb=32):
    """Codes of a slow ramp past both ends; widths in LSB for codes 1..1022."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    level = np.arange(-4 * hits_per_lsb, int((edges[-1] + 4) * hits_per_lsb)) / hits_per_lsb
    return np.searchsorted(edges, level, side="right")


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures_of(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


class SndrTest(unittest.TestCase):

    def test_ideal_quantizer_near_nyquist(self):
        figures = adc_metrics.sndr(sine_codes(512), SAMPLES, CYCLES)
        self.assertAlmostEqual(figures["sndr_db"], 61.96, delta=0.2)
        self.assertAlmostEqual(figures["enob_bits"], 10.0, delta=0.05)
        self.assertAlmostEqual(figures["signal_dbfs"], 0.0, delta=0.02)

    def test_half_scale_signal(self):
        figures = adc_metrics.sndr(sine_codes(256), SAMPLES, CYCLES)
        self.assertAlmostEqual(figures["signal_dbfs"], -6.02, delta=0.02)
        self.assertAlmostEqual(figures["sndr_db"], 61.96 - 6.02, delta=0.2)

    def test_second_tone(self):
        # 5 LSB spur under a 500 LSB tone, plus the quantization noise of 1/12 LSB^2
        figures = adc_metrics.sndr(sine_codes(500, spur=5), SAMPLES, CYCLES)
        expected = 10 * np.log10((500**2 / 2) / (5**2 / 2 + 1 / 12))
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.05)

    def test_added_noise(self):
        rng = np.random.default_rng(7)
        level = 512 + 500 * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
        codes = np.clip(np.floor(level + rng.normal(0, 3, SAMPLES)), 0, 1023).astype(int)
        figures = adc_metrics.sndr(codes, SAMPLES, CYCLES)
        expected = 10 * np.log10((500**2 / 2) / (3**2 + 1 / 12))
        self.assertAlmostEqual(figures["sndr_db"], expected, delta=0.3)

    def test_truncated_record_raises(self):
        codes = sine_codes(512)
        with self.assertRaises(ValueError):
            adc_metrics.sndr(codes[:-1], SAMPLES, CYCLES)
        with self.assertRaises(ValueError):
            adc_metrics.sndr(np.append(codes, 512), SAMPLES, CYCLES)

    def test_bad_cycles_raise(self):
        codes = sine_codes(512)
        for cycles in (2028, 2048, 2049, 0):
            with self.subTest(cycles=cycles), self.assertRaises(ValueError):
                adc_metrics.sndr(codes, SAMPLES, cycles)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "sine.txt"
            spectrum = Path(folder) / "spectrum.csv"
            np.savetxt(record, sine_codes(512), fmt="%d")
            result = run_script("sndr", record, "--samples", SAMPLES, "--cycles", CYCLES, "--spectrum", spectrum)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures_of(result.stdout)["sndr_db"], 61.96, delta=0.2)

            table = np.loadtxt(spectrum, delimiter=",", skiprows=1)
            self.assertEqual(table.shape, (SAMPLES // 2 + 1, 3))
            self.assertAlmostEqual(table[CYCLES, 1], CYCLES / SAMPLES, places=6)
            self.assertAlmostEqual(table[CYCLES, 2], 0.0, delta=0.02)

    def test_truncated_file_fails(self):
        result = run_script("sndr", CASES / "sine_truncated.txt", "--samples", 8, "--cycles", 3)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("expected 8", result.stderr)

    def test_garbled_file_fails(self):
        result = run_script("sndr", CASES / "sine_garbled.txt", "--samples", 8, "--cycles", 3)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(":4:", result.stderr)

    def test_bad_lines_fail(self):
        for text in ("", "512\n\n873\n", "512\n1024\n", "512\n-1\n", "512\n5.5\n", "512\n1_0\n"):
            with self.subTest(text=text), tempfile.TemporaryDirectory() as folder:
                record = Path(folder) / "record.txt"
                record.write_text(text)
                result = run_script("sndr", record, "--samples", 2, "--cycles", 1)
                self.assertNotEqual(result.returncode, 0)
                self.assertEqual(result.stdout, "")
                self.assertIn("error", result.stderr)


class LinearityTest(unittest.TestCase):

    def linearity(self, widths):
        figures, dnl, inl = adc_metrics.linearity(ramp_codes(widths))
        return figures, dnl, inl

    def test_ideal_ramp(self):
        figures, _, _ = self.linearity(np.ones(INNER))
        self.assertAlmostEqual(figures["dnl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 0.0, places=9)
        self.assertEqual(figures["missing_codes"], 0)
        self.assertEqual(figures["mean_hits"], 32.0)

    def test_missing_code(self):
        widths = np.ones(INNER)
        widths[400] = 0
        figures, dnl, _ = self.linearity(widths)
        self.assertEqual(figures["missing_codes"], 1)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=9)
        self.assertAlmostEqual(figures["dnl_min_lsb"], -1.0, places=9)
        self.assertEqual(dnl[400], -1.0)

    def test_double_width_code(self):
        # code 512 takes 2 LSB, so every code is measured against a mean of 1023/1022 LSB
        widths = np.ones(INNER)
        widths[511] = 2
        figures, dnl, inl = self.linearity(widths)
        self.assertAlmostEqual(dnl[511], 1021 / 1023, places=9)
        self.assertAlmostEqual(dnl[0], -1 / 1023, places=9)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 1021 / 1023, places=9)
        self.assertAlmostEqual(inl[510], -511 / 1023, places=9)
        self.assertAlmostEqual(inl[511], 510 / 1023, places=9)
        self.assertAlmostEqual(inl[-1], 0.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 511 / 1023, places=9)
        self.assertEqual(figures["missing_codes"], 0)

    def test_worst_positive_dnl_negative_inl(self):
        widths = np.ones(INNER)
        widths[[199, 200, 599, 600]] = [0, 0.5, 3, 0.5]
        figures, _, _ = self.linearity(widths)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 2.0, places=9)
        self.assertAlmostEqual(figures["dnl_min_lsb"], -1.0, places=9)
        self.assertAlmostEqual(figures["dnl_lsb"], 2.0, places=9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 0.5, places=9)
        self.assertAlmostEqual(figures["inl_min_lsb"], -1.5, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 1.5, places=9)

    def test_worst_negative_dnl_positive_inl(self):
        widths = np.ones(INNER)
        widths[[199, 299, 399, 499, 500, 501, 699, 700]] = [0, 1.5, 1.5, 1.5, 1.5, 1.5, 0, 0.5]
        figures, _, _ = self.linearity(widths)
        self.assertAlmostEqual(figures["dnl_max_lsb"], 0.5, places=9)
        self.assertAlmostEqual(figures["dnl_min_lsb"], -1.0, places=9)
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=9)
        self.assertAlmostEqual(figures["inl_max_lsb"], 1.5, places=9)
        self.assertAlmostEqual(figures["inl_min_lsb"], -1.0, places=9)
        self.assertAlmostEqual(figures["inl_lsb"], 1.5, places=9)

    def test_ramp_short_of_an_end_raises(self):
        codes = ramp_codes(np.ones(INNER))
        with self.assertRaises(ValueError):
            adc_metrics.linearity(codes[codes < 1023])
        with self.assertRaises(ValueError):
            adc_metrics.linearity(codes[codes > 0])

    def test_sparse_ramp_raises(self):
        codes = ramp_codes(np.ones(INNER), hits_per_lsb=8)
        with self.assertRaises(ValueError):
            adc_metrics.linearity(codes, min_hits=16)
        figures, _, _ = adc_metrics.linearity(codes, min_hits=8)
        self.assertEqual(figures["mean_hits"], 8.0)

    def test_command_line(self):
        widths = np.ones(INNER)
        widths[400] = 0
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "ramp.txt"
            profile = Path(folder) / "profile.csv"
            np.savetxt(record, ramp_codes(widths), fmt="%d")
            result = run_script("linearity", record, "--profile", profile)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = figures_of(result.stdout)
            self.assertEqual(figures["missing_codes"], 1)
            self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=3)

            table = np.loadtxt(profile, delimiter=",", skiprows=1)
            self.assertEqual(table.shape, (INNER, 3))
            self.assertEqual(table[400, 0], 401)
            self.assertAlmostEqual(table[400, 1], -1.0, places=4)

    def test_command_line_short_ramp_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "ramp.txt"
            codes = ramp_codes(np.ones(INNER))
            np.savetxt(record, codes[codes < 1023], fmt="%d")
            result = run_script("linearity", record)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")
            self.assertIn("end codes", result.stderr)


if __name__ == "__main__":
    unittest.main()

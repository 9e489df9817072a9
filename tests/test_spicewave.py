"""The wrdata reader: repeated breakpoint rows, a time column that runs backwards, a missing file."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import spicewave as wave  # noqa: E402


def table(rows):
    f = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    f.write(" time v(a)\n" + "\n".join(f" {t:.6e} {v:.6e}" for t, v in rows) + "\n")
    f.close()
    return f.name


class ReadWrdata(unittest.TestCase):
    def test_repeated_time_keeps_the_later_row(self):
        path = table([(0.0, 0.0), (1e-12, 0.1), (1e-12, 0.2), (2e-12, 0.3)])
        w = wave.read_wrdata(path)
        self.assertEqual(list(w["time"]), [0.0, 1e-12, 2e-12])
        self.assertEqual(list(w["v(a)"]), [0.0, 0.2, 0.3])
        os.remove(path)

    def test_time_running_backwards_fails(self):
        path = table([(0.0, 0.0), (2e-12, 0.1), (1e-12, 0.2)])
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata(path)
        os.remove(path)

    def test_missing_file_fails(self):
        with self.assertRaises(wave.WaveError):
            wave.read_wrdata("/nonexistent/lane.dat")


if __name__ == "__main__":
    unittest.main()

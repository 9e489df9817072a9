import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_loop  # noqa: E402


class DitherTest(unittest.TestCase):
    def test_square_wave_about_a_ramp(self):
        # 0.2 code a word of drift with a dither of +-2 codes about it; the codes' own rounding adds up
        # to one code
        words = np.arange(2000)
        codes = np.round(10 + 0.2 * words + 2 * np.sign(np.sin(words / 3.0))).astype(int) % 64
        self.assertGreaterEqual(model_loop.dither_pp(codes), 4.0)
        self.assertLessEqual(model_loop.dither_pp(codes), 5.0)

    def test_twice_the_dither_reads_twice(self):
        words = np.arange(2000)
        small = np.round(30 + 2 * np.sign(np.sin(words / 3.0))).astype(int) % 64
        large = np.round(30 + 4 * np.sign(np.sin(words / 3.0))).astype(int) % 64
        self.assertAlmostEqual(model_loop.dither_pp(large) / model_loop.dither_pp(small), 2.0, delta=0.1)

    def test_across_the_wrap_either_way(self):
        for step in (1, -1):
            codes = [(62 + step * k) % 64 for k in range(8)]
            self.assertAlmostEqual(model_loop.dither_pp(codes), 0.0, places=6)

    def test_no_codes_raises(self):
        with self.assertRaises(ValueError):
            model_loop.dither_pp([5])


if __name__ == "__main__":
    unittest.main()

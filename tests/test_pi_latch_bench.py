import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))
import pi_latch  # noqa: E402

VDD = 0.7


def waves(transparent_when_low=True, delay=8e-12, complement=True):
    """The bench's ckc and lines, with a latch model that passes sel (delayed) while open."""
    t = np.arange(0, pi_latch.TSTOP, 1e-12)
    ckc = np.interp(t, [0, 1e-9, 1.02e-9, 2e-9, 2.02e-9, 3e-9, 3.02e-9, 4e-9, 4.02e-9, 5e-9],
                    [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    w = {"time": t, "v(ckc)": ckc}
    open_ = (ckc < VDD / 2) if transparent_when_low else (ckc > VDD / 2)
    for k in range(32):
        pts_t, pts_v = [0.0], [pi_latch.pi_code.lines(pi_latch.STEPS[0][1])[k] * VDD]
        for (_, c0), (t1, c1) in zip(pi_latch.STEPS[:-1], pi_latch.STEPS[1:]):
            a, b = pi_latch.pi_code.lines(c0)[k], pi_latch.pi_code.lines(c1)[k]
            if a != b:
                pts_t += [t1, t1 + pi_latch.EDGE]
                pts_v += [a * VDD, b * VDD]
        sel = np.interp(t, pts_t, pts_v)
        late = np.interp(t - delay, t, sel)
        line = np.empty_like(t)
        held = late[0]
        for i in range(len(t)):
            if open_[i]:
                held = late[i]
            line[i] = held
        w[f"v(sel{k})"] = sel
        w[f"v(l{k})"] = line
        w[f"v(lb{k})"] = VDD - line if complement else line
    return w


class Analyse(unittest.TestCase):
    def test_a_good_latch_passes(self):
        w = waves()
        out, fails = pi_latch.analyse(w["time"], w, VDD)
        self.assertEqual(fails, [])
        delay = [ln for ln in out if ln.startswith("pi_latch.transparent_delay_ps_max")]
        self.assertAlmostEqual(float(delay[0].split(" = ")[1]), 8.0, delta=0.5)

    def test_a_latch_open_while_ckc_is_high_fails(self):
        w = waves(transparent_when_low=False)
        _, fails = pi_latch.analyse(w["time"], w, VDD)
        self.assertTrue(fails)

    def test_a_complement_that_is_not_fails(self):
        w = waves(complement=False)
        _, fails = pi_latch.analyse(w["time"], w, VDD)
        self.assertTrue(any("levels" in f for f in fails))

    def test_a_missing_line_raises(self):
        w = waves()
        del w["v(lb7)"]
        with self.assertRaises(KeyError):
            pi_latch.analyse(w["time"], w, VDD)


if __name__ == "__main__":
    unittest.main()

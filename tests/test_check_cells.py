import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import check_cells  # noqa: E402


def faults(body):
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "cell.sp")
        with open(path, "w") as f:
            f.write(f"* cell\n.subckt cell a b vdd vss\n{body}\n.ends cell\n")
        return check_cells.cell_faults("cell", path)


class Resistors(unittest.TestCase):
    def test_values_read_in_every_form(self):
        for field, ohms in (("{161e3*res_scale}", 161e3), ("{20k*res_scale}", 20e3), ("{8.58k*res_scale}", 8580),
                            ("{1.5meg*res_scale}", 1.5e6), ("50", 50.0), ("{700*res_scale}", 700.0)):
            self.assertAlmostEqual(check_cells.resistance(field), ohms, msg=field)

    def test_drawable_resistor_passes(self):
        self.assertEqual(faults("R1 a b {200e3*res_scale}\nR2 a b {164e3*res_scale}"), [])

    def test_resistor_above_the_bound_fails(self):
        found = faults("R1 a b {10.5e6*res_scale}\nR2 a b {250k*res_scale}")
        self.assertEqual(len(found), 2)
        self.assertTrue(all("above the 200 kohm" in x for x in found))

    def test_unreadable_value_fails(self):
        found = faults("R1 a b {rdac*res_scale}")
        self.assertEqual(len(found), 1)
        self.assertIn("can't be read", found[0])

    def test_other_devices_still_fail(self):
        self.assertEqual(len(faults("B1 a b V=1")), 1)


if __name__ == "__main__":
    unittest.main()

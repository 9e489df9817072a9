import fcntl
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import run_cache  # noqa: E402


class Key(unittest.TestCase):
    def test_same_parts_same_key(self):
        self.assertEqual(run_cache.key("a", 0.7, ["x"]), run_cache.key("a", 0.7, ["x"]))

    def test_any_changed_part_changes_the_key(self):
        base = run_cache.key("header", "cells", 0.7, "typical")
        for parts in (("header ", "cells", 0.7, "typical"), ("header", "cells", 0.63, "typical"),
                      ("header", "cells", 0.7, "slow_hot"), ("headercells", "", 0.7, "typical")):
            self.assertNotEqual(run_cache.key(*parts), base, parts)

    def test_comment_lines_do_not_count_but_devices_do(self):
        with tempfile.TemporaryDirectory() as d:
            paths = [os.path.join(d, n) for n in ("a.sp", "b.sp", "c.sp")]
            texts = ["* cells of bench lane\nR1 a b 1k\n", "* cells of bench model\nR1 a b 1k\n",
                     "* cells of bench model\nR1 a b 2k\n"]
            for path, text in zip(paths, texts):
                with open(path, "w") as f:
                    f.write(text)
            a, b, c = (run_cache.spice_lines(p) for p in paths)
            self.assertEqual(a, b)
            self.assertNotEqual(b, c)


class Held(unittest.TestCase):
    def test_folder_is_made_and_locked_while_held(self):
        with tempfile.TemporaryDirectory() as d:
            saved, run_cache.CACHE = run_cache.CACHE, os.path.join(d, "cache")
            try:
                with run_cache.held("model", "k1") as folder:
                    self.assertTrue(os.path.isdir(folder))
                    with open(folder + ".lock") as other:
                        with self.assertRaises(BlockingIOError):
                            fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
                with open(folder + ".lock") as other:
                    fcntl.flock(other, fcntl.LOCK_EX | fcntl.LOCK_NB)
            finally:
                run_cache.CACHE = saved


if __name__ == "__main__":
    unittest.main()

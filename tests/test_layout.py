"""Known-answer tests of the extraction helpers."""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_parallel  # noqa: E402
import shield_mim  # noqa: E402

FINGERS = """.subckt cell A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.4 ps=4 w=1 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6
+ as=0.8 ps=8 w=1 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=1 l=0.15
C0 A VSS 1.5f
.ends
"""


class MergeParallel(unittest.TestCase):
    def test_fingers_join_with_their_junctions(self):
        text, fingers, devices, dropped = merge_parallel.merge(FINGERS)
        self.assertEqual((fingers, devices, dropped), (3, 2, 1))
        lines = text.splitlines()
        merged = [line for line in lines if line.startswith("X0 ")][0].split()
        params = dict(word.split("=") for word in merged[6:])
        self.assertEqual(merged[1:6], ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"])
        # X1 is flipped, so its source junction joins A's side
        self.assertAlmostEqual(float(params["ad"]), (0.2 + 0.8) / 2)
        self.assertAlmostEqual(float(params["as"]), (0.4 + 0.6) / 2)
        self.assertAlmostEqual(float(params["pd"]), (2 + 8) / 2)
        self.assertAlmostEqual(float(params["ps"]), (4 + 6) / 2)
        self.assertEqual(params["m"], "2")
        self.assertIn("C0 A VSS 1.5f", lines)
        self.assertFalse(any(line.startswith("X3 ") for line in lines))

    def test_merged_fingers_are_refused(self):
        with self.assertRaises(ValueError):
            merge_parallel.merge("X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n")


class ShieldMim(unittest.TestCase):
    def test_mim_plane_lies_between_metal3_and_metal4(self):
        tech = "extract\n planeorder metal3 6\n planeorder metal4 7\n planeorder cap1 8\nend\n"
        lines = shield_mim.shield(tech).splitlines()
        self.assertEqual(lines[1:4], [" planeorder metal3 0", " planeorder cap1 1", " planeorder metal4 2"])

    def test_missing_plane_is_an_error(self):
        with self.assertRaises(ValueError):
            shield_mim.shield(" planeorder metal3 6\n")


if __name__ == "__main__":
    unittest.main()

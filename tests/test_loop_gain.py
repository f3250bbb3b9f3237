"""Known-answer test of the loop-gain measurement used by the stability bench."""

import os
import re
import subprocess
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def expected_margin(rp, gm=1e-3, ro=1e6, cl=1e-12, cf1=1e-12, cf2=1e-12, cp=1e-12):
    """Phase margin of the loop in tests/cases/loop_known.sp, from its transfer function."""
    beta = cf1 / (cf1 + cf2)
    total = cl + cf1 * cf2 / (cf1 + cf2)
    frequency = np.logspace(3, 10, 200001)
    s = 2j * np.pi * frequency
    loop = gm * beta * ro / (1 + s * ro * total) / (1 + s * rp * cp)
    crossing = np.argmax(np.abs(loop) < 1)
    return 180 + np.degrees(np.angle(loop[crossing])), frequency[crossing]


class LoopGainTest(unittest.TestCase):
    def test_margins_of_known_loop(self):
        # run in a folder of its own, since the loop gain script writes its curves where it runs
        with open(os.path.join(ROOT, 'tests/cases/loop_known.sp')) as handle:
            deck = handle.read().replace('.include benches/', '.include %s/benches/' % ROOT)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'loop_known.sp')
            with open(path, 'w') as handle:
                handle.write(deck)
            result = subprocess.run(['ngspice', '-b', path], cwd=folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(re.findall(r'^(\w+) = (\S+)$', result.stdout, re.M))
        for phase, rp in [(1, 2e3), (2, 1e3)]:
            margin, crossing = expected_margin(rp)
            self.assertAlmostEqual(float(figures['pm%d_deg' % phase]), margin, delta=0.5)
            self.assertAlmostEqual(float(figures['fu%d_mhz' % phase]), crossing / 1e6, delta=0.01 * crossing / 1e6)
        # the two phases differ by 12 degrees, so a swapped phase would show
        self.assertGreater(float(figures['pm2_deg']) - float(figures['pm1_deg']), 10)


if __name__ == '__main__':
    unittest.main()

"""Known-answer tests of the bench measurements."""

import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure import post, readout, waves
from measure.cycles import Cycles

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VDD = 1.8
PERIOD = 1e-6
STEP = 10e-9


def modulator_record(residual_ff, cycles, resets=(), gain=1e-3, vocm=0.9):
    """A first-order loop as the channel runs it, sampled every 10 ns: O moves by
    gain (r -/+ CFB) in each phase 2, the decision is latched after it, BIT is its level."""
    per = int(round(PERIOD / STEP))
    time = np.arange(cycles * per) * STEP + STEP
    clk = np.where((time % PERIOD) < PERIOD / 2, VDD, 0.0)
    o = np.full(time.size, vocm)
    bit = np.zeros(time.size)
    intrst = np.zeros(time.size)
    level, decision = vocm, 1
    for k in range(cycles):
        base = k * per
        if k in resets:
            intrst[base + 1:base + per + 1] = VDD
            level, decision = vocm, 1
            o[base:base + per] = vocm - 0.3
        else:
            o[base:base + per // 2] = level
            level += gain * (residual_ff - (readout.CFB_FF if decision else -readout.CFB_FF))
            o[base + per // 2:base + per] = level
        if k not in resets:
            decision = int(level > vocm)
        # the decision appears just after the rising edge that ends this phase 2
        bit[base + per + 1:base + 2 * per + 1] = VDD * decision
    return {'time': time, 'v(clk)': clk, 'v(xdut.o)': o, 'v(bit)': bit, 'v(intrst)': intrst}


class ReadoutTest(unittest.TestCase):
    def test_reading_is_centred(self):
        self.assertAlmostEqual(readout.reading_ff(15, 64, 128), 1500 + 250 / 128)
        self.assertAlmostEqual(readout.reading_ff(15, 96, 128), 1500 + 250 * 65 / 128)
        self.assertAlmostEqual(readout.reading_ff(0, 0, 96), -250 * 95 / 96)

    def test_reading_refuses_bad_counts(self):
        for code, ones, cycles in [(32, 10, 96), (3, 97, 96), (3, -1, 96), (3, 0, 0)]:
            with self.assertRaises(readout.ReadoutError):
                readout.reading_ff(code, ones, cycles)

    def test_step_recovers_input_in_either_order(self):
        gain = 2e-3
        for r in (37.0, -120.0):
            ones = [gain * (r - 250)] * 3
            zeros = [gain * (r + 250)] * 5
            self.assertAlmostEqual(readout.step_ff(ones + zeros, [1] * 3 + [0] * 5), r)
            self.assertAlmostEqual(readout.step_ff(zeros + ones, [0] * 5 + [1] * 3), r)

    def test_overloaded_segment_uses_the_gain_of_another(self):
        gain = 2e-3
        reference = [gain * (40 - 250)] * 2 + [gain * (40 + 250)] * 3
        self.assertAlmostEqual(readout.step_gain(reference, [1, 1, 0, 0, 0]), gain)
        overloaded = [gain * (320 - 250)] * 4
        self.assertAlmostEqual(readout.step_ff_with_gain(overloaded, [1] * 4, gain), 320)
        self.assertAlmostEqual(readout.step_ff_with_gain([gain * (-330 + 250)] * 3, [0] * 3, gain), -330)
        with self.assertRaises(readout.ReadoutError):
            readout.step_gain(overloaded, [1] * 4)
        with self.assertRaises(readout.ReadoutError):
            readout.step_ff_with_gain(overloaded, [1] * 4, 0)

    def test_step_refuses_one_sided_or_inverted(self):
        with self.assertRaises(readout.ReadoutError):
            readout.step_ff([0.1, 0.2], [1, 1])
        with self.assertRaises(readout.ReadoutError):
            readout.step_ff([0.5, -0.5], [1, 0])
        with self.assertRaises(readout.ReadoutError):
            readout.step_ff([0.5], [1, 0])

    def test_fit_error(self):
        inputs = np.array([-100.0, -50.0, 0.0, 50.0, 100.0])
        line = 0.98 * inputs + 3
        self.assertAlmostEqual(readout.fit_error_ff(inputs, line), 0.0, places=9)
        self.assertAlmostEqual(readout.fit_error_ff(inputs, line + [0, 0, 2, 0, 0]), 1.6)
        self.assertAlmostEqual(readout.fit_error_ff(inputs, line + [0, 0, -2, 0, 0]), 1.6)
        with self.assertRaises(readout.ReadoutError):
            readout.fit_error_ff(inputs[:2], line[:2])


class WavesTest(unittest.TestCase):
    def test_crossings_by_direction(self):
        time = np.linspace(0, 2e-6, 2001)
        value = np.sin(2 * np.pi * 1e6 * time)
        up = waves.crossings(time, value, 0.5, rising=True)
        down = waves.crossings(time, value, 0.5, rising=False)
        np.testing.assert_allclose(up, [1e-6 / 12, 1e-6 + 1e-6 / 12], atol=2e-9)
        np.testing.assert_allclose(down, [5e-6 / 12, 1e-6 + 5e-6 / 12], atol=2e-9)

    def test_load_and_refuse(self):
        with tempfile.TemporaryDirectory() as folder:
            good = os.path.join(folder, 'good.dat')
            with open(good, 'w') as handle:
                handle.write(' time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n')
            data = waves.load(good)
            self.assertEqual(list(data['v(b)']), [2, 4])
            for text in [' time v(a)\n 0 1 2\n', ' time v(a)\n 0 x\n', '', ' time v(a)\n 1 0\n 0 1\n']:
                bad = os.path.join(folder, 'bad.dat')
                with open(bad, 'w') as handle:
                    handle.write(text)
                with self.assertRaises(waves.WaveError):
                    waves.load(bad)
            with self.assertRaises(waves.WaveError):
                waves.load(os.path.join(folder, 'missing.dat'))

    def test_word_reads_bits(self):
        time = np.array([0.0, 1.0])
        data = {'time': time}
        for bit, level in enumerate([1, 0, 1, 1, 0]):
            data['v(code%d)' % bit] = np.array([level, level], dtype=float)
        self.assertEqual(waves.word(data, 'v(code%d)', 5, 0.5), 13)


class CyclesTest(unittest.TestCase):
    def test_steps_give_the_input(self):
        for r in (60.0, -30.0):
            record = modulator_record(r, 40, resets=(3,))
            cycles = Cycles(record, VDD)
            steps, decisions = cycles.steps(0, cycles.rise.size)
            self.assertAlmostEqual(readout.step_ff(steps, decisions), r, places=6)

    def test_trial_counts(self):
        record = modulator_record(125.0, 40, resets=(2, 19))
        cycles = Cycles(record, VDD)
        counts = cycles.trials()
        self.assertEqual(len(counts), 2)
        # a quarter of full scale above zero reads 3/4 ones over 16 decisions, within one
        for count in counts:
            self.assertLessEqual(abs(count - 12), 1)


class PostTest(unittest.TestCase):
    def run_post(self, folder, bench, cx='1.55p'):
        environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD='1.8', PYTHONPATH=ROOT)
        environment.pop('SIGNOFF_CX', None)
        if cx is not None:
            environment['SIGNOFF_CX'] = cx
        return subprocess.run([sys.executable, '-m', 'measure.post', bench], cwd=ROOT,
                              env=environment, capture_output=True, text=True)

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_post(folder, 'channel')
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, '')
            with open(os.path.join(folder, 'channel.dat'), 'w') as handle:
                handle.write(' time v(clk)\n 0 0\n 1e-9 garbage\n')
            result = self.run_post(folder, 'channel')
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, '')

    def test_missing_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = modulator_record(50.0, 10)
            names = list(record)
            with open(os.path.join(folder, 'cal.dat'), 'w') as handle:
                handle.write(' ' + ' '.join(names) + '\n')
                np.savetxt(handle, np.column_stack([record[name] for name in names]))
            result = self.run_post(folder, 'cal', cx=None)
            self.assertNotEqual(result.returncode, 0)
            self.assertIn('SIGNOFF_CX', result.stderr)

    def test_spice_numbers(self):
        self.assertAlmostEqual(post.spice_number('1.55p'), 1.55e-12)
        self.assertAlmostEqual(post.spice_number('350f'), 3.5e-13)
        self.assertAlmostEqual(post.spice_number('2e-12'), 2e-12)


class ResetLevelTest(unittest.TestCase):
    def record(self, levels):
        """R high for the first half of each microsecond; O sits at 0.6 V plus the given level
        while R is high and at 1.0 V otherwise; VTRIP is 0.6 V."""
        time = np.arange(0, len(levels) * PERIOD, STEP)
        index = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
        high = (time % PERIOD) < PERIOD / 2
        reset = np.where(high, VDD, 0.0)
        o = np.where(high, 0.6 + np.array(levels)[index], 1.0)
        return time, o, np.full(time.size, 0.6), reset

    def test_levels_at_the_end_of_each_reset_in_either_order(self):
        for levels in ([0.05, -0.02], [-0.02, 0.05]):
            time, o, vtrip, reset = self.record(levels + [0.0])
            lowest, highest, offset = post.reset_levels(time, o, vtrip, reset, VDD, 2e-6)
            self.assertAlmostEqual(lowest, 0.58)
            self.assertAlmostEqual(highest, 0.65)
            self.assertAlmostEqual(offset, 50.0)

    def test_no_reset_before_the_end_fails(self):
        time, o, vtrip, reset = self.record([0.05, 0.0])
        with self.assertRaises(waves.WaveError):
            post.reset_levels(time, o, vtrip, reset, VDD, 0.3e-6)


if __name__ == '__main__':
    unittest.main()

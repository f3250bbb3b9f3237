"""Known answers for each term of the channel model, and its refusal of bad simulation output."""

import contextlib
import io
import os
import tempfile
import unittest

import numpy as np

from measure.cycles import Cycles
from model import bench, blocks, channel, netlist, spice

PF = 1e-12
FF = 1e-15


def ideal(**changes):
    values = dict(cell=50 * FF, cfb=250 * FF, cf1=5 * PF, cf2=2 * PF, c_go=0.0, c_g=13 * PF, drive=0.8,
                  gain=np.inf, replica_offset=0.0, comparator_offset=0.0, switch_charge=0.0,
                  flight_hold=0.0, flight_integrate=0.0, array_flight_hold=0.0,
                  array_flight_integrate=0.0, noise_charge=0.0)
    values.update(changes)
    return channel.Parameters(**values)


def zero_input_step(parameters, cx=0.0, code=0):
    probe = channel.Channel(parameters, cx, code)
    probe.run(4)
    return channel.segment_step(probe, 40)


class LeakageTest(unittest.TestCase):
    # With no plate moving, CF1 = CF2 = c_g = 1 pF and A = 10, phase 1 keeps 1.1/1.2 of O and a
    # whole cycle keeps (1.1/1.2 x 0.1 + 1.1) / 1.2 = 0.993056, so ten cycles keep 0.93268.
    def run_cycles(self, gain, cycles=10):
        p = ideal(cf1=PF, cf2=PF, c_g=PF, gain=gain)
        o = 1.0
        for _ in range(cycles):
            o_hold = channel.hold_output(p, p.c_g, o, 0.0)
            o = channel.integrate_output(p, p.c_g, o, o_hold, 0.0)
        return o

    def test_ten_cycles_at_a_gain_of_ten(self):
        self.assertAlmostEqual(self.run_cycles(10.0), 0.93268, places=4)

    def test_leak_falls_with_gain(self):
        # at A = 20: (1.05/1.1 x 0.05 + 1.05) / 1.1 = 0.997934 a cycle
        self.assertAlmostEqual(self.run_cycles(20.0), 0.97952, places=4)
        self.assertEqual(self.run_cycles(np.inf), 1.0)

    def test_leak_per_cycle(self):
        p = ideal(cf1=PF, cf2=PF, c_g=PF, gain=10.0)
        self.assertAlmostEqual(channel.leak_per_cycle(p, 0.0), 1 - 0.993056, places=6)

    def test_hold_phase_alone(self):
        p = ideal(cf1=PF, cf2=PF, c_g=PF, gain=10.0)
        self.assertAlmostEqual(channel.hold_output(p, p.c_g, 1.0, 0.0), 1.1 / 1.2)


class GainErrorTest(unittest.TestCase):
    def test_parasitic_over_gain(self):
        # 1 pC onto CF1 = 1 pF with 9 pF at G and A = 10: O rises 1 / (1.1 + 0.9) = 0.5 V
        p = ideal(cf1=PF, c_g=9 * PF, gain=10.0)
        self.assertAlmostEqual(channel.integrate_output(p, p.c_g, 0.0, 0.0, 1e-12), 0.5)
        p = ideal(cf1=PF, c_g=9 * PF)
        self.assertAlmostEqual(channel.integrate_output(p, p.c_g, 0.0, 0.0, 1e-12), 1.0)

    def test_charge_raises_o_in_either_phase(self):
        p = ideal()
        self.assertAlmostEqual(channel.hold_output(p, p.c_g, 0.0, 2e-15), 2e-15 / p.cf2)
        self.assertAlmostEqual(channel.integrate_output(p, p.c_g, 0.0, 0.0, -2e-15), -2e-15 / p.cf1)


class ChargeTermsTest(unittest.TestCase):
    def test_step_reads_the_input(self):
        for cells, code, expected in ((33, 15, 150.0), (29, 15, -50.0), (2, 0, 100.0)):
            steps = channel.charge_steps(ideal(), [cells], code, [cells])
            self.assertAlmostEqual(steps[0], expected, places=6)

    def test_switch_charge(self):
        # 2 fC a cycle at 0.8 V against 250 fF reads 2 / 0.8 / 250 x 250 = 2.5 fF
        self.assertAlmostEqual(zero_input_step(ideal(switch_charge=2 * FF)), 2.5, places=6)
        self.assertAlmostEqual(zero_input_step(ideal(switch_charge=-2 * FF)), -2.5, places=6)

    def test_charge_in_flight(self):
        # 200 fF of electrode loses 1 % at the end of phase 1 and 2 % at the end of phase 2
        p = ideal(flight_hold=0.01, flight_integrate=0.02)
        self.assertAlmostEqual(zero_input_step(p, cx=200 * FF), 194.0, places=6)
        p = ideal(array_flight_hold=0.01, array_flight_integrate=0.03)
        self.assertAlmostEqual(zero_input_step(p, cx=400 * FF, code=2), 400 - 200 * 0.96, places=6)

    def test_comparator_offset_moves_o(self):
        def centre(offset):
            probe = channel.Channel(ideal(comparator_offset=offset), 37 * FF, 0)
            ends, _ = probe.run(400)
            return float(np.mean(ends[20:]))
        for offset in (0.02, -0.01):
            self.assertAlmostEqual(centre(offset) - centre(0.0), offset, delta=0.002)

    def test_search_threshold_moves_with_offset(self):
        # 1 mV at O is 5 pF x 1 mV / 0.8 V = 6.25 fF over the 16 decisions of a step: 0.39 fF
        def threshold(p):
            for r in np.arange(-12.0, 12.0, 0.25):
                if channel.search(p, 1500 * FF + r * FF) == 15:
                    return r
            return None
        plain = threshold(ideal())
        shifted = threshold(ideal(comparator_offset=0.02))
        self.assertTrue(4.5 < shifted - plain < 10, shifted - plain)

    def test_replica_offset_is_where_reset_leaves_o(self):
        self.assertAlmostEqual(channel.reset_output(ideal(replica_offset=0.004, gain=1e4)), -0.004, places=6)


class ReadoutTest(unittest.TestCase):
    def test_ideal_reading_within_one_step(self):
        for cycles in (96, 128):
            for r in np.arange(-125.0, 226.0, 7.0):
                reading = channel.conversion(ideal(), 1500 * FF + r * FF, 15, cycles)
                self.assertLessEqual(abs(reading - 1500 - r), 250.0 / cycles + 1e-9)


class NoiseTest(unittest.TestCase):
    def test_conversion_noise_averages_over_the_cycles(self):
        # 1 fF rms a cycle over 256 cycles is 1/16 fF
        p = ideal(noise_charge=0.8 * FF)
        self.assertAlmostEqual(channel.conversion_noise(p, 1550 * FF, 15), 1 / 16, delta=0.2 / 16)
        p = ideal(noise_charge=1.6 * FF)
        self.assertAlmostEqual(channel.conversion_noise(p, 1550 * FF, 15), 2 / 16, delta=0.4 / 16)

    def test_white_noise_keeps_its_variance(self):
        frequency = np.logspace(3, 10, 141)
        density = np.full(frequency.size, 1e-7)
        self.assertAlmostEqual(blocks.sampled_variance(frequency, density, 1e-6) / (1e-14 * 1e10), 1.0, delta=0.01)

    def test_slow_noise_cancels(self):
        frequency = np.logspace(3, 4, 50)
        density = np.full(frequency.size, 1e-6)
        plain = 1e-12 * (frequency[-1] - frequency[0])
        self.assertLess(blocks.sampled_variance(frequency, density, 1e-6), 0.01 * plain)


class NetlistTest(unittest.TestCase):
    TEXT = '\n'.join([
        '.subckt hake_integrator VDD VSS G OA O VTRIP',
        'X1 G FBX sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X2 G FBX sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X3 G FBX sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X4 FBX G sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X5 G FBX sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X6 FBX FBX sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85',
        'X7 LX O sky130_fd_pr__cap_mim_m3_1 l=49.85 w=49.85',
        'X8 FX O sky130_fd_pr__cap_mim_m3_1',
        '+ l=31.47 w=31.47',
        'C1 G FBX 3.5f',
        'C2 O G 4f',
        'C3 G VSS 70f',
        '.ends'])

    def capacitance(self, w, l):
        return 2e-15 * (w + 0.15) * (l + 0.15)

    def test_capacitors(self):
        caps = netlist.integrator_capacitors(self.TEXT, self.capacitance)
        self.assertAlmostEqual(caps['cfb'] / FF, 253.5)
        self.assertAlmostEqual(caps['cf1'] / PF, 5.0)
        self.assertAlmostEqual(caps['cf2'] / PF, 2e-3 * 31.62 ** 2)
        self.assertAlmostEqual(caps['c_go'] / FF, 4.0)
        self.assertAlmostEqual(caps['g_wiring'] / FF, 70.0)

    def test_missing_cell_refused(self):
        with self.assertRaises(spice.SpiceError):
            netlist.integrator_capacitors(self.TEXT.replace('X5 G FBX', 'X5 Q FBX'), self.capacitance)
        with self.assertRaises(spice.SpiceError):
            netlist.integrator_capacitors(self.TEXT.replace('hake_integrator', 'other'), self.capacitance)

    def test_numbers(self):
        self.assertAlmostEqual(netlist.number('1.55p'), 1.55e-12)
        self.assertAlmostEqual(netlist.number('10meg'), 1e7)
        with self.assertRaises(spice.SpiceError):
            netlist.number('ten')


class DecisionRecordTest(unittest.TestCase):
    PERIOD = 1e-6
    START = 0.1e-6

    def record(self, decisions, late=(), wrong_bit=()):
        """A channel record with a reset in cycle 1: Q settles 4 ns after each rising clock edge and
        DP1 rises 18 ns after it. Q moves again as phase 2 starts in the late cycles, and BIT
        disagrees with Q in the wrong_bit ones."""
        time = np.arange(0, self.START + (len(decisions) + 1) * self.PERIOD, 1e-9)
        clk, dp1, q, bit, intrst = (np.zeros_like(time) for _ in range(5))
        for k, decision in enumerate(decisions):
            rise = self.START + k * self.PERIOD
            phase1 = (time >= rise) & (time < rise + self.PERIOD / 2)
            cycle = (time >= rise + 4e-9) & (time < rise + self.PERIOD + 4e-9)
            clk[phase1] = 1.8
            dp1[phase1 & (time >= rise + 18e-9)] = 1.8
            q[cycle] = 1.8 * decision
            if k in late:
                q[cycle & (time >= rise + self.PERIOD / 2 + 2e-9)] = 1.8 * (1 - decision)
            bit[cycle] = q[cycle] if k not in wrong_bit else 1.8 * (1 - decision)
            if k == 1:
                intrst[cycle] = 1.8
        waves = {'time': time, 'v(clk)': clk, 'v(xdut.o)': np.zeros_like(time), 'v(bit)': bit,
                 'v(intrst)': intrst, 'v(xdut.q)': q, 'v(xdut.dp1)': dp1}
        return waves, Cycles(waves, 1.8)

    def test_held_decisions_pass(self):
        waves, cycles = self.record([1, 1, 0, 1, 0, 0, 1, 0])
        self.assertEqual(blocks.unsteady_decisions(waves, cycles, 3, 1.8), [])

    def test_decision_moved_in_phase_2(self):
        waves, cycles = self.record([1, 1, 0, 1, 0, 0, 1, 0], late=[4])
        self.assertEqual(blocks.unsteady_decisions(waves, cycles, 3, 1.8), [4])

    def test_bit_against_the_plate(self):
        waves, cycles = self.record([1, 1, 0, 1, 0, 0, 1, 0], wrong_bit=[5])
        self.assertEqual(blocks.unsteady_decisions(waves, cycles, 3, 1.8), [5])


class SimulationOutputTest(unittest.TestCase):
    def test_figures_and_missing_names(self):
        values = spice.figures('gain_db = 6.6e+01\nnoise\n  trip_offset_mv =  -1.5\nx = y\n')
        self.assertEqual(values, {'gain_db': 66.0, 'trip_offset_mv': -1.5})
        with self.assertRaises(spice.SpiceError):
            spice.need(values, 'amp', 'gain_db', 'swing_v')

    def test_error_lines_fail(self):
        for line in ('Error: no such vector v(o)', 'doAnalyses: TRAN:  Timestep too small',
                     'tran simulation(s) aborted', 'Warning: transient op started'):
            with self.assertRaises(spice.SpiceError):
                spice.check_log('Circuit: x\n' + line + '\n')
        spice.check_log('Note: Starting dynamic gmin stepping\nWarning: A2 = 1.2 is larger than 1.\n')

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'noise.dat')
            for text in ('', 'frequency onoise_spectrum\n1e3 1e-7\n',
                         'frequency onoise_spectrum\n' + ''.join('%g nan\n' % (1e3 * k) for k in range(1, 20)),
                         'frequency other\n' + ''.join('%g 1e-7\n' % (1e3 * k) for k in range(1, 20))):
                with open(path, 'w') as handle:
                    handle.write(text)
                with self.assertRaises(spice.SpiceError):
                    blocks.spectrum(path)
            with self.assertRaises(spice.SpiceError):
                blocks.spectrum(os.path.join(folder, 'absent.dat'))

    def test_failing_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = os.path.join(folder, 'header.spice')
            open(header, 'w').close()
            saved = {name: os.environ.get(name) for name in ('SIGNOFF_HEADER', 'SIGNOFF_NETLIST')}
            os.environ['SIGNOFF_HEADER'] = os.environ['SIGNOFF_NETLIST'] = header
            try:
                body = ['r1 a 0 1k', 'v1 a 0 1', '.control', 'op', 'print nonsense_vector', '.endc']
                with self.assertRaises(spice.SpiceError):
                    spice.run(folder, 'broken', 'broken deck', body)
                body = ['r1 a 0 1k', 'v1 a 0 1', '.control', 'op', 'let level = v(a)', 'print level', '.endc']
                self.assertEqual(spice.run(folder, 'plain', 'plain deck', body), {'level': 1.0})
            finally:
                for name, value in saved.items():
                    if value is None:
                        os.environ.pop(name, None)
                    else:
                        os.environ[name] = value

    def test_bench_without_its_corner_fails(self):
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith('SIGNOFF_')}
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(bench.main(), 1)
        finally:
            os.environ.update(saved)

    def test_missing_setting_fails(self):
        saved = os.environ.pop('SIGNOFF_HEADER', None)
        try:
            with self.assertRaises(spice.SpiceError):
                spice.environment('header')
        finally:
            if saved is not None:
                os.environ['SIGNOFF_HEADER'] = saved


if __name__ == '__main__':
    unittest.main()

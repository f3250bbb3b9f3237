import os
import tempfile
import unittest

from measure import datasheet


class WorstTest(unittest.TestCase):
    def test_nearest_limit_in_both_orders(self):
        row = {'min': -10, 'max': 10}
        values = [('tt', -6.8), ('ss_cold', 3.6)]
        self.assertEqual(datasheet.worst(values, row), ('tt', -6.8))
        self.assertEqual(datasheet.worst(values[::-1], row), ('tt', -6.8))

    def test_one_sided_limits(self):
        self.assertEqual(datasheet.worst([('a', 91.9), ('b', 101.6)], {'min': 55}), ('a', 91.9))
        self.assertEqual(datasheet.worst([('b', 101.6), ('a', 91.9)], {'max': 100}), ('b', 101.6))

    def test_limit_text(self):
        self.assertEqual(datasheet.limit_text({'min': -8, 'max': 8, 'unit': 'fF'}), 'within +/-8 fF')
        self.assertEqual(datasheet.limit_text({'min': -25, 'max': 125, 'unit': 'fF'}), '-25 to 125 fF')


class InputTest(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as build:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.load_run(build, 'hake')

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as build:
            folder = os.path.join(build, 'signoff', 'hake', 'spec')
            os.makedirs(folder)
            with open(os.path.join(build, 'signoff', 'hake', 'report.json'), 'w') as handle:
                handle.write('{"checks": {}}')
            with open(os.path.join(folder, 'values.csv'), 'w') as handle:
                handle.write('row,where,value,unit,netlist\nconversion,tt,nan fF,fF,schematic\n')
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.load_run(build, 'hake')

    def test_loop_file_with_wrong_columns_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, 'loop_gain1.dat')
            with open(path, 'w') as handle:
                handle.write('frequency loop_db\n1e3 45.5\n2e3 45.4\n')
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_loop(path)


if __name__ == '__main__':
    unittest.main()

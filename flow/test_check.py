"""flow/check.py's antenna pass mark: the last ANT-0002 / ANT-0001 of a log counts; a violation
just past the limit (1) and a log without the check both fail it."""
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check import antenna_counts  # noqa: E402

CLEAN = ("[INFO GRT-0012] Found 1 antenna violations.\n[INFO ANT-0002] Found 1 net violations.\n"
         "[INFO ANT-0001] Found 1 pin violations.\nRepair antennas...\n"
         "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n")


class Antenna(unittest.TestCase):
    def test_last_check_counts(self):
        self.assertEqual(antenna_counts(CLEAN), (0, 0))

    def test_one_net_violation_left(self):
        self.assertEqual(antenna_counts(CLEAN + "[INFO ANT-0002] Found 1 net violations.\n")[0], 1)

    def test_one_pin_violation_left(self):
        self.assertEqual(antenna_counts(CLEAN + "[INFO ANT-0001] Found 1 pin violations.\n")[1], 1)

    def test_no_check_in_the_log(self):
        self.assertEqual(antenna_counts("[INFO GRT-0012] Found 0 antenna violations.\n"), (None, None))


if __name__ == "__main__":
    unittest.main()

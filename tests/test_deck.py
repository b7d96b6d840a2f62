# ==========================================================================
# tests/test_deck.py  unit tests of the command benches' ngspice runs
# ==========================================================================
import os
import shutil
import tempfile
import unittest

from measure import MeasureError
from measure.deck import committed_code, run_deck


class Deck(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.directory)

    def test_divider(self):
        output = run_deck(self.directory, self.directory, "divider", """* divider
v1 in 0 3
r1 in out 2k
r2 out 0 1k
.control
op
print v(out)
.endc
.end
""")
        self.assertRegex(output, r"v\(out\) = 1\.0+e\+00")
        self.assertTrue(os.path.isfile(os.path.join(self.directory, "divider.log")))

    def test_broken_deck_fails(self):
        with self.assertRaisesRegex(MeasureError, "ngspice failed on broken"):
            run_deck(self.directory, self.directory, "broken", """* broken
r1 in out nokit_resistor
.control
op
.endc
.end
""")

    def test_committed_code(self):
        os.mkdir(os.path.join(self.directory, "params"))
        path = os.path.join(self.directory, "params", "trim.spice")
        with open(path, "w") as handle:
            handle.write(".param trim_code = 5\n.param trim2 = 1\n")
        self.assertEqual(committed_code(self.directory), 5)
        with open(path, "w") as handle:
            handle.write(".param trim_code = five\n")
        with self.assertRaisesRegex(MeasureError, "no trim_code"):
            committed_code(self.directory)
        os.remove(path)
        with self.assertRaisesRegex(MeasureError, "no such file"):
            committed_code(self.directory)


if __name__ == "__main__":
    unittest.main()

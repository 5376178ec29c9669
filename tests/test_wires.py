import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "layout"))
import coupling  # noqa: E402
import wires  # noqa: E402

cases = os.path.join(here, "cases")


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = wires.main(["wires", *args])
    return status, out.getvalue(), err.getvalue()


class Mapping(unittest.TestCase):
    def setUp(self):
        self.caps = wires.mapped(coupling.couplings_of(os.path.join(cases, "wires_extracted.spice")))

    def test_supplies_become_ground(self):
        # sumn to vss 50 fF and to vdd 2 fF, both to ground; vdd to vss is dropped
        self.assertAlmostEqual(self.caps[("0", "sumn")], 52.0, places=6)
        self.assertNotIn(("0", "0"), self.caps)

    def test_inner_nets_by_hierarchical_name(self):
        self.assertAlmostEqual(self.caps[("sumn", "xota.xp")], 3.5, places=6)
        self.assertAlmostEqual(self.caps[("0", "xota.xp")], 10.0, places=6)
        self.assertAlmostEqual(self.caps[("outp", "xcmfb.tap")], 0.25, places=6)

    def test_both_orders_add_up(self):
        self.assertAlmostEqual(self.caps[("p1", "sumn")], 0.5, places=6)

    def test_written_file_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "core_wires.spice")
            status, _, _ = run(os.path.join(cases, "wires_extracted.spice"), "--write", target)
            self.assertEqual(status, 0)
            self.assertLess(wires.stale(wires.read(target), self.caps), 1e-3)


class Staleness(unittest.TestCase):
    def test_largest_difference_in_both_directions(self):
        a = {("0", "sumn"): 52.0, ("p1", "sumn"): 0.5}
        b = {("0", "sumn"): 51.0, ("outp", "sumn"): 1.5}
        # ("p1", "sumn") only in a: 0.5; ("outp", "sumn") only in b: 1.5; ("0", "sumn"): 1.0
        self.assertAlmostEqual(wires.stale(a, b), 1.5, places=9)
        self.assertAlmostEqual(wires.stale(b, a), 1.5, places=9)


class BadInput(unittest.TestCase):
    def test_missing_netlist(self):
        status, out, err = run(os.path.join(cases, "no_such_netlist.spice"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)
        self.assertNotIn(" = ", out)

    def test_unparsed_line(self):
        with self.assertRaises(ValueError) as raised:
            wires.read(os.path.join(cases, "wires_unparsed.spice"))
        self.assertIn("unparsed", str(raised.exception))

    def test_write_needs_a_file(self):
        status, _, err = run(os.path.join(cases, "wires_extracted.spice"), "--write")
        self.assertEqual(status, 1)
        self.assertIn("--write", err)


if __name__ == "__main__":
    unittest.main()

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "layout"))
import stage_wires  # noqa: E402

cases = os.path.join(here, "cases")


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = stage_wires.main(["stage_wires", *args])
    return status, out.getvalue(), err.getvalue()


class Mapping(unittest.TestCase):
    def setUp(self):
        path = os.path.join(cases, "stage_wires_hierarchy.spice")
        self.caps = stage_wires.capacitances(stage_wires.top_lines(path))

    def test_supplies_become_ground(self):
        # botp to vss 6 fF and to vdd 1 fF, plus 0.25 fF to a block's inner net
        self.assertAlmostEqual(self.caps[("0", "botp")], 7.25, places=6)
        self.assertNotIn(("0", "0"), self.caps)

    def test_both_orders_add_up(self):
        self.assertAlmostEqual(self.caps[("p1a", "p1ab")], 3.0, places=6)

    def test_inner_nets_alone_are_dropped(self):
        for ends in self.caps:
            self.assertFalse(any("/" in end for end in ends))

    def test_zero_is_dropped_and_exponents_read(self):
        self.assertNotIn(("d", "p1a"), self.caps)
        self.assertAlmostEqual(self.caps[("outp", "vbn")], 1.2, places=6)

    def test_only_the_top_cell_counts(self):
        # the core's own 50 fF belongs to its extraction
        self.assertAlmostEqual(sum(self.caps.values()), 7.25 + 3.0 + 1.2, places=6)


class Refusals(unittest.TestCase):
    def test_unnamed_net_fails(self):
        with self.assertRaises(ValueError):
            stage_wires.capacitances(stage_wires.top_lines(os.path.join(cases, "stage_wires_unnamed.spice")))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            stage_wires.capacitances(stage_wires.top_lines(os.path.join(cases, "stage_wires_garbled.spice")))

    def test_missing_cell_fails(self):
        with self.assertRaises(ValueError):
            stage_wires.top_lines(os.path.join(cases, "wires_extracted.spice"))

    def test_missing_file_fails(self):
        status, _, err = run(os.path.join(cases, "no_such_file.spice"))
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)


class Netlist(unittest.TestCase):
    def test_names_of_the_flat_extraction(self):
        names = stage_wires.names_in(os.path.join(cases, "stage_wires_hierarchy.spice"))
        self.assertIn("botp", names)
        self.assertIn("p1ab", names)
        self.assertNotIn("botm", names)

    def test_compare_without_extraction_fails(self):
        saved = os.environ.pop("SIGNOFF_NETLIST", None)
        try:
            status, _, err = run()
        finally:
            if saved is not None:
                os.environ["SIGNOFF_NETLIST"] = saved
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_NETLIST", err)

    def test_compare_with_a_net_missing_fails(self):
        os.environ["SIGNOFF_NETLIST"] = os.path.join(cases, "stage_wires_hierarchy.spice")
        try:
            status, _, err = run()
        finally:
            del os.environ["SIGNOFF_NETLIST"]
        self.assertEqual(status, 1)
        self.assertIn("has no net", err)


class Files(unittest.TestCase):
    def test_written_file_reads_back(self):
        source = os.path.join(cases, "stage_wires_hierarchy.spice")
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "stage_wires.spice")
            status, out, _ = run(source, "--write", target)
            self.assertEqual(status, 0)
            written = stage_wires.read(target)
        expected = stage_wires.capacitances(stage_wires.top_lines(source))
        self.assertEqual(set(written), set(expected))
        self.assertLess(stage_wires.stale(written, expected), 1e-3)

    def test_stale_takes_the_largest_difference_either_way(self):
        self.assertAlmostEqual(stage_wires.stale({("0", "a"): 1.0}, {("0", "a"): 1.5, ("0", "b"): 0.2}), 0.5)
        self.assertAlmostEqual(stage_wires.stale({("0", "a"): 2.0, ("0", "b"): 0.7}, {("0", "a"): 1.5}), 0.7)


if __name__ == "__main__":
    unittest.main()

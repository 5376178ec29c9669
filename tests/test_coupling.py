import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", "layout"))
import coupling  # noqa: E402

cases = os.path.join(here, "cases")


def run(name, *options):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = coupling.main(["coupling", *options, os.path.join(cases, name)])
    return status, out.getvalue(), err.getvalue()


def figures(text):
    return {k.strip(): float(v) for k, v in (line.split("=") for line in text.splitlines() if " = " in line)}


class KnownNetlist(unittest.TestCase):
    def test_sides_and_totals(self):
        status, out, _ = run("coupling_known.spice")
        self.assertEqual(status, 0)
        found = figures(out)
        self.assertAlmostEqual(found["sumn_imbalance_ff"], 0.2, places=4)
        self.assertAlmostEqual(found["sump_imbalance_ff"], 0.2, places=4)
        self.assertAlmostEqual(found["sumn_wiring_ff"], 14.4, places=3)
        self.assertAlmostEqual(found["sump_wiring_ff"], 3.3, places=3)

    def test_late_clocks(self):
        status, out, _ = run("coupling_known.spice")
        self.assertEqual(status, 0)
        # p1: 0.5 - 0.3 fF, p2: 0.1 - 0.4 fF; the larger magnitude is p2's
        self.assertAlmostEqual(figures(out)["clock_imbalance_ff"], 0.3, places=4)

    def test_worst_clock_in_both_orders(self):
        self.assertAlmostEqual(coupling.worst_clock({"p1": (0.5, 0.3), "p2": (0.1, 0.4)}), 0.3, places=9)
        self.assertAlmostEqual(coupling.worst_clock({"p1": (0.1, 0.4), "p2": (0.5, 0.3)}), 0.3, places=9)
        self.assertAlmostEqual(coupling.worst_clock({"p1": (0.3, 0.7), "p2": (0.2, 0.2)}), 0.4, places=9)
        self.assertAlmostEqual(coupling.worst_clock({"p1": (0.2, 0.2), "p2": (0.7, 0.3)}), 0.4, places=9)

    def test_sign_in_both_orders(self):
        result = coupling.balance(coupling.couplings_of(os.path.join(cases, "coupling_known.spice")))
        cs, cf, _ = result["sumn"]
        self.assertGreater(cs, cf)
        cs, cf, _ = result["sump"]
        self.assertLess(cs, cf)

    def test_other_cell_is_ignored(self):
        result = coupling.balance(coupling.couplings_of(os.path.join(cases, "coupling_known.spice")))
        self.assertAlmostEqual(result["sumn"][0], 2.0, places=6)


class FlatStage(unittest.TestCase):
    def test_core_nets_under_their_prefix(self):
        status, out, _ = run("coupling_stage.spice", "--inner", "xcore_")
        self.assertEqual(status, 0)
        found = figures(out)
        self.assertAlmostEqual(found["sumn_imbalance_ff"], 0.2, places=4)
        self.assertAlmostEqual(found["sump_imbalance_ff"], 0.2, places=4)
        self.assertAlmostEqual(found["clock_imbalance_ff"], 0.3, places=4)

    def test_another_block_is_not_the_core(self):
        # the comparator's net that ends in sumn stays out of the summing node
        status, out, _ = run("coupling_stage.spice", "--inner", "xcore_")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures(out)["sumn_wiring_ff"], 14.4, places=3)

    def test_without_the_prefix_fails(self):
        status, out, err = run("coupling_stage.spice")
        self.assertEqual(status, 1)
        self.assertIn("sumn", err)
        self.assertNotIn(" = ", out)

    def test_prefix_missing_its_value_fails(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = coupling.main(["coupling", "--inner"])
        self.assertEqual(status, 1)
        self.assertIn("prefix", err.getvalue())


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        status, _, err = run("no_such_netlist.spice")
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err)

    def test_missing_node(self):
        status, out, err = run("coupling_no_sump.spice")
        self.assertEqual(status, 1)
        self.assertIn("sump", err)
        self.assertNotIn(" = ", out)

    def test_missing_clock(self):
        status, out, err = run("coupling_no_clock.spice")
        self.assertEqual(status, 1)
        self.assertIn("p2", err)
        self.assertNotIn(" = ", out)

    def test_garbled_value(self):
        status, _, err = run("coupling_garbled.spice")
        self.assertEqual(status, 1)
        self.assertIn("unreadable", err)


if __name__ == "__main__":
    unittest.main()

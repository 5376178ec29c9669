import os
import re
import subprocess
import tempfile
import unittest

here = os.path.dirname(os.path.abspath(__file__))
root = os.path.dirname(here)


def run_deck(case):
    # the bench's own deck, with the kit's models and leaves swapped for the case's netlist
    with open(os.path.join(root, "benches", "ota.sp")) as source:
        lines = source.read().splitlines()
    deck = []
    for line in lines:
        if line.startswith(".lib") or line.startswith(".include build/xschem/"):
            continue
        deck.append(line)
        if len(deck) == 1:
            deck.append(".include " + os.path.join(here, "cases", case))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "ota.sp")
        with open(path, "w") as target:
            target.write("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


class KnownAnswer(unittest.TestCase):
    def test_linear_ota_of_gain_1000(self):
        # 0.5 V of output needs 0.5 mV of input, and the closed loop at beta 0.47 reads 1.064 mV
        result, figures = run_deck("ota_linear.spice")
        self.assertIn("static_error_mv", figures, result.stdout + result.stderr)
        self.assertAlmostEqual(float(figures["static_error_mv"]), 0.5 / 0.47, delta=0.002)
        self.assertAlmostEqual(float(figures["gain_db_250"]), 60.0, delta=0.01)


if __name__ == "__main__":
    unittest.main()

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from model import decks, parameters, stage
from model.stimulus import Harness, StimulusError, value

CASES = Path(__file__).parent / "cases"
UNIT = 250e-15
INPUT = 300e-15


def unit(size):
    assert size == (10.0, 10.0)
    return UNIT


class FakeHarness:
    period = 200e-9
    phi1a_falls = 95e-9
    hold = 90e-9
    reference = 0.5


def linear_parameters(gain_db=80.0, beta=0.5, tau=4e-9, slew=1e9, lead=2e-9, clock_delay=0.0, offset=0.0):
    """An OTA of constant gain, CS = CF and a parasitic that sets beta."""
    gain = 10 ** (gain_db / 20)
    swing = np.linspace(-0.6, 0.6, 13)
    caps = parameters.Capacitors(1.5e-12, 1.5e-12, 1.5e-12 / beta - 3e-12)
    return parameters.Parameters(caps, swing, swing / gain, gm=1e-3, tau=tau, slew=slew, clock_delay=clock_delay,
                                 lead=lead, offset=offset, noise_sampling=0.0, noise_hold=0.0)


class Capacitors(unittest.TestCase):
    def test_extracted_core(self):
        caps = parameters.capacitors((CASES / "model_caps_extracted.spice").read_text(), unit, INPUT)
        self.assertAlmostEqual(caps.sampling, 502e-15, delta=1e-18)
        self.assertAlmostEqual(caps.feedback, 501e-15, delta=1e-18)

        # wiring to ground, the other summing node counted twice, the OTA's gate
        self.assertAlmostEqual(caps.parasitic, 350e-15, delta=1e-18)
        self.assertAlmostEqual(caps.gain, 502 / 501, places=12)
        self.assertAlmostEqual(caps.beta, 501 / 1353, places=12)
        self.assertEqual(caps.units["sumn"], {"sampling": 2, "feedback": 2})

    def test_core_before_caps(self):
        cell, units, plain = parameters.capacitor_lists((CASES / "model_caps_extracted.spice").read_text())
        self.assertEqual(cell, "core")
        self.assertEqual(len(units), 9)

    def test_unit_on_the_wrong_side_fails(self):
        with self.assertRaisesRegex(parameters.ParameterError, "sumn to botm"):
            parameters.capacitors((CASES / "model_caps_stray_mim.spice").read_text(), unit, INPUT)

    def test_no_summing_node_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.capacitors((CASES / "coupling_no_sump.spice").read_text(), unit, INPUT)
        with self.assertRaises(parameters.ParameterError):
            parameters.capacitors("", unit, INPUT)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(parameters.worst(0.08, 0.11), 0.08)
        self.assertEqual(parameters.worst(0.11, 0.08), 0.08)

    def test_missing_value_fails(self):
        for values in ((0.1, math.nan), (None, 0.1), ()):
            with self.assertRaises(parameters.ParameterError):
                parameters.worst(*values)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(parameters.ParameterError, "printed no gm_ms"):
            parameters.figure({"input_ff": 370.0}, "ota", "gm_ms")


class Lead(unittest.TestCase):
    def test_read_in_seconds(self):
        self.assertAlmostEqual(parameters.sampling_lead({"lead_ns": 1.806}), 1.806e-9, delta=1e-15)
        self.assertAlmostEqual(parameters.sampling_lead({"lead_ns": -0.25}), -0.25e-9, delta=1e-15)

    def test_missing_or_garbled_lead_fails(self):
        with self.assertRaisesRegex(parameters.ParameterError, "printed no lead_ns"):
            parameters.sampling_lead({"offset_mv": 0.05})
        for garbled in (math.nan, math.inf):
            with self.assertRaisesRegex(parameters.ParameterError, "lead of"):
                parameters.sampling_lead({"lead_ns": garbled})

    def test_aperture_estimate(self):
        # (CS + CF + Cp)/gm, reported beside the lead
        values = linear_parameters(beta=0.5)
        self.assertAlmostEqual(values.aperture, 3e-12 / 1e-3, delta=1e-18)


class Static(unittest.TestCase):
    def test_finite_gain(self):
        # vout = G (vin - vplate) / (1 + 1/(A beta)) for an OTA of constant gain A
        model = stage.Stage(linear_parameters(gain_db=60.0, beta=0.4), FakeHarness())
        sampled = np.array([0.8, -0.3, 0.1])
        bits = np.array([1, 0, 1])
        expected = (sampled - np.array([0.5, -0.5, 0.5])) / (1 + 1 / (1000 * 0.4))
        np.testing.assert_allclose(model.static(sampled, bits), expected, rtol=1e-9)

    def test_gain_falls_with_swing(self):
        # the OTA needs 1 + 4 v^2 times the input of a constant gain at an output of v
        values = linear_parameters(gain_db=70.0)
        values.ota_input = values.ota_input * (1 + 4 * values.swing**2)
        model = stage.Stage(values, FakeHarness())
        error = np.abs(model.static(np.array([0.7, 1.0]), np.array([1, 1])) - np.array([0.2, 0.5]))
        self.assertAlmostEqual(error[1] / error[0], (0.5 * 2.0) / (0.2 * 1.16), delta=0.02)

    def test_bit_sets_the_plate_even_across_the_threshold(self):
        # the agreement run hands over the transistors' bits, which may disagree with the input's sign
        model = stage.Stage(linear_parameters(gain_db=120.0), FakeHarness())
        residue = model.static(np.array([0.005, 0.005]), np.array([0, 1]))
        np.testing.assert_allclose(residue, [0.505, -0.495], atol=1e-6)


class Settling(unittest.TestCase):
    def test_linear(self):
        model = stage.Stage(linear_parameters(tau=5e-9, slew=1e12), FakeHarness())
        final = np.array([0.4, -0.2])
        np.testing.assert_allclose(model.settle(final, 20e-9), final * (1 - math.exp(-4)), rtol=1e-9)

    def test_slewing(self):
        # 0.5 V at 0.05 V/ns with tau = 4 ns: 6 ns of slewing, then 0.2 V settling linearly
        model = stage.Stage(linear_parameters(tau=4e-9, slew=0.05e9), FakeHarness())
        final = np.array([0.5, -0.5])
        expected = np.array([0.5 - 0.2 * math.exp(-14e-9 / 4e-9), -(0.5 - 0.2 * math.exp(-14e-9 / 4e-9))])
        np.testing.assert_allclose(model.settle(final, 20e-9), expected, rtol=1e-9)
        np.testing.assert_allclose(model.settle(final, 3e-9), [0.15, -0.15], rtol=1e-9)


class Instants(unittest.TestCase):
    def test_lead_on_a_ramp(self):
        # on a ramp of 0.3125 mV/ns, a lead of 1.8 ns moves each residue by -0.5625 mV from the value at the edge
        model = stage.Stage(linear_parameters(gain_db=160.0, lead=1.8e-9, clock_delay=0.45e-9), FakeHarness())
        slope = 0.3125e6
        residue, bits = stage.convert(model, lambda time: -1 + slope * time, 20)
        edges = np.arange(20) * FakeHarness.period + FakeHarness.phi1a_falls
        ideal = -1 + slope * edges - (2 * bits - 1) * 0.5
        np.testing.assert_allclose(residue - ideal, -0.5625e-3, atol=1e-7)

    def test_decision_and_sampling(self):
        # the comparator decides a buffer delay after the bench edge, the stage samples a lead before it
        values = linear_parameters(lead=1.8e-9, clock_delay=0.45e-9)
        decision, sampling = stage.instants(FakeHarness(), values, 3)
        np.testing.assert_allclose(decision, [95.45e-9, 295.45e-9, 495.45e-9], atol=1e-15)
        np.testing.assert_allclose(sampling, [93.2e-9, 293.2e-9, 493.2e-9], atol=1e-15)

    def test_missing_lead_fails(self):
        model = stage.Stage(linear_parameters(lead=math.nan), FakeHarness())
        with self.assertRaisesRegex(stage.ModelError, "no sampling instant"):
            stage.convert(model, lambda time: np.sin(time * 1e7), 4)

    def test_offset_moves_the_decision(self):
        model = stage.Stage(linear_parameters(offset=0.02), FakeHarness())
        _, bits = stage.convert(model, lambda time: np.full_like(time, 0.01), 4)
        np.testing.assert_array_equal(bits, 0)
        model = stage.Stage(linear_parameters(offset=-0.02), FakeHarness())
        _, bits = stage.convert(model, lambda time: np.full_like(time, -0.01), 4)
        np.testing.assert_array_equal(bits, 1)


class Quantizer(unittest.TestCase):
    def test_step_and_span(self):
        lsb = 2 / 1024
        np.testing.assert_allclose(stage.quantize(np.array([0.0, 0.6 * lsb, 1.4 * lsb, -1.6 * lsb])),
                                   [0.0, lsb, lsb, -2 * lsb])
        np.testing.assert_allclose(stage.quantize(np.array([0.7, -0.65])), [0.6, -0.6])

    def test_reconstruction(self):
        # the bit adds back the plate's half reference
        np.testing.assert_allclose(stage.reconstruct(np.array([-0.25, 0.25]), np.array([1, 0]), 0.5), [0.25, -0.25])


class Stimulus(unittest.TestCase):
    def test_harness(self):
        harness = Harness()
        self.assertAlmostEqual(harness.period, 200e-9, delta=1e-15)
        self.assertAlmostEqual(harness.reference, 0.5, places=9)
        self.assertAlmostEqual(harness.hold, 90e-9, delta=1e-13)

    def test_values(self):
        self.assertAlmostEqual(value("{tper/2 - 8n - tedge}", {"tper": 200e-9, "tedge": 0.5e-9}), 91.5e-9, delta=1e-18)
        self.assertAlmostEqual(value("1.5meg", {}), 1.5e6)
        with self.assertRaises(StimulusError):
            value("{tper*2}", {})
        with self.assertRaises(StimulusError):
            value("{__import__('os')}", {})


class Composition(unittest.TestCase):
    def corner(self, **changes):
        environ = {"SIGNOFF_HEADER": str(CASES / "model_deck" / "header.spice"),
                   "SIGNOFF_NETLIST": str(CASES / "model_deck" / "netlist.spice"),
                   "SIGNOFF_DIR": "/nonexistent", "SIGNOFF_VDD": "1.62", "SIGNOFF_SEED": ""}
        environ.update(changes)
        return decks.Corner({name: text for name, text in environ.items() if text is not None})

    def test_deck_at_a_corner(self):
        lines = decks.compose(CASES / "model_deck" / "deck.sp", self.corner()).splitlines()
        text = "\n".join(lines)

        # the kit call and the deck's own copy of the listed cell go, the level above it stays
        self.assertTrue(lines[0].startswith("composition case"))
        self.assertIn(f".include {CASES / 'model_deck' / 'header.spice'}", lines[1])
        self.assertIn(f".include {CASES / 'model_deck' / 'netlist.spice'}", lines[2])
        self.assertNotIn(".lib", text)
        self.assertNotIn("r1 inp out 1k", text)
        self.assertIn(".subckt stage a b", text)

        # the corner's supply and mismatch switch come after the deck's own
        self.assertLess(lines.index(".param vdd=1.8"), lines.index(".param vdd=1.62"))
        self.assertIn(".param MC_MM_SWITCH=0", lines[lines.index(".param vdd=1.62"):])
        self.assertEqual(lines[-1], ".end")
        self.assertEqual(self.corner().seed, 1)

    def test_missing_environment_fails(self):
        with self.assertRaisesRegex(decks.SimulationError, "SIGNOFF_NETLIST"):
            self.corner(SIGNOFF_NETLIST=None)
        with self.assertRaisesRegex(decks.SimulationError, "missing"):
            self.corner(SIGNOFF_HEADER=str(CASES / "model_deck" / "absent.spice"))

    def test_figures_of_a_run(self):
        with tempfile.TemporaryDirectory() as folder:
            figures, _ = decks.run("figures", self.corner(SIGNOFF_DIR=folder), CASES / "model_deck" / "figures.sp")
        self.assertAlmostEqual(figures["gain"], 0.5, places=9)

    def test_error_in_a_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(decks.SimulationError, "nowhere"):
                decks.run("broken", self.corner(SIGNOFF_DIR=folder), CASES / "model_deck" / "broken.sp")

    def test_missing_include_fails(self):
        with self.assertRaisesRegex(decks.SimulationError, "cannot find"):
            decks.resolve("absent.spice", CASES / "model_deck")


if __name__ == "__main__":
    unittest.main()

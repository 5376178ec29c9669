import math

import numpy as np
from scipy.interpolate import PchipInterpolator

FULL_SCALE = 1.0
LSB = 2 * FULL_SCALE / 2**10
QUANTIZER_SPAN = 0.6


class ModelError(RuntimeError):
    pass


class Stage:
    # one sample of the stage: bottom plate to the reference of its bit, then the hold

    def __init__(self, parameters, harness):
        self.parameters = parameters
        self.harness = harness
        self.gain = parameters.capacitors.gain
        self.beta = parameters.capacitors.beta
        self.ota_input = PchipInterpolator(parameters.swing, parameters.ota_input, extrapolate=True)

    def static(self, sampled, bits):
        # vout = CS/CF (vin - vplate) - e(vout)/beta, with e the OTA's input at its own output swing
        plate = (2 * bits - 1) * self.harness.reference
        ideal = self.gain * (sampled - plate)
        output = ideal
        for _ in range(100):
            following = ideal - self.ota_input(output) / self.beta
            if np.max(np.abs(following - output)) < 1e-12:
                return following
            output = following
        raise ModelError("the static solution does not converge: the OTA's gain is below 1/beta somewhere")

    def settle(self, final, hold):
        # slewing at the OTA's slew rate, then linear settling with the hold loop's time constant, from 0 V
        tau, slew = self.parameters.tau, self.parameters.slew
        step = np.abs(final)
        linear = slew * tau
        slewing = step > linear
        slew_time = np.where(slewing, (step - linear) / slew, 0.0)
        remaining = np.where(slewing, linear, step) * np.exp(-np.maximum(hold - slew_time, 0) / tau)
        remaining = np.where(slewing & (hold < slew_time), step - slew * hold, remaining)
        return final - np.sign(final) * remaining

    def residue(self, sampled, bits, hold=None):
        return self.settle(self.static(sampled, bits), self.harness.hold if hold is None else hold)


def instants(harness, parameters, count):
    # the comparator decides as phi1a falls at the gates, while the stage holds its input as it was a lead
    # ahead of the bench's phi1a edge
    if not (math.isfinite(parameters.clock_delay) and math.isfinite(parameters.lead)):
        raise ModelError(f"no sampling instant: clock delay {parameters.clock_delay} s, lead {parameters.lead} s")
    edges = np.arange(count) * harness.period + harness.phi1a_falls
    return edges + parameters.clock_delay, edges - parameters.lead


def convert(stage, signal, count, bits=None, rng=None):
    # residues and bits of count samples of signal(time); with rng, the stage's noise in both phases
    parameters = stage.parameters
    decision, sampling = instants(stage.harness, parameters, count)
    if bits is None:
        bits = (signal(decision) > parameters.offset).astype(int)
    sampled = signal(sampling)
    if rng is not None:
        sampled = sampled + rng.normal(0, parameters.noise_sampling, count)
    residue = stage.residue(sampled, bits)
    if rng is not None:
        residue = residue + stage.gain * rng.normal(0, parameters.noise_hold, count)
    return residue, bits


def quantize(residue):
    # the ideal quantizer after the stage: 1.95 mV steps over +/-0.6 V
    return np.clip(LSB * np.round(residue / LSB), -QUANTIZER_SPAN, QUANTIZER_SPAN)


def reconstruct(residue, bits, reference):
    return quantize(residue) + (2 * bits - 1) * reference


def sine(amplitude, frequency):
    return lambda time: amplitude * np.sin(2 * math.pi * frequency * time)

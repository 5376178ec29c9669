import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import decks, parameters, spectrum, stage
from model.stimulus import Harness, pwl

COUNT = 4096
CYCLES = 1965


def report(name, number):
    print(f"{name} = {number:.6g}", flush=True)


def describe(values):
    caps = values.capacitors
    report("cs_pf", caps.sampling * 1e12)
    report("cf_pf", caps.feedback * 1e12)
    report("summing_parasitic_pf", caps.parasitic * 1e12)
    report("beta", caps.beta)
    report("gain_error_pct", (caps.gain - 1) * 100)
    if math.isfinite(values.tau):
        report("aperture_ns", values.aperture * 1e9)
    for name, number, scale in (("tau_ns", values.tau, 1e9), ("slew_v_per_ns", values.slew, 1e-9),
                                ("clock_delay_ns", values.clock_delay, 1e9), ("lead_ns", values.lead, 1e9),
                                ("offset_mv", values.offset, 1e3),
                                ("noise_sampling_mv", values.noise_sampling, 1e3),
                                ("noise_hold_mv", values.noise_hold, 1e3)):
        if math.isfinite(number):
            report(name, number * scale)


def sine_test(model, rng=None):
    # the 4,096-sample full-scale sine at 1965/4096 of fsample through the stage and the ideal quantizer
    harness = model.harness
    if not math.isclose(harness.reference, stage.FULL_SCALE / 2):
        raise stage.ModelError(f"the bench reference is {harness.reference} V, not half the full scale")
    frequency = CYCLES / COUNT / harness.period
    residue, bits = stage.convert(model, stage.sine(stage.FULL_SCALE, frequency), COUNT, rng=rng)
    return residue, bits, stage.reconstruct(residue, bits, harness.reference)


def sndr(corner):
    harness = Harness()
    values = parameters.measure(corner)
    describe(values)
    model = stage.Stage(values, harness)

    residue, bits, output = sine_test(model)
    report("sndr_noiseless_db", spectrum.sndr_db(output, CYCLES))
    residue, bits, output = sine_test(model, np.random.default_rng(corner.seed))
    np.savetxt(corner.folder / "model_output.txt", output, header="model output, volts, one sample a line")
    report("residue_peak_v", np.max(np.abs(residue)))
    report("sndr_db", spectrum.sndr_db(output, CYCLES))


def static(corner):
    # the distortion of the OTA's gain against swing and the capacitors alone: no noise, settling or aperture
    harness = Harness()
    swing, ota_input, gm, input_capacitance = parameters.ota(corner)
    caps = parameters.capacitors(corner.netlist.read_text(), parameters.unit_capacitances(corner), input_capacitance)
    values = parameters.Parameters(caps, swing, ota_input, gm=gm)
    describe(values)
    model = stage.Stage(values, harness)
    frequency = CYCLES / COUNT / harness.period
    signal = stage.sine(stage.FULL_SCALE, frequency)
    sampled = signal(np.arange(COUNT) * harness.period)
    bits = (sampled > 0).astype(int)
    output = stage.reconstruct(model.static(sampled, bits), bits, harness.reference)
    report("static_sndr_db", spectrum.sndr_db(output, CYCLES))


RAMP_SAMPLES = 32
SAMPLE = re.compile(r"^sample (\d+) residue (\S+) bit (\S+)\s*$")


def agreement(corner):
    # the model against the transistor stage on the ramp, with the transistors' own bits and no noise
    harness = Harness()

    # the ramp on the transistors is the longest run, so it goes beside the block benches
    with ThreadPoolExecutor(max_workers=1) as pool:
        ramp_run = pool.submit(decks.run, "ramp", corner)
        values = parameters.measure(corner, benches=("ota", "loop", "step", "clkbuf", "aperture"))
        _, log = ramp_run.result()
    samples = [SAMPLE.match(line.strip()) for line in log.splitlines() if line.startswith("sample ")]
    if not samples or not all(samples):
        raise parameters.ParameterError("the ramp bench printed no readable samples")
    index = np.array([int(match.group(1)) for match in samples])
    if len(index) != RAMP_SAMPLES or np.any(np.diff(index) != 1):
        raise parameters.ParameterError(f"the ramp bench printed samples {index.tolist()}, not {RAMP_SAMPLES} in a row")
    transistors = np.array([float(match.group(2)) for match in samples])
    bits = (np.array([float(match.group(3)) for match in samples]) > corner.vdd / 2).astype(int)

    describe(values)
    model = stage.Stage(values, harness)
    ramp = pwl(decks.ROOT / "benches" / "ramp.sp", "vdiff", harness.params)
    decision, sampling = stage.instants(harness, values, index.max() + 1)
    sampled = ramp(sampling[index])
    residue = model.residue(sampled, bits)

    difference = (residue - transistors) * 1e3
    for k, vin, model_value, transistor_value in zip(index, sampled, residue, transistors):
        print(f"sample {k} input {vin:.6f} model {model_value:.6f} transistors {transistor_value:.6f}")
    report("mean_mv", np.mean(difference))
    report("max_mv", np.max(np.abs(difference)))
    report("rms_mv", math.sqrt(np.mean(difference**2)))


COMMANDS = {"sndr": sndr, "static": static, "agreement": agreement}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print(f"usage: python -m model.bench {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](decks.Corner())
    except (decks.SimulationError, parameters.ParameterError, stage.ModelError, spectrum.RecordError,
            ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from model import correction_bench, pipeline

CASES = Path(__file__).parent / "cases"


def failures(vin, digits, stage_weights=None):
    return int(np.sum(pipeline.reconstruct(digits, stage_weights) != pipeline.ideal_code(vin)))


class IdealCode(unittest.TestCase):
    def test_ends_of_the_range(self):
        self.assertEqual(pipeline.ideal_code([-1.0, 1.0]).tolist(), [0, 1023])
        for offsets in (pipeline.no_offsets(), pipeline.draw_offsets(np.random.default_rng(3))):
            digits = pipeline.convert(np.array([-1.0, 1.0]), offsets)
            self.assertEqual(pipeline.reconstruct(digits).tolist(), [0, 1023])

    def test_known_codes(self):
        # 0.3 V is 153.6 steps above mid-scale; a tie rounds down
        lsb = pipeline.LSB
        self.assertEqual(pipeline.ideal_code([0.0, 0.3, -0.7, 0.5 * lsb, 0.5 * lsb + 1e-9]).tolist(),
                         [512, 666, 154, 512, 513])

    def test_ideal_pipeline_gives_the_ideal_code(self):
        vin = pipeline.inputs(np.random.default_rng(1))
        self.assertEqual(failures(vin, pipeline.convert(vin, pipeline.no_offsets())), 0)

    def test_offsets_at_the_limits_are_corrected(self):
        vin, digits, codes, offsets = pipeline.vectors()
        self.assertLessEqual(abs(offsets.sh), pipeline.SH_OFFSET_LIMIT)
        self.assertLessEqual(np.max(np.abs(np.concatenate([offsets.high, offsets.low]))), pipeline.STAGE_OFFSET_LIMIT)
        self.assertTrue(np.any((digits.hi == 1) & (digits.lo == 0)))
        self.assertEqual(failures(vin, digits), 0)

    def test_offset_past_the_limit_fails(self):
        # stage 9's residue then passes 0.75 V, beyond what the flash can take back
        vin = pipeline.inputs(np.random.default_rng(1))
        offsets = pipeline.no_offsets()
        offsets.high[pipeline.STAGES - 1] = 0.2
        self.assertGreater(failures(vin, pipeline.convert(vin, offsets)), 0)

    def test_swapped_weights_are_caught(self):
        vin, digits, _, _ = pipeline.vectors()
        swapped = pipeline.weights()
        swapped[[2, 3]] = swapped[[3, 2]]
        self.assertGreater(failures(vin, digits, swapped), 100)
        halved = pipeline.weights()
        halved[0] = 128
        self.assertGreater(failures(vin, digits, halved), 100)


class Vectors(unittest.TestCase):
    def test_file_layout(self):
        vin, digits, codes, _ = pipeline.vectors()
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "vectors.txt"
            pipeline.write_vectors(path, vin[:2], digits, codes)
            lines = path.read_text().splitlines()
        self.assertEqual(lines[0], "2")
        self.assertEqual(lines[1].split()[1:], ["0", "000000000", "111111110", "0"])
        self.assertEqual(lines[2].split()[1:], ["1", "000000001", "111111111", "1023"])


class Testbench(unittest.TestCase):
    def run_case(self, name):
        with tempfile.TemporaryDirectory() as folder:
            return correction_bench.simulate("correction_tb", Path(folder),
                                             arguments=[f"+vectors={CASES / name}"])

    def test_known_codes_pass(self):
        self.assertEqual(self.run_case("correction_known.txt"), {"codes": 6, "vectors": 6, "failures": 0})

    def test_wrong_code_is_counted(self):
        self.assertEqual(self.run_case("correction_wrong_code.txt")["failures"], 1)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(correction_bench.BenchError, "cannot open"):
            self.run_case("correction_absent.txt")

    def test_garbled_file_fails(self):
        with self.assertRaisesRegex(correction_bench.BenchError, "missing or garbled"):
            self.run_case("correction_garbled.txt")

    def test_short_file_fails(self):
        with self.assertRaisesRegex(correction_bench.BenchError, "vector 5 of 6"):
            self.run_case("correction_short.txt")

    def test_fewer_codes_than_vectors_fail(self):
        count = len(pipeline.vectors()[0])
        short = {"codes": count - 1, "vectors": count, "failures": 0}
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(correction_bench, "simulate",
                                                                        return_value=short):
            with self.assertRaisesRegex(correction_bench.BenchError, "compared"):
                correction_bench.correction(Path(folder))

    def test_compile_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.sv"
            broken.write_text("module correction(input logic clk;\nendmodule\n")
            with self.assertRaisesRegex(correction_bench.BenchError, "iverilog failed"):
                correction_bench.reset(Path(folder), [broken])


if __name__ == "__main__":
    unittest.main()

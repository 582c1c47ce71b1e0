import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "datasheet"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import drift  # noqa: E402
import retrim_drift  # noqa: E402

LSB = 35e-6


def offsets(codes, null_at):
    """Offsets of an ideal DAC whose null sits at null_at(temp) codes."""
    return {code: {temp: (null_at(temp) - code) * LSB for temp in drift.SWEEP} for code in codes}


class NearestTest(unittest.TestCase):
    def test_code_of_least_offset_at_each_temperature(self):
        codes = retrim_drift.window(-10)
        chosen = retrim_drift.nearest(offsets(codes, lambda temp: -10 + (temp - 27) / 20), codes)
        self.assertEqual(chosen[-40][0], -13)
        self.assertEqual(chosen[25][0], -10)
        self.assertEqual(chosen[105][0], -6)
        self.assertAlmostEqual(chosen[105][1], -0.1 * LSB)

    def test_a_code_on_the_edge_names_itself(self):
        codes = retrim_drift.window(-89)
        with self.assertRaises(retrim_drift.AtEdge) as caught:
            retrim_drift.nearest(offsets(codes, lambda temp: -89 - (temp - 27) / 8), codes)
        # the coldest temperature is read first, and its null has moved up past the window
        self.assertEqual(caught.exception.code, -81)

    def test_full_scale_is_no_edge(self):
        codes = retrim_drift.window(250)
        self.assertEqual(codes[-1], drift.FULL_SCALE)
        chosen = retrim_drift.nearest(offsets(codes, lambda temp: 260), codes)
        self.assertEqual(chosen[25][0], drift.FULL_SCALE)

    def test_offsets_that_rise_with_the_code_fail(self):
        codes = retrim_drift.window(0)
        rising = {code: {temp: -value for temp, value in row.items()}
                  for code, row in offsets(codes, lambda temp: 0).items()}
        with self.assertRaises(retrim_drift.BenchError):
            retrim_drift.nearest(rising, codes)


if __name__ == "__main__":
    unittest.main()

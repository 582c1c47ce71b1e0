import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_parts  # noqa: E402

SINK_A = "onoise.m.xdut.xcore.x45.msky130_fd_pr__nfet_01v8"
SINK_B = "onoise.m.xdut.xcore.x102.msky130_fd_pr__nfet_01v8"
PAIR = "onoise.m.xdut.xcore.x7.msky130_fd_pr__pfet_01v8_lvt"
POLY = "onoise_r.xdut.xcore.x12.rbody"

EXTRACTED = """
.subckt coifa inp inn out vdd vss
xcore gp gn v1 ibias vdd vss coifa_core
xbias ibias vdd vss coifa_bias
.ends coifa
.subckt coifa_core gp gn v1 vbn vdd vss
X45 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=4 mult=12 m=12
X102 vss vbn foldp vss sky130_fd_pr__nfet_01v8 w=25 l=4 mult=12 m=12
X7 foldp gp tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=1
X12 vdd degp vdd sky130_fd_pr__res_high_po w=2 l=36
.ends coifa_core
.subckt coifa_bias ibias vdd vss
X0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4
.ends coifa_bias
"""

SCHEMATIC = """
.subckt coifa inp inn out vdd vss
xcore gp gn v1 ibias vdd vss coifa_core
.ends coifa
.subckt coifa_core gp gn v1 vbn vdd vss
xstage1 gp gn v1 foldp foldn vbn
+ vdd vss coifa_stage1
.ends coifa_core
.subckt coifa_stage1 gp gn v1 foldp foldn vbn vdd vss
xsinkp foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 nf=12
xsinkn foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=300 l=4 nf=12
xcasp v1 vbnc foldp vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8
.ends coifa_stage1
"""


def raw(vectors):
    names = list(vectors)
    points = len(vectors["frequency"])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.15e}")
        lines.append("")
    return "\n".join(lines) + "\n"


def spectra(sink=(3e-7, 2e-8), pair=(1e-7, 1e-8), poly=(0.0, 5e-9)):
    """Output densities at 1 kHz, 10 kHz and 1 MHz, one sink and the pair and a resistor besides."""
    def at_points(values):
        return [values[0], values[0], values[1]]
    output = [(sink[i] ** 2 * 2 + pair[i] ** 2 + poly[i] ** 2) ** 0.5 for i in range(2)]
    return {
        "frequency": [1e3, 1e4, 1e6],
        "inoise_spectrum": at_points([value * 1.01 for value in output]),
        SINK_A: at_points(sink),
        SINK_A + ".1overf": at_points(sink),
        SINK_A + ".id": at_points([0.0, 0.0]),
        SINK_B: at_points(sink),
        PAIR: at_points(pair),
        POLY: at_points(poly),
        POLY + "_thermal": at_points(poly),
        "onoise_spectrum": at_points(output),
    }


class RawTest(unittest.TestCase):
    def test_reads_vectors_back(self):
        vectors = noise_parts.read_raw(raw(spectra()))
        self.assertEqual(vectors["frequency"], [1e3, 1e4, 1e6])
        self.assertAlmostEqual(vectors[SINK_B][2], 2e-8, delta=1e-20)

    def test_short_or_garbled_file_fails(self):
        text = raw(spectra())
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.read_raw(text.rsplit("\t", 1)[0])
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.read_raw(text.replace("3.000000000000000e-07", "nonsense", 1))
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.read_raw("Values:\n")


class SinkTest(unittest.TestCase):
    def test_extracted_core(self):
        cells = noise_parts.netlist_cells(EXTRACTED)
        core = noise_parts.core_path(cells, "coifa")
        self.assertEqual(core, "xdut.xcore")
        self.assertEqual(sorted(noise_parts.sink_vectors(cells, core)), sorted([SINK_A, SINK_B]))

    def test_schematic_core_through_its_stage(self):
        cells = noise_parts.netlist_cells(SCHEMATIC)
        names = noise_parts.sink_vectors(cells, "xdut.xcore")
        self.assertEqual(sorted(names), [
            "onoise.m.xdut.xcore.xstage1.xsinkn.msky130_fd_pr__nfet_01v8",
            "onoise.m.xdut.xcore.xstage1.xsinkp.msky130_fd_pr__nfet_01v8",
        ])

    def test_a_core_without_sinks_fails(self):
        cells = noise_parts.netlist_cells(EXTRACTED.replace(" vbn ", " vbx "))
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.sink_vectors(cells, "xdut.xcore")


class FiguresTest(unittest.TestCase):
    def test_densities_and_shares_at_both_frequencies(self):
        result = noise_parts.figures(spectra(), [SINK_A, SINK_B], "xdut.xcore")
        output_1k = (2 * 9e-14 + 1e-14) ** 0.5
        self.assertAlmostEqual(result["noise_1k_nv"], output_1k * 1.01e9, places=6)
        self.assertAlmostEqual(result["sink_share_1k_pct"], 100 * 18 / 19, places=6)
        self.assertAlmostEqual(result["sink_share_1m_pct"], 100 * 8e-16 / (8e-16 + 1e-16 + 2.5e-17), places=6)
        self.assertAlmostEqual(result["core_poly_share_1k_pct"], 0.0)
        self.assertGreater(result["core_poly_share_1m_pct"], 2.0)

    def test_unequal_sink_and_pair_in_both_orders(self):
        sink_high = noise_parts.figures(spectra(sink=(3e-7, 2e-8), pair=(1e-7, 1e-8)), [SINK_A, SINK_B], "xdut.xcore")
        sink_low = noise_parts.figures(spectra(sink=(1e-7, 1e-8), pair=(3e-7, 2e-8)), [SINK_A, SINK_B], "xdut.xcore")
        self.assertAlmostEqual(sink_high["sink_share_1k_pct"], 100 * 18 / 19, places=6)
        self.assertAlmostEqual(sink_low["sink_share_1k_pct"], 100 * 2 / 11, places=6)

    def test_a_frequency_off_the_sweep_fails(self):
        vectors = spectra()
        vectors["frequency"] = [1.1e3, 1e4, 1e6]
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.figures(vectors, [SINK_A, SINK_B], "xdut.xcore")

    def test_parts_that_miss_the_output_fail(self):
        vectors = spectra()
        vectors["onoise_spectrum"] = [value * 1.2 for value in vectors["onoise_spectrum"]]
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.figures(vectors, [SINK_A, SINK_B], "xdut.xcore")

    def test_testbench_resistors_count_toward_the_output(self):
        vectors = spectra()
        source = [value * 0.2 for value in vectors["onoise_spectrum"]]
        vectors["onoise_rin"] = source
        vectors["onoise_rin_thermal"] = source
        vectors["onoise_spectrum"] = [(value ** 2 + part ** 2) ** 0.5
                                      for value, part in zip(vectors["onoise_spectrum"], source)]
        result = noise_parts.figures(vectors, [SINK_A, SINK_B], "xdut.xcore")
        self.assertAlmostEqual(result["sink_share_1k_pct"], 100 * 18 / 19 / 1.04, places=6)
        del vectors["onoise_rin"]
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.figures(vectors, [SINK_A, SINK_B], "xdut.xcore")

    def test_a_missing_sink_vector_fails(self):
        vectors = spectra()
        del vectors[SINK_B]
        with self.assertRaises(noise_parts.NoiseError):
            noise_parts.figures(vectors, [SINK_A, SINK_B], "xdut.xcore")


if __name__ == "__main__":
    unittest.main()

import contextlib
import io
import math
import os
import statistics
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rf_spread  # noqa: E402


def write_run(folder, corner, samples):
    for number, figures in enumerate(samples, start=1):
        path = os.path.join(folder, "spec", "rfgain", f"{corner}_sample_{number}")
        os.makedirs(path)
        with open(os.path.join(path, "run.log"), "w") as handle:
            handle.write("Circuit: rfgain\n")
            for name, value in figures.items():
                handle.write(f"{name} = {value}\n")


def sample(unit, ratio, m1, vds=0.5, replica_vds=0.45):
    return {"i_unit_ua": unit, "i_nbrf_ua": unit*ratio, "i_m1_ua": m1, "m1_vds_v": vds,
            "replica_vds_v": replica_vds, "m1_gds_per_id": 0.6, "gain_db": 15.0, "i_nbcas_ua": 19.0}


class RfSpreadTest(unittest.TestCase):
    def test_sources_add_up_to_m1(self):
        figures = sample(10.3, 4.9, 640.0, vds=0.51, replica_vds=0.44)
        self.assertAlmostEqual(sum(rf_spread.sources(figures).values()), math.log(640.0))

    def test_unit_alone(self):
        # M1 follows the unit exactly, so only the unit's row has a spread
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", [sample(unit, 5.0, 60.0*unit) for unit in (9.0, 10.0, 11.0)])
            lines = rf_spread.table(rf_spread.read_samples(folder, "tt"), "tt")
        rows = {line.split(" | ")[0].strip("| "): line.split(" | ")[1].strip(" |") for line in lines if " | " in line}
        expected = 100*statistics.stdev(math.log(unit) for unit in (9.0, 10.0, 11.0))
        self.assertEqual(rows["constant-gm unit (XMP2's current)"], f"{expected:.2f}")
        self.assertEqual(rows["PMOS mirror (NB_RF branch over the unit)"], "0.00")
        self.assertEqual(rows["M1's current, measured"], f"{expected:.2f}")

    def test_samples_in_numeric_order_and_missing_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, "tt", [sample(10.0, 5.0, 600.0 + n) for n in range(11)])
            samples = rf_spread.read_samples(folder, "tt")
            self.assertEqual([s["i_m1_ua"] for s in samples], [600.0 + n for n in range(11)])
        with tempfile.TemporaryDirectory() as folder:
            broken = sample(10.0, 5.0, 600.0)
            del broken["m1_gds_per_id"]
            write_run(folder, "tt", [broken, sample(10.0, 5.0, 610.0)])
            with self.assertRaises(rf_spread.SpreadError):
                rf_spread.read_samples(folder, "tt")

    def test_no_samples(self):
        with tempfile.TemporaryDirectory() as folder:
            with contextlib.redirect_stderr(io.StringIO()):
                code = rf_spread.main([folder, "--out", os.path.join(folder, "table.md")])
            self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
